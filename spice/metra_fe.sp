* METRA front end: signal and dummy TIA halves, mean-current loop, single-to-differential stage

* The offset loop closes outside this block: dcoc inp and inn go on CH3 outp and outn, and its
* offp and offn come back to the ports here. The dcoc inverts, so the loop is negative with the
* non-inverting chain. Its state is offp, on the dcoc's integrating capacitor, while offn is held
* by a divider; the mean-current loop's state is xdc.vctrl.
* The TIA halves and the S2D take their bias from the constant-gm cell (ngm, pgm), so their gm times
* R holds over the resistor spread. nbias stays a port for the levels that instantiate this block.
.subckt metra_fe iin agc0 agc1 agc2 agc3 cal offp offn outp outn nbias pbias vdd vss
xgm ngm pgm vdd vss gm_bias
xsig iin sig agc0 agc1 agc2 agc3 ngm pgm nmir pmir vdd vss tia_rgc scale=1

* Dummy half at a quarter of the current, AGC held at highest gain. Both halves drive the same
* mirror rails nmir and pmir, so a reference error moves both outputs alike and the S2D sees none.
xdum dumin dum vss vss vss vss ngm pgm nmir pmir vdd vss tia_rgc scale=0.25

xdc sig ref iin pbias vdd vss dc_cancel
xs2d sig dum ref cal offp offn outp outn pgm vdd vss s2d
.ends metra_fe
