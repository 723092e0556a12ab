v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=set_n}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=reset_n}
C {opin.sym} -400 -320 0 0 {name=p3 lab=q}
C {opin.sym} -400 -280 0 0 {name=p4 lab=qb}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
T {set_n low sets q, reset_n low clears it, both high hold} -400 -560 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 0 0 0 {name=N1 model=pmos_slvt l=21n nfin=4}
T {4 fins: first SR edge in about 10 ps at slow} 40 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=q}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=set_n}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sym/pfet.sym} 240 0 0 0 {name=N2 model=pmos_slvt l=21n nfin=4}
T {4 fins: first SR edge in about 10 ps at slow} 280 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 260 30 0 0 {name=l6 lab=q}
C {lab_pin.sym} 220 0 0 0 {name=l7 lab=qb}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=vdd}
C {sym/nfet.sym} 480 0 0 0 {name=N3 model=nmos_slvt l=21n nfin=5}
T {stacked pull-down, sized for two in series} 520 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=q}
C {lab_pin.sym} 500 30 0 0 {name=l10 lab=stackq}
C {lab_pin.sym} 460 0 0 0 {name=l11 lab=qb}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=vss}
C {sym/nfet.sym} 720 0 0 0 {name=N4 model=nmos_slvt l=21n nfin=5}
T {bottom input: same load in either state, no hysteresis} 760 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 -30 0 0 {name=l13 lab=stackq}
C {lab_pin.sym} 740 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 700 0 0 0 {name=l15 lab=set_n}
C {lab_pin.sym} 740 0 0 0 {name=l16 lab=vss}
C {sym/pfet.sym} 960 0 0 0 {name=N5 model=pmos_slvt l=21n nfin=4}
T {mirror of the q gate} 1000 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 980 30 0 0 {name=l18 lab=qb}
C {lab_pin.sym} 940 0 0 0 {name=l19 lab=reset_n}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=vdd}
C {sym/pfet.sym} 1200 0 0 0 {name=N6 model=pmos_slvt l=21n nfin=4}
T {mirror of the q gate} 1240 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l22 lab=qb}
C {lab_pin.sym} 1180 0 0 0 {name=l23 lab=q}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=vdd}
C {sym/nfet.sym} 1440 0 0 0 {name=N7 model=nmos_slvt l=21n nfin=5}
T {stacked pull-down, sized for two in series} 1480 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 -30 0 0 {name=l25 lab=qb}
C {lab_pin.sym} 1460 30 0 0 {name=l26 lab=stackqb}
C {lab_pin.sym} 1420 0 0 0 {name=l27 lab=q}
C {lab_pin.sym} 1460 0 0 0 {name=l28 lab=vss}
C {sym/nfet.sym} 1680 0 0 0 {name=N8 model=nmos_slvt l=21n nfin=5}
T {bottom input: same load in either state, no hysteresis} 1720 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 -30 0 0 {name=l29 lab=stackqb}
C {lab_pin.sym} 1700 30 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1660 0 0 0 {name=l31 lab=reset_n}
C {lab_pin.sym} 1700 0 0 0 {name=l32 lab=vss}
