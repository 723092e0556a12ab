* METRA front end: signal and dummy TIA halves, mean-current loop, single-to-differential stage

* The offset loop closes outside this block: dcoc inp and inn go on CH3 outp and outn, and its
* offp and offn come back to the ports here. The dcoc inverts, so the loop is negative with the
* non-inverting chain. Its state is offp, on the dcoc's integrating capacitor, while offn is held
* by a divider; the mean-current loop's state is xdc.vctrl.
* The TIA halves and the S2D take their bias from the constant-gm cell (ngm, pgm), so their gm times
* R holds over the resistor spread.
.subckt metra_fe iin agc0 agc1 agc2 agc3 cal offp offn outp outn nbias pbias vdd vss dsel0 dsel1 det
xgm ngm pgm vdd vss gm_bias
xsig iin sig agc0 agc1 agc2 agc3 ngm pgm nmir pmir vdd vss tia_rgc scale=1

* Dummy half at a quarter of the current. Both halves drive the same mirror rails nmir and pmir,
* so a reference error moves both outputs alike and the S2D sees none.
* The dummy takes the signal half's AGC code. Its load's excess over its sink drops 50 to 60 mV
* across the feedback resistor, and with its own switches that drop shrinks with the signal half's
* at every code, so the signal half reaches the dummy's level without starving its input device.
xdum dumin dum agc0 agc1 agc2 agc3 ngm pgm nmir pmir vdd vss tia_rgc scale=0.25

xdc sig ref iin pbias vdd vss dc_cancel
xs2d sig dum ref cal offp offn outp outn pgm vdd vss s2d

* AGC SENSE
* The detector's two preamp stages run from the constant-gm bias and compare sig against its own 40 ns
* mean, so the static offset between the halves is not rectified as swing; its dum pin is left open
* inside. The threshold string runs from the reference current's mirror (nbias). det is not clocked.
xdet sig dum th0 th1 th2 th3 rf ngm nbias vdd vss amp_det
xcmp th0 th1 th2 th3 rf dsel0 dsel1 det ngm vdd vss agc_comp

* OPERATING POINT
* Dark, at typical: the chosen threshold sits below the replica level, so det is low. The detector and
* comparator start from that state, or the lane's operating point fails dynamic gmin stepping.
.nodeset v(xdet.an)=0.52 v(xdet.ap)=0.49 v(xdet.cma)=0.50 v(xdet.gn)=0.50 v(xdet.gp)=0.50
.nodeset v(xdet.bn)=0.49 v(xdet.bp)=0.51 v(xdet.cm)=0.50 v(xdet.mean)=0.39 v(xdet.pk)=0.37
.nodeset v(xdet.net1)=0.28 v(xdet.net2)=0.17 v(rf)=0.37 v(th0)=0.36 v(th1)=0.35 v(th2)=0.33 v(th3)=0.31
.nodeset v(xcmp.sel)=0.36 v(xcmp.net3)=0.25 v(xcmp.net6)=0.52 v(xcmp.net7)=0.37 v(xcmp.net9)=0.69 v(det)=0
.ends metra_fe
