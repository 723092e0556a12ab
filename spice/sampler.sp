* Data sampler slice: StrongARM, offset trim on its first-stage nodes, NAND SR latch

.subckt sampler_slice inp inn clk t0 t1 t2 t3 t4 t5 q qb vdd vss
xarm inp inn clk outp outn midp midn vdd vss strongarm
xtrim midp midn t0 t1 t2 t3 t4 t5 vdd vss trim_dac
* outn falls when inp > inn, which sets q
xlatch outn outp q qb vdd vss sr_latch
.ends sampler_slice
