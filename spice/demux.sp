.subckt demux q0 q1 q2 q3 ck0 ck90 ck180 ck270 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck1g6 vdd vss

* LOCAL CLOCKS
* One buffer a phase keeps the load on every lane clock equal, whatever the flop count.
Xbuf0 ck0 lck0 vdd vss clk_buf
Xbuf90 ck90 lck90 vdd vss clk_buf
Xbuf180 ck180 lck180 vdd vss clk_buf
Xbuf270 ck270 lck270 vdd vss clk_buf

* RETIME THREE UI AFTER EACH SAMPLER
Xretime0 q0 lck270 r0 vdd vss dff
Xretime1 q1 lck0 r1 vdd vss dff
Xretime2 q2 lck90 r2 vdd vss dff
Xretime3 q3 lck180 r3 vdd vss dff

* SECOND RETIME OF SA0 AND SA1
* From here r2, r3, t0 and t1 hold one group together for about three UI.
Xalign0 r0 lck90 t0 vdd vss dff
Xalign1 r1 lck180 t1 vdd vss dff

* CAPTURE ON CK0
Xcapture0 t0 lck0 g0_0 vdd vss dff
Xcapture1 t1 lck0 g1_0 vdd vss dff
Xcapture2 r2 lck0 g2_0 vdd vss dff
Xcapture3 r3 lck0 g3_0 vdd vss dff

* SHIFT BY ONE GROUP A CK0 CYCLE
* Each step passes through a ck180 flop, so every transfer has half a period of setup and of hold.
Xhalf0_1 g0_0 lck180 h0_1 vdd vss dff
Xshift0_1 h0_1 lck0 g0_1 vdd vss dff
Xhalf0_2 g0_1 lck180 h0_2 vdd vss dff
Xshift0_2 h0_2 lck0 g0_2 vdd vss dff
Xhalf0_3 g0_2 lck180 h0_3 vdd vss dff
Xshift0_3 h0_3 lck0 g0_3 vdd vss dff
Xhalf1_1 g1_0 lck180 h1_1 vdd vss dff
Xshift1_1 h1_1 lck0 g1_1 vdd vss dff
Xhalf1_2 g1_1 lck180 h1_2 vdd vss dff
Xshift1_2 h1_2 lck0 g1_2 vdd vss dff
Xhalf1_3 g1_2 lck180 h1_3 vdd vss dff
Xshift1_3 h1_3 lck0 g1_3 vdd vss dff
Xhalf2_1 g2_0 lck180 h2_1 vdd vss dff
Xshift2_1 h2_1 lck0 g2_1 vdd vss dff
Xhalf2_2 g2_1 lck180 h2_2 vdd vss dff
Xshift2_2 h2_2 lck0 g2_2 vdd vss dff
Xhalf2_3 g2_2 lck180 h2_3 vdd vss dff
Xshift2_3 h2_3 lck0 g2_3 vdd vss dff
Xhalf3_1 g3_0 lck180 h3_1 vdd vss dff
Xshift3_1 h3_1 lck0 g3_1 vdd vss dff
Xhalf3_2 g3_1 lck180 h3_2 vdd vss dff
Xshift3_2 h3_2 lck0 g3_2 vdd vss dff
Xhalf3_3 g3_2 lck180 h3_3 vdd vss dff
Xshift3_3 h3_3 lck0 g3_3 vdd vss dff

* DIVIDER AND WORD LOAD
* clk_div4 toggles on the falling edge of lck0, so the load edge sits half a period away from the shift.
Xdivider lck0 ck1g6 vdd vss clk_div4
* The oldest group, g*_3, goes to d0 to d3.
Xload0 g0_3 ck1g6 d0 vdd vss dff
Xload1 g1_3 ck1g6 d1 vdd vss dff
Xload2 g2_3 ck1g6 d2 vdd vss dff
Xload3 g3_3 ck1g6 d3 vdd vss dff
Xload4 g0_2 ck1g6 d4 vdd vss dff
Xload5 g1_2 ck1g6 d5 vdd vss dff
Xload6 g2_2 ck1g6 d6 vdd vss dff
Xload7 g3_2 ck1g6 d7 vdd vss dff
Xload8 g0_1 ck1g6 d8 vdd vss dff
Xload9 g1_1 ck1g6 d9 vdd vss dff
Xload10 g2_1 ck1g6 d10 vdd vss dff
Xload11 g3_1 ck1g6 d11 vdd vss dff
Xload12 g0_0 ck1g6 d12 vdd vss dff
Xload13 g1_0 ck1g6 d13 vdd vss dff
Xload14 g2_0 ck1g6 d14 vdd vss dff
Xload15 g3_0 ck1g6 d15 vdd vss dff

