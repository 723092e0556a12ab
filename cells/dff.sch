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
T {minimum: one small gate pair on the phase} 40 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sym/nfet.sym} 0 100 0 0 {name=N1N model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} 20 130 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {sym/pfet.sym} 200 0 0 0 {name=N2P model=pmos_lvt l=21n nfin=1}
T {minimum: four one-fin gates on each clock} 240 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=l10 lab=cki}
C {lab_pin.sym} 180 0 0 0 {name=l11 lab=ckb}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vdd}
C {sym/nfet.sym} 200 100 0 0 {name=N2N model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 220 70 0 0 {name=l13 lab=cki}
C {lab_pin.sym} 220 130 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 180 100 0 0 {name=l15 lab=ckb}
C {lab_pin.sym} 220 100 0 0 {name=l16 lab=vss}
C {sym/nfet.sym} 400 100 0 0 {name=N3N model=nmos_lvt l=21n nfin=1}
T {master input, open while clk low, minimum} 440 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 70 0 0 {name=l17 lab=d}
C {lab_pin.sym} 420 130 0 0 {name=l18 lab=m}
C {lab_pin.sym} 380 100 0 0 {name=l19 lab=ckb}
C {lab_pin.sym} 420 100 0 0 {name=l20 lab=vss}
C {sym/pfet.sym} 400 0 0 0 {name=N3P model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 -30 0 0 {name=l21 lab=d}
C {lab_pin.sym} 420 30 0 0 {name=l22 lab=m}
C {lab_pin.sym} 380 0 0 0 {name=l23 lab=cki}
C {lab_pin.sym} 420 0 0 0 {name=l24 lab=vdd}
C {sym/pfet.sym} 600 0 0 0 {name=N4P model=pmos_lvt l=21n nfin=1}
T {minimum: slave gate and keeper only} 640 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l26 lab=mb}
C {lab_pin.sym} 580 0 0 0 {name=l27 lab=m}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vdd}
C {sym/nfet.sym} 600 100 0 0 {name=N4N model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 620 70 0 0 {name=l29 lab=mb}
C {lab_pin.sym} 620 130 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 580 100 0 0 {name=l31 lab=m}
C {lab_pin.sym} 620 100 0 0 {name=l32 lab=vss}
C {sym/pfet.sym} 800 0 0 0 {name=N5P model=pmos_lvt l=21n nfin=1}
T {master keeper, minimum} 840 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l34 lab=mf}
C {lab_pin.sym} 780 0 0 0 {name=l35 lab=mb}
C {lab_pin.sym} 820 0 0 0 {name=l36 lab=vdd}
C {sym/nfet.sym} 800 100 0 0 {name=N5N model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 820 70 0 0 {name=l37 lab=mf}
C {lab_pin.sym} 820 130 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 780 100 0 0 {name=l39 lab=mb}
C {lab_pin.sym} 820 100 0 0 {name=l40 lab=vss}
C {sym/nfet.sym} 1000 100 0 0 {name=N6N model=nmos_lvt l=21n nfin=1}
T {keeper closes while clk high} 1040 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 70 0 0 {name=l41 lab=mf}
C {lab_pin.sym} 1020 130 0 0 {name=l42 lab=m}
C {lab_pin.sym} 980 100 0 0 {name=l43 lab=cki}
C {lab_pin.sym} 1020 100 0 0 {name=l44 lab=vss}
C {sym/pfet.sym} 1000 0 0 0 {name=N6P model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l45 lab=mf}
C {lab_pin.sym} 1020 30 0 0 {name=l46 lab=m}
C {lab_pin.sym} 980 0 0 0 {name=l47 lab=ckb}
C {lab_pin.sym} 1020 0 0 0 {name=l48 lab=vdd}
C {sym/nfet.sym} 0 400 0 0 {name=N7N model=nmos_lvt l=21n nfin=1}
T {slave input, open while clk high, minimum} 40 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=mb}
C {lab_pin.sym} 20 430 0 0 {name=l50 lab=sl}
C {lab_pin.sym} -20 400 0 0 {name=l51 lab=cki}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vss}
C {sym/pfet.sym} 0 300 0 0 {name=N7P model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 270 0 0 {name=l53 lab=mb}
C {lab_pin.sym} 20 330 0 0 {name=l54 lab=sl}
C {lab_pin.sym} -20 300 0 0 {name=l55 lab=ckb}
C {lab_pin.sym} 20 300 0 0 {name=l56 lab=vdd}
C {sym/pfet.sym} 200 300 0 0 {name=N8P model=pmos_lvt l=21n nfin=2}
T {two fins: next D, a load flop D and the wire} 240 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 270 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 220 330 0 0 {name=l58 lab=q}
C {lab_pin.sym} 180 300 0 0 {name=l59 lab=sl}
C {lab_pin.sym} 220 300 0 0 {name=l60 lab=vdd}
C {sym/nfet.sym} 200 400 0 0 {name=N8N model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 220 370 0 0 {name=l61 lab=q}
C {lab_pin.sym} 220 430 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 180 400 0 0 {name=l63 lab=sl}
C {lab_pin.sym} 220 400 0 0 {name=l64 lab=vss}
C {sym/pfet.sym} 400 300 0 0 {name=N9P model=pmos_lvt l=21n nfin=1}
T {slave keeper, minimum} 440 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 420 330 0 0 {name=l66 lab=sf}
C {lab_pin.sym} 380 300 0 0 {name=l67 lab=q}
C {lab_pin.sym} 420 300 0 0 {name=l68 lab=vdd}
C {sym/nfet.sym} 400 400 0 0 {name=N9N model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 370 0 0 {name=l69 lab=sf}
C {lab_pin.sym} 420 430 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l71 lab=q}
C {lab_pin.sym} 420 400 0 0 {name=l72 lab=vss}
C {sym/nfet.sym} 600 400 0 0 {name=N10N model=nmos_lvt l=21n nfin=1}
T {keeper closes while clk low} 640 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 370 0 0 {name=l73 lab=sf}
C {lab_pin.sym} 620 430 0 0 {name=l74 lab=sl}
C {lab_pin.sym} 580 400 0 0 {name=l75 lab=ckb}
C {lab_pin.sym} 620 400 0 0 {name=l76 lab=vss}
C {sym/pfet.sym} 600 300 0 0 {name=N10P model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 620 270 0 0 {name=l77 lab=sf}
C {lab_pin.sym} 620 330 0 0 {name=l78 lab=sl}
C {lab_pin.sym} 580 300 0 0 {name=l79 lab=cki}
C {lab_pin.sym} 620 300 0 0 {name=l80 lab=vdd}
