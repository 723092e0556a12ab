* METRA lane: front end, amplifier chain, offset loop, data samplers and demux, monitor with its capture

.subckt metra_lane iin iref ck0 ck90 ck180 ck270
+ t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5
+ t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5
+ agc0 agc1 agc2 agc3 dsel0 dsel1 cal mph0 mph1 mdly0 mdly1 mdly2 mdly3 mdly4 mdly5 mdly6
+ thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 mtrim0 mtrim1 mtrim2 mtrim3 mtrim4 mtrim5 medge
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 m0 m1 m2 m3 det ck1g6 vdd vss

* BIAS
* The reference current enters the diode of the nbias mirror directly. The chain's tails take a
* constant-gm bias of their own, so that gm times R holds over the resistor spread.
xbias iref pbias vdd vss bias
xgm ngm pgm vdd vss gm_bias

* FRONT END AND AMPLIFIER CHAIN
xfe iin agc0 agc1 agc2 agc3 cal offp offn fep fen iref pbias vdd vss dsel0 dsel1 det metra_fe
xamp fep fen sp sn ngm vdd vss metra_amp
xdcoc sp sn offp offn iref pbias vdd vss dcoc

* CLOCK BUFFERS
xcb0 ck0 ckb0 vdd vss clk_buf
xcb90 ck90 ckb90 vdd vss clk_buf
xcb180 ck180 ckb180 vdd vss clk_buf
xcb270 ck270 ckb270 vdd vss clk_buf

* SAMPLERS
xsa0 sp sn ckb0 t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 q0 qb0 vdd vss sampler_slice
xsa1 sp sn ckb90 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 q1 qb1 vdd vss sampler_slice
xsa2 sp sn ckb180 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 q2 qb2 vdd vss sampler_slice
xsa3 sp sn ckb270 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 q3 qb3 vdd vss sampler_slice

* DEMUX
xdmx q0 q1 q2 q3 ckb0 ckb90 ckb180 ckb270
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck1g6 vdd vss demux

* MONITOR
* Placed after every front instance, so the front-only level draws the same mismatch as the lane.
* With the capture in place, dynamic gmin stepping no longer reaches the lane's operating point. The
* benches start the front and clocks from the lane without its samplers, demux and monitor at the same
* codes, and the rest from the levels' nodesets, so plain Newton converges.
xmck ckb0 ckb90 ckb180 ckb270 mph0 mph1 mdly0 mdly1 mdly2 mdly3 mdly4 mdly5 mdly6 ckm vdd vss monitor_clock
xmsa sp sn ckm thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 mtrim0 mtrim1 mtrim2 mtrim3 mtrim4 mtrim5 qm qbm vdd vss
+ monitor_slice
xmcap qm ckm ck1g6 medge m0 m1 m2 m3 vdd vss monitor_capture
.ends metra_lane