* OPERATING POINT
* The kit's BSIM-CMG models have no Newton voltage limiting, and plain iteration fails even on two
* inverters in a row. Every node therefore starts from its state with the clocks low, each flop
* holding a zero.
.nodeset v(xbuf0.x1)=0.7 v(lck0)=0
.nodeset v(xbuf90.x1)=0.7 v(lck90)=0
.nodeset v(xbuf180.x1)=0.7 v(lck180)=0
.nodeset v(xbuf270.x1)=0.7 v(lck270)=0
.nodeset v(xretime0.ckb)=0.7 v(xretime0.m)=0 v(xretime0.mb)=0.7 v(xretime0.sl)=0.7 v(xretime0.sf)=0.7 v(r0)=0
.nodeset v(xretime1.ckb)=0.7 v(xretime1.m)=0 v(xretime1.mb)=0.7 v(xretime1.sl)=0.7 v(xretime1.sf)=0.7 v(r1)=0
.nodeset v(xretime2.ckb)=0.7 v(xretime2.m)=0 v(xretime2.mb)=0.7 v(xretime2.sl)=0.7 v(xretime2.sf)=0.7 v(r2)=0
.nodeset v(xretime3.ckb)=0.7 v(xretime3.m)=0 v(xretime3.mb)=0.7 v(xretime3.sl)=0.7 v(xretime3.sf)=0.7 v(r3)=0
.nodeset v(xalign0.ckb)=0.7 v(xalign0.m)=0 v(xalign0.mb)=0.7 v(xalign0.sl)=0.7 v(xalign0.sf)=0.7 v(t0)=0
.nodeset v(xalign1.ckb)=0.7 v(xalign1.m)=0 v(xalign1.mb)=0.7 v(xalign1.sl)=0.7 v(xalign1.sf)=0.7 v(t1)=0
.nodeset v(xcapture0.ckb)=0.7 v(xcapture0.m)=0 v(xcapture0.mb)=0.7 v(xcapture0.sl)=0.7 v(xcapture0.sf)=0.7 v(g0_0)=0
.nodeset v(xcapture1.ckb)=0.7 v(xcapture1.m)=0 v(xcapture1.mb)=0.7 v(xcapture1.sl)=0.7 v(xcapture1.sf)=0.7 v(g1_0)=0
.nodeset v(xcapture2.ckb)=0.7 v(xcapture2.m)=0 v(xcapture2.mb)=0.7 v(xcapture2.sl)=0.7 v(xcapture2.sf)=0.7 v(g2_0)=0
.nodeset v(xcapture3.ckb)=0.7 v(xcapture3.m)=0 v(xcapture3.mb)=0.7 v(xcapture3.sl)=0.7 v(xcapture3.sf)=0.7 v(g3_0)=0
.nodeset v(xhalf0_1.ckb)=0.7 v(xhalf0_1.m)=0 v(xhalf0_1.mb)=0.7 v(xhalf0_1.sl)=0.7 v(xhalf0_1.sf)=0.7 v(h0_1)=0
.nodeset v(xshift0_1.ckb)=0.7 v(xshift0_1.m)=0 v(xshift0_1.mb)=0.7 v(xshift0_1.sl)=0.7 v(xshift0_1.sf)=0.7 v(g0_1)=0
.nodeset v(xhalf0_2.ckb)=0.7 v(xhalf0_2.m)=0 v(xhalf0_2.mb)=0.7 v(xhalf0_2.sl)=0.7 v(xhalf0_2.sf)=0.7 v(h0_2)=0
.nodeset v(xshift0_2.ckb)=0.7 v(xshift0_2.m)=0 v(xshift0_2.mb)=0.7 v(xshift0_2.sl)=0.7 v(xshift0_2.sf)=0.7 v(g0_2)=0
.nodeset v(xhalf0_3.ckb)=0.7 v(xhalf0_3.m)=0 v(xhalf0_3.mb)=0.7 v(xhalf0_3.sl)=0.7 v(xhalf0_3.sf)=0.7 v(h0_3)=0
.nodeset v(xshift0_3.ckb)=0.7 v(xshift0_3.m)=0 v(xshift0_3.mb)=0.7 v(xshift0_3.sl)=0.7 v(xshift0_3.sf)=0.7 v(g0_3)=0
.nodeset v(xhalf1_1.ckb)=0.7 v(xhalf1_1.m)=0 v(xhalf1_1.mb)=0.7 v(xhalf1_1.sl)=0.7 v(xhalf1_1.sf)=0.7 v(h1_1)=0
.nodeset v(xshift1_1.ckb)=0.7 v(xshift1_1.m)=0 v(xshift1_1.mb)=0.7 v(xshift1_1.sl)=0.7 v(xshift1_1.sf)=0.7 v(g1_1)=0
.nodeset v(xhalf1_2.ckb)=0.7 v(xhalf1_2.m)=0 v(xhalf1_2.mb)=0.7 v(xhalf1_2.sl)=0.7 v(xhalf1_2.sf)=0.7 v(h1_2)=0
.nodeset v(xshift1_2.ckb)=0.7 v(xshift1_2.m)=0 v(xshift1_2.mb)=0.7 v(xshift1_2.sl)=0.7 v(xshift1_2.sf)=0.7 v(g1_2)=0
.nodeset v(xhalf1_3.ckb)=0.7 v(xhalf1_3.m)=0 v(xhalf1_3.mb)=0.7 v(xhalf1_3.sl)=0.7 v(xhalf1_3.sf)=0.7 v(h1_3)=0
.nodeset v(xshift1_3.ckb)=0.7 v(xshift1_3.m)=0 v(xshift1_3.mb)=0.7 v(xshift1_3.sl)=0.7 v(xshift1_3.sf)=0.7 v(g1_3)=0
.nodeset v(xhalf2_1.ckb)=0.7 v(xhalf2_1.m)=0 v(xhalf2_1.mb)=0.7 v(xhalf2_1.sl)=0.7 v(xhalf2_1.sf)=0.7 v(h2_1)=0
.nodeset v(xshift2_1.ckb)=0.7 v(xshift2_1.m)=0 v(xshift2_1.mb)=0.7 v(xshift2_1.sl)=0.7 v(xshift2_1.sf)=0.7 v(g2_1)=0
.nodeset v(xhalf2_2.ckb)=0.7 v(xhalf2_2.m)=0 v(xhalf2_2.mb)=0.7 v(xhalf2_2.sl)=0.7 v(xhalf2_2.sf)=0.7 v(h2_2)=0
.nodeset v(xshift2_2.ckb)=0.7 v(xshift2_2.m)=0 v(xshift2_2.mb)=0.7 v(xshift2_2.sl)=0.7 v(xshift2_2.sf)=0.7 v(g2_2)=0
.nodeset v(xhalf2_3.ckb)=0.7 v(xhalf2_3.m)=0 v(xhalf2_3.mb)=0.7 v(xhalf2_3.sl)=0.7 v(xhalf2_3.sf)=0.7 v(h2_3)=0
.nodeset v(xshift2_3.ckb)=0.7 v(xshift2_3.m)=0 v(xshift2_3.mb)=0.7 v(xshift2_3.sl)=0.7 v(xshift2_3.sf)=0.7 v(g2_3)=0
.nodeset v(xhalf3_1.ckb)=0.7 v(xhalf3_1.m)=0 v(xhalf3_1.mb)=0.7 v(xhalf3_1.sl)=0.7 v(xhalf3_1.sf)=0.7 v(h3_1)=0
.nodeset v(xshift3_1.ckb)=0.7 v(xshift3_1.m)=0 v(xshift3_1.mb)=0.7 v(xshift3_1.sl)=0.7 v(xshift3_1.sf)=0.7 v(g3_1)=0
.nodeset v(xhalf3_2.ckb)=0.7 v(xhalf3_2.m)=0 v(xhalf3_2.mb)=0.7 v(xhalf3_2.sl)=0.7 v(xhalf3_2.sf)=0.7 v(h3_2)=0
.nodeset v(xshift3_2.ckb)=0.7 v(xshift3_2.m)=0 v(xshift3_2.mb)=0.7 v(xshift3_2.sl)=0.7 v(xshift3_2.sf)=0.7 v(g3_2)=0
.nodeset v(xhalf3_3.ckb)=0.7 v(xhalf3_3.m)=0 v(xhalf3_3.mb)=0.7 v(xhalf3_3.sl)=0.7 v(xhalf3_3.sf)=0.7 v(h3_3)=0
.nodeset v(xshift3_3.ckb)=0.7 v(xshift3_3.m)=0 v(xshift3_3.mb)=0.7 v(xshift3_3.sl)=0.7 v(xshift3_3.sf)=0.7 v(g3_3)=0
.nodeset v(xload0.ckb)=0.7 v(xload0.m)=0 v(xload0.mb)=0.7 v(xload0.sl)=0.7 v(xload0.sf)=0.7 v(d0)=0
.nodeset v(xload1.ckb)=0.7 v(xload1.m)=0 v(xload1.mb)=0.7 v(xload1.sl)=0.7 v(xload1.sf)=0.7 v(d1)=0
.nodeset v(xload2.ckb)=0.7 v(xload2.m)=0 v(xload2.mb)=0.7 v(xload2.sl)=0.7 v(xload2.sf)=0.7 v(d2)=0
.nodeset v(xload3.ckb)=0.7 v(xload3.m)=0 v(xload3.mb)=0.7 v(xload3.sl)=0.7 v(xload3.sf)=0.7 v(d3)=0
.nodeset v(xload4.ckb)=0.7 v(xload4.m)=0 v(xload4.mb)=0.7 v(xload4.sl)=0.7 v(xload4.sf)=0.7 v(d4)=0
.nodeset v(xload5.ckb)=0.7 v(xload5.m)=0 v(xload5.mb)=0.7 v(xload5.sl)=0.7 v(xload5.sf)=0.7 v(d5)=0
.nodeset v(xload6.ckb)=0.7 v(xload6.m)=0 v(xload6.mb)=0.7 v(xload6.sl)=0.7 v(xload6.sf)=0.7 v(d6)=0
.nodeset v(xload7.ckb)=0.7 v(xload7.m)=0 v(xload7.mb)=0.7 v(xload7.sl)=0.7 v(xload7.sf)=0.7 v(d7)=0
.nodeset v(xload8.ckb)=0.7 v(xload8.m)=0 v(xload8.mb)=0.7 v(xload8.sl)=0.7 v(xload8.sf)=0.7 v(d8)=0
.nodeset v(xload9.ckb)=0.7 v(xload9.m)=0 v(xload9.mb)=0.7 v(xload9.sl)=0.7 v(xload9.sf)=0.7 v(d9)=0
.nodeset v(xload10.ckb)=0.7 v(xload10.m)=0 v(xload10.mb)=0.7 v(xload10.sl)=0.7 v(xload10.sf)=0.7 v(d10)=0
.nodeset v(xload11.ckb)=0.7 v(xload11.m)=0 v(xload11.mb)=0.7 v(xload11.sl)=0.7 v(xload11.sf)=0.7 v(d11)=0
.nodeset v(xload12.ckb)=0.7 v(xload12.m)=0 v(xload12.mb)=0.7 v(xload12.sl)=0.7 v(xload12.sf)=0.7 v(d12)=0
.nodeset v(xload13.ckb)=0.7 v(xload13.m)=0 v(xload13.mb)=0.7 v(xload13.sl)=0.7 v(xload13.sf)=0.7 v(d13)=0
.nodeset v(xload14.ckb)=0.7 v(xload14.m)=0 v(xload14.mb)=0.7 v(xload14.sl)=0.7 v(xload14.sf)=0.7 v(d14)=0
.nodeset v(xload15.ckb)=0.7 v(xload15.m)=0 v(xload15.mb)=0.7 v(xload15.sl)=0.7 v(xload15.sf)=0.7 v(d15)=0
.nodeset v(xdivider.ckb)=0.7 v(xdivider.cki)=0 v(xdivider.am)=0 v(xdivider.amb)=0.7 v(xdivider.amf)=0 v(xdivider.as)=0.7
.nodeset v(xdivider.a)=0 v(xdivider.asf)=0.7 v(xdivider.ad1)=0.7 v(xdivider.ad2)=0 v(xdivider.ad3)=0.7 v(xdivider.ad4)=0
.nodeset v(xdivider.bm)=0 v(xdivider.bmb)=0.7 v(xdivider.bmf)=0 v(xdivider.bs)=0.7 v(xdivider.b)=0 v(xdivider.bsf)=0.7
.nodeset v(xdivider.bn)=0.7 v(xdivider.bd1)=0 v(xdivider.bd2)=0.7 v(xdivider.bd3)=0 v(xdivider.bd4)=0.7 v(xdivider.an)=0.7
.nodeset v(ck1g6)=0

.ends demux
