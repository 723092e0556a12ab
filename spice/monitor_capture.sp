* Monitor 1:4 on its own delayed clock and divider, and the word's capture into the ck1g6 domain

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

* DIVIDER AND WORD LOAD
* clk_div4 toggles on the falling edge of lck, half a period from the shift. The oldest decision goes
* to w0. The divider starts in any of its four states against the data divider, so the word can change
* at any whole monitor period against ck1g6.
Xdivider lck ckw vdd vss clk_div4
Xload0 s3 ckw w0 vdd vss dff
Xload1 s2 ckw w1 vdd vss dff
Xload2 s1 ckw w2 vdd vss dff
Xload3 s0 ckw w3 vdd vss dff

* CAPTURE ON THE EDGE THAT MEDGE PICKS
Xedge ck1g6 medge ckc vdd vss clk_sel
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
.nodeset v(xedge.ckb)=0.7 v(xedge.selb)=0.7 v(xedge.x)=0 v(xedge.xb)=0.7 v(ckc)=0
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
.nodeset v(xdivider.ckb)=0.7 v(xdivider.cki)=0 v(xdivider.am)=0 v(xdivider.amb)=0.7 v(xdivider.amf)=0 v(xdivider.as)=0.7
.nodeset v(xdivider.a)=0 v(xdivider.asf)=0.7 v(xdivider.ad1)=0.7 v(xdivider.ad2)=0 v(xdivider.ad3)=0.7 v(xdivider.ad4)=0
.nodeset v(xdivider.bm)=0 v(xdivider.bmb)=0.7 v(xdivider.bmf)=0 v(xdivider.bs)=0.7 v(xdivider.b)=0 v(xdivider.bsf)=0.7
.nodeset v(xdivider.bn)=0.7 v(xdivider.bd1)=0 v(xdivider.bd2)=0.7 v(xdivider.bd3)=0 v(xdivider.bd4)=0.7 v(xdivider.an)=0.7
.nodeset v(ckw)=0

.ends monitor_capture
