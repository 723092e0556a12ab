* Monitor clock: phase select, then 127 delay steps of about 0.8 ps as a fine cell and seven segments

* The fine cell switches 15 steps in binary (mdly<3:0>). Segment k adds 16 steps when mdly<6:4> >= k,
* from a or (b and c) on code bits and on the enables of segments 2 and 6. Every stage inverts, and the
* eight cells keep the selected phase's polarity at ckd.
.subckt monitor_clock ck0 ck90 ck180 ck270 mph0 mph1 mdly0 mdly1 mdly2 mdly3 mdly4 mdly5 mdly6 ckd vdd vss
xmux ck0 ck90 ck180 ck270 mph0 mph1 tap0 vdd vss phase_mux
xfine tap0 tap1 mdly0 mdly1 mdly2 mdly3 vdd vss dly_fine

* SEGMENTS
xseg1 tap1 tap2 e2 mdly4 vdd e1 vdd vss dly_cell
xseg2 tap2 tap3 mdly6 mdly5 vdd e2 vdd vss dly_cell
xseg3 tap3 tap4 mdly6 mdly5 mdly4 e3 vdd vss dly_cell
xseg4 tap4 tap5 mdly6 vss vss e4 vdd vss dly_cell
xseg5 tap5 tap6 e6 mdly6 mdly4 e5 vdd vss dly_cell
xseg6 tap6 tap7 vss mdly6 mdly5 e6 vdd vss dly_cell
xseg7 tap7 tap8 vss e6 mdly4 e7 vdd vss dly_cell

* SAMPLER CLOCK DRIVER
xbuf tap8 ckd vdd vss clk_buf
.ends monitor_clock
