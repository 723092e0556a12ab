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

.ends demux
