* Monitor 1:4 on its own delayed clock, its word clock retimed from ck1g6, and the word's capture into the ck1g6 domain

.subckt monitor_capture q ckm ck1g6 medge m0 m1 m2 m3 vdd vss

* LOCAL CLOCKS
* The buffer keeps the flops off the sampler's clock. Both polarities come through the same select cell,
* and a second buffer behind the true path stands for the cell's input inverter on the inverted one. With
* lck straight from the first buffer, lckb fell 44 ps late at slow and the half steps lost their setup;
* without the second buffer it was 18 ps late, which left the lckb to lck steps 9 ps of setup slack.
Xbuf ckm lcki vdd vss clk_buf
Xtrue lcki vss lckt vdd vss clk_sel
Xmatch lckt lck vdd vss clk_buf
Xinvert lcki vdd lckb vdd vss clk_sel

* RETIME HALF A PERIOD AFTER THE SAMPLER
* q settles within the sampler's 40 ps decision time and holds until the next decision, so the falling
* edge sits in the middle of its valid time.
Xretime q lckb r vdd vss dff

* SHIFT BY HALF STEPS
* As in the data demux, every transfer passes between opposite edges, so each has half a period of
* setup and of hold. s0 to s3 hold the last four decisions, s0 the newest.
Xshift0 r lck s0 vdd vss dff
Xhalf1 s0 lckb h1 vdd vss dff
Xshift1 h1 lck s1 vdd vss dff
Xhalf2 s1 lckb h2 vdd vss dff
Xshift2 h2 lck s2 vdd vss dff
Xhalf3 s2 lckb h3 vdd vss dff
Xshift3 h3 lck s3 vdd vss dff

* WORD CLOCK FROM CK1G6
* ck1g6 retimed into the monitor clock loads each word at a fixed time after its rising edge, clear of
* both capture edges. The sync flop's lck edge passes ck1g6 at some code of the delay span and may
* resolve late there, so the settle flop waits half a period. It has its own inverted clock because a
* fifth flop on lckb cost the shift flops their setup at slow. The word's framing steps by one decision
* at that code.
Xsync ck1g6 lck wsync vdd vss dff
Xsettleclock lcki vdd lcks vdd vss clk_sel
Xsettle wsync lcks wsettled vdd vss dff
Xword wsettled vss ckw vdd vss clk_sel
Xload0 s3 ckw w0 vdd vss dff
Xload1 s2 ckw w1 vdd vss dff
Xload2 s1 ckw w2 vdd vss dff
Xload3 s0 ckw w3 vdd vss dff

* CAPTURE ON THE EDGE THAT MEDGE PICKS
* Two more select cells, held at the true clock, delay both edges by about 40 ps. The word changes 149
* to 318 ps after the rising edge of ck1g6 at typical, and the delay centres that window between the
* capture edges, so either edge has margin.
Xedge ck1g6 medge cke vdd vss clk_sel
Xlate1 cke vss ckl vdd vss clk_sel
Xlate2 ckl vss ckc vdd vss clk_sel
Xcapture0 w0 ckc m0 vdd vss dff
Xcapture1 w1 ckc m1 vdd vss dff
Xcapture2 w2 ckc m2 vdd vss dff
Xcapture3 w3 ckc m3 vdd vss dff

