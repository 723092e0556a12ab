* Monitor slice: StrongARM with a reference pair, threshold DAC, zero trim and NAND SR latch

.subckt monitor_slice inp inn clk thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7
+ mtrim0 mtrim1 mtrim2 mtrim3 mtrim4 mtrim5 q qb vdd vss
* q is set when inp - inn is above refp - refn
xarm inp inn refp refn clk outp outn midp midn vdd vss strongarm_ref
xthr thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 refp refn vdd vss thr_dac
xtrim midp midn mtrim0 mtrim1 mtrim2 mtrim3 mtrim4 mtrim5 vdd vss trim_dac
xlatch outn outp q qb vdd vss sr_latch

* OPERATING POINT
* Clock low, latch holding a zero, trim at code 0 and the threshold at code 128 (zero), as in
* sampler.sp. A level that sets other codes gives the DAC's legs, ladder and outputs and the trim
* plates that the codes move nodesets of their own.
.nodeset v(outp)=0.7 v(outn)=0.7 v(midp)=0.7 v(midn)=0.7 v(xarm.tail)=0.2
.nodeset v(q)=0 v(qb)=0.7 v(xlatch.stackq)=0 v(xlatch.stackqb)=0
.nodeset v(xtrim.platep0)=0.7 v(xtrim.platep1)=0.7 v(xtrim.platep2)=0.7 v(xtrim.platep3)=0.7 v(xtrim.platep4)=0.7 v(xtrim.platep5)=0.7
.nodeset v(xtrim.platen0)=0.7 v(xtrim.platen1)=0.7 v(xtrim.platen2)=0.7 v(xtrim.platen3)=0.7 v(xtrim.platen4)=0.7 v(xtrim.platen5)=0.7
.nodeset v(refp)=0.49 v(refn)=0.49
.nodeset v(xthr.legp0)=0 v(xthr.legp1)=0 v(xthr.legp2)=0 v(xthr.legp3)=0 v(xthr.legp4)=0 v(xthr.legp5)=0 v(xthr.legp6)=0 v(xthr.legp7)=0.7
.nodeset v(xthr.legn0)=0.7 v(xthr.legn1)=0.7 v(xthr.legn2)=0.7 v(xthr.legn3)=0.7 v(xthr.legn4)=0.7 v(xthr.legn5)=0.7 v(xthr.legn6)=0.7 v(xthr.legn7)=0
.nodeset v(xthr.termp)=0 v(xthr.termn)=0.7
.ends monitor_slice
