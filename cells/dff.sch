v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -360 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=clk}
C {opin.sym} -400 -280 0 0 {name=p3 lab=q}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=vss}
C {sym/pfet.sym} 0 0 0 0 {name=N1P model=pmos_lvt l=21n nfin=1}
T {minimum: three one-fin gates on ckb, clk drives the other half directly} 40 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ckb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sym/nfet.sym} 200 0 0 0 {name=N1N model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sym/nfet.sym} 400 0 0 0 {name=N2N model=nmos_lvt l=21n nfin=1}
T {master open while clk low, minimum, no keeper: m floats at most 312 ps} 440 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=d}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=m}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sym/pfet.sym} 600 0 0 0 {name=N2P model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=d}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=m}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {sym/pfet.sym} 800 0 0 0 {name=N3P model=pmos_lvt l=21n nfin=1}
T {minimum: drives the slave gate only} 840 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=m}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=mb}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
C {sym/nfet.sym} 1000 0 0 0 {name=N3N model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=mb}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=m}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {sym/nfet.sym} 0 200 0 0 {name=N4N model=nmos_lvt l=21n nfin=1}
T {slave open while clk high, minimum} 40 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=mb}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=sl}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
C {sym/pfet.sym} 200 200 0 0 {name=N4P model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 220 170 0 0 {name=l29 lab=mb}
C {lab_pin.sym} 180 200 0 0 {name=l30 lab=ckb}
C {lab_pin.sym} 220 230 0 0 {name=l31 lab=sl}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=vdd}
C {sym/pfet.sym} 400 200 0 0 {name=N5P model=pmos_lvt l=21n nfin=2}
T {two fins: next D, a load flop D and the wire} 440 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 170 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l34 lab=sl}
C {lab_pin.sym} 420 230 0 0 {name=l35 lab=q}
C {lab_pin.sym} 420 200 0 0 {name=l36 lab=vdd}
C {sym/nfet.sym} 600 200 0 0 {name=N5N model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 620 170 0 0 {name=l37 lab=q}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=sl}
C {lab_pin.sym} 620 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=vss}
C {sym/pfet.sym} 800 200 0 0 {name=N6P model=pmos_lvt l=21n nfin=1}
T {slave keeper, minimum: with clk low at the operating point only sl would float} 840 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 170 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=q}
C {lab_pin.sym} 820 230 0 0 {name=l43 lab=sf}
C {lab_pin.sym} 820 200 0 0 {name=l44 lab=vdd}
C {sym/nfet.sym} 1000 200 0 0 {name=N6N model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1020 170 0 0 {name=l45 lab=sf}
C {lab_pin.sym} 980 200 0 0 {name=l46 lab=q}
C {lab_pin.sym} 1020 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l48 lab=vss}
C {sym/nfet.sym} 0 400 0 0 {name=N7N model=nmos_lvt l=21n nfin=1}
T {keeper closes while clk low} 40 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=sf}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=ckb}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=sl}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vss}
C {sym/pfet.sym} 200 400 0 0 {name=N7P model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 220 370 0 0 {name=l53 lab=sf}
C {lab_pin.sym} 180 400 0 0 {name=l54 lab=clk}
C {lab_pin.sym} 220 430 0 0 {name=l55 lab=sl}
C {lab_pin.sym} 220 400 0 0 {name=l56 lab=vdd}