* OPERATING POINT
* Every node starts from its state with the clocks low and medge low, each flop holding a zero. The
* flops on lckb see their clock high.
.nodeset v(xbuf.x1)=0.7 v(lcki)=0
.nodeset v(xtrue.ckb)=0.7 v(xtrue.selb)=0.7 v(xtrue.x)=0 v(xtrue.xb)=0.7 v(lckt)=0
.nodeset v(xmatch.x1)=0.7 v(lck)=0
.nodeset v(xinvert.ckb)=0.7 v(xinvert.selb)=0 v(xinvert.x)=0.7 v(xinvert.xb)=0 v(lckb)=0.7
.nodeset v(xedge.ckb)=0.7 v(xedge.selb)=0.7 v(xedge.x)=0 v(xedge.xb)=0.7 v(cke)=0
.nodeset v(xlate1.ckb)=0.7 v(xlate1.selb)=0.7 v(xlate1.x)=0 v(xlate1.xb)=0.7 v(ckl)=0
.nodeset v(xlate2.ckb)=0.7 v(xlate2.selb)=0.7 v(xlate2.x)=0 v(xlate2.xb)=0.7 v(ckc)=0
.nodeset v(xretime.ckb)=0 v(xretime.m)=0 v(xretime.mb)=0.7 v(xretime.sl)=0.7 v(xretime.sf)=0.7 v(r)=0
.nodeset v(xshift0.ckb)=0.7 v(xshift0.m)=0 v(xshift0.mb)=0.7 v(xshift0.sl)=0.7 v(xshift0.sf)=0.7 v(s0)=0
.nodeset v(xhalf1.ckb)=0 v(xhalf1.m)=0 v(xhalf1.mb)=0.7 v(xhalf1.sl)=0.7 v(xhalf1.sf)=0.7 v(h1)=0
.nodeset v(xshift1.ckb)=0.7 v(xshift1.m)=0 v(xshift1.mb)=0.7 v(xshift1.sl)=0.7 v(xshift1.sf)=0.7 v(s1)=0
.nodeset v(xhalf2.ckb)=0 v(xhalf2.m)=0 v(xhalf2.mb)=0.7 v(xhalf2.sl)=0.7 v(xhalf2.sf)=0.7 v(h2)=0
.nodeset v(xshift2.ckb)=0.7 v(xshift2.m)=0 v(xshift2.mb)=0.7 v(xshift2.sl)=0.7 v(xshift2.sf)=0.7 v(s2)=0
.nodeset v(xhalf3.ckb)=0 v(xhalf3.m)=0 v(xhalf3.mb)=0.7 v(xhalf3.sl)=0.7 v(xhalf3.sf)=0.7 v(h3)=0
.nodeset v(xshift3.ckb)=0.7 v(xshift3.m)=0 v(xshift3.mb)=0.7 v(xshift3.sl)=0.7 v(xshift3.sf)=0.7 v(s3)=0
.nodeset v(xload0.ckb)=0.7 v(xload0.m)=0 v(xload0.mb)=0.7 v(xload0.sl)=0.7 v(xload0.sf)=0.7 v(w0)=0
.nodeset v(xload1.ckb)=0.7 v(xload1.m)=0 v(xload1.mb)=0.7 v(xload1.sl)=0.7 v(xload1.sf)=0.7 v(w1)=0
.nodeset v(xload2.ckb)=0.7 v(xload2.m)=0 v(xload2.mb)=0.7 v(xload2.sl)=0.7 v(xload2.sf)=0.7 v(w2)=0
.nodeset v(xload3.ckb)=0.7 v(xload3.m)=0 v(xload3.mb)=0.7 v(xload3.sl)=0.7 v(xload3.sf)=0.7 v(w3)=0
.nodeset v(xcapture0.ckb)=0.7 v(xcapture0.m)=0 v(xcapture0.mb)=0.7 v(xcapture0.sl)=0.7 v(xcapture0.sf)=0.7 v(m0)=0
.nodeset v(xcapture1.ckb)=0.7 v(xcapture1.m)=0 v(xcapture1.mb)=0.7 v(xcapture1.sl)=0.7 v(xcapture1.sf)=0.7 v(m1)=0
.nodeset v(xcapture2.ckb)=0.7 v(xcapture2.m)=0 v(xcapture2.mb)=0.7 v(xcapture2.sl)=0.7 v(xcapture2.sf)=0.7 v(m2)=0
.nodeset v(xcapture3.ckb)=0.7 v(xcapture3.m)=0 v(xcapture3.mb)=0.7 v(xcapture3.sl)=0.7 v(xcapture3.sf)=0.7 v(m3)=0
.nodeset v(xsync.ckb)=0.7 v(xsync.m)=0 v(xsync.mb)=0.7 v(xsync.sl)=0.7 v(xsync.sf)=0.7 v(wsync)=0
.nodeset v(xsettleclock.ckb)=0.7 v(xsettleclock.selb)=0 v(xsettleclock.x)=0.7 v(xsettleclock.xb)=0 v(lcks)=0.7
.nodeset v(xsettle.ckb)=0 v(xsettle.m)=0 v(xsettle.mb)=0.7 v(xsettle.sl)=0.7 v(xsettle.sf)=0.7 v(wsettled)=0
.nodeset v(xword.ckb)=0.7 v(xword.selb)=0.7 v(xword.x)=0 v(xword.xb)=0.7
.nodeset v(ckw)=0

.ends monitor_capture
