* Data sampler slice: StrongARM, offset trim on its first-stage nodes, NAND SR latch

.subckt sampler_slice inp inn clk t0 t1 t2 t3 t4 t5 q qb vdd vss
xarm inp inn clk outp outn midp midn vdd vss strongarm
xtrim midp midn t0 t1 t2 t3 t4 t5 vdd vss trim_dac
* outn falls when inp > inn, which sets q
xlatch outn outp q qb vdd vss sr_latch

* OPERATING POINT
* The kit's BSIM-CMG models have no Newton voltage limiting, so every node starts from its state with
* clk low: both stages precharged, the latch holding a zero and the trim at code 0. A level that sets
* another code must give each plate it pulls low a nodeset at 0 of its own, which overrides these.
.nodeset v(outp)=0.7 v(outn)=0.7 v(midp)=0.7 v(midn)=0.7 v(xarm.tail)=0.2
.nodeset v(q)=0 v(qb)=0.7 v(xlatch.stackq)=0 v(xlatch.stackqb)=0
.nodeset v(xtrim.platep0)=0.7 v(xtrim.platep1)=0.7 v(xtrim.platep2)=0.7 v(xtrim.platep3)=0.7 v(xtrim.platep4)=0.7 v(xtrim.platep5)=0.7
.nodeset v(xtrim.platen0)=0.7 v(xtrim.platen1)=0.7 v(xtrim.platen2)=0.7 v(xtrim.platen3)=0.7 v(xtrim.platen4)=0.7 v(xtrim.platen5)=0.7
.ends sampler_slice
