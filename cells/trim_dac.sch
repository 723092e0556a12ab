v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=midp}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=midn}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=t0}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=t1}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=t2}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=t3}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=t4}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=t5}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=vss}
T {Each unit is an rvt fin with its gate on the first-stage node and its plate driven low when its bit is set} -400 -600 0 0 0.3 0.3 {}
T {Both sides carry the same devices, so code 0 is balanced and the sign bit switches all six on midn} -400 -560 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=21n nfin=1}
T {plate driver scaled with its load} 40 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=platep0}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=t0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sym/nfet.sym} 240 0 0 0 {name=N2 model=nmos_lvt l=21n nfin=1}
T {plate driver scaled with its load} 280 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=platep0}
C {lab_pin.sym} 260 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l7 lab=t0}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=vss}
C {sym/nfet.sym} 480 0 0 0 {name=N3 model=nmos_rvt l=21n nfin=1}
T {1 rvt unit: raises the trip point} 520 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=platep0}
C {lab_pin.sym} 500 30 0 0 {name=l10 lab=platep0}
C {lab_pin.sym} 460 0 0 0 {name=l11 lab=midp}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=vss}
C {sym/pfet.sym} 720 0 0 0 {name=N4 model=pmos_lvt l=21n nfin=1}
T {plate driver scaled with its load} 760 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 740 30 0 0 {name=l14 lab=platep1}
C {lab_pin.sym} 700 0 0 0 {name=l15 lab=t1}
C {lab_pin.sym} 740 0 0 0 {name=l16 lab=vdd}
C {sym/nfet.sym} 960 0 0 0 {name=N5 model=nmos_lvt l=21n nfin=1}
T {plate driver scaled with its load} 1000 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 -30 0 0 {name=l17 lab=platep1}
C {lab_pin.sym} 980 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 940 0 0 0 {name=l19 lab=t1}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=vss}
C {sym/nfet.sym} 1200 0 0 0 {name=N6 model=nmos_rvt l=21n nfin=2}
T {2 rvt units: raises the trip point} 1240 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 lab=platep1}
C {lab_pin.sym} 1220 30 0 0 {name=l22 lab=platep1}
C {lab_pin.sym} 1180 0 0 0 {name=l23 lab=midp}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=vss}
C {sym/pfet.sym} 1440 0 0 0 {name=N7 model=pmos_lvt l=21n nfin=1}
T {plate driver scaled with its load} 1480 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1460 30 0 0 {name=l26 lab=platep2}
C {lab_pin.sym} 1420 0 0 0 {name=l27 lab=t2}
C {lab_pin.sym} 1460 0 0 0 {name=l28 lab=vdd}
C {sym/nfet.sym} 1680 0 0 0 {name=N8 model=nmos_lvt l=21n nfin=1}
T {plate driver scaled with its load} 1720 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 -30 0 0 {name=l29 lab=platep2}
C {lab_pin.sym} 1700 30 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1660 0 0 0 {name=l31 lab=t2}
C {lab_pin.sym} 1700 0 0 0 {name=l32 lab=vss}
C {sym/nfet.sym} 1920 0 0 0 {name=N9 model=nmos_rvt l=21n nfin=4}
T {4 rvt units: raises the trip point} 1960 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 -30 0 0 {name=l33 lab=platep2}
C {lab_pin.sym} 1940 30 0 0 {name=l34 lab=platep2}
C {lab_pin.sym} 1900 0 0 0 {name=l35 lab=midp}
C {lab_pin.sym} 1940 0 0 0 {name=l36 lab=vss}
C {sym/pfet.sym} 2160 0 0 0 {name=N10 model=pmos_lvt l=21n nfin=2}
T {plate driver scaled with its load} 2200 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 2180 -30 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 2180 30 0 0 {name=l38 lab=platep3}
C {lab_pin.sym} 2140 0 0 0 {name=l39 lab=t3}
C {lab_pin.sym} 2180 0 0 0 {name=l40 lab=vdd}
C {sym/nfet.sym} 2400 0 0 0 {name=N11 model=nmos_lvt l=21n nfin=2}
T {plate driver scaled with its load} 2440 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -30 0 0 {name=l41 lab=platep3}
C {lab_pin.sym} 2420 30 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 2380 0 0 0 {name=l43 lab=t3}
C {lab_pin.sym} 2420 0 0 0 {name=l44 lab=vss}
C {sym/nfet.sym} 2640 0 0 0 {name=N12 model=nmos_rvt l=21n nfin=8}
T {8 rvt units: raises the trip point} 2680 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 2660 -30 0 0 {name=l45 lab=platep3}
C {lab_pin.sym} 2660 30 0 0 {name=l46 lab=platep3}
C {lab_pin.sym} 2620 0 0 0 {name=l47 lab=midp}
C {lab_pin.sym} 2660 0 0 0 {name=l48 lab=vss}
C {sym/pfet.sym} 2880 0 0 0 {name=N13 model=pmos_lvt l=21n nfin=4}
T {plate driver scaled with its load} 2920 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 2900 -30 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 2900 30 0 0 {name=l50 lab=platep4}
C {lab_pin.sym} 2860 0 0 0 {name=l51 lab=t4}
C {lab_pin.sym} 2900 0 0 0 {name=l52 lab=vdd}
C {sym/nfet.sym} 3120 0 0 0 {name=N14 model=nmos_lvt l=21n nfin=4}
T {plate driver scaled with its load} 3160 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 3140 -30 0 0 {name=l53 lab=platep4}
C {lab_pin.sym} 3140 30 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 3100 0 0 0 {name=l55 lab=t4}
C {lab_pin.sym} 3140 0 0 0 {name=l56 lab=vss}
C {sym/nfet.sym} 3360 0 0 0 {name=N15 model=nmos_rvt l=21n nfin=16}
T {16 rvt units: raises the trip point} 3400 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 3380 -30 0 0 {name=l57 lab=platep4}
C {lab_pin.sym} 3380 30 0 0 {name=l58 lab=platep4}
C {lab_pin.sym} 3340 0 0 0 {name=l59 lab=midp}
C {lab_pin.sym} 3380 0 0 0 {name=l60 lab=vss}
C {sym/pfet.sym} 3600 0 0 0 {name=N16 model=pmos_lvt l=21n nfin=1}
T {plate driver scaled with its load} 3640 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 3620 -30 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 3620 30 0 0 {name=l62 lab=platep5}
C {lab_pin.sym} 3580 0 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 3620 0 0 0 {name=l64 lab=vdd}
C {sym/nfet.sym} 3840 0 0 0 {name=N17 model=nmos_lvt l=21n nfin=1}
T {plate driver scaled with its load} 3880 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 3860 -30 0 0 {name=l65 lab=platep5}
C {lab_pin.sym} 3860 30 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 3820 0 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 3860 0 0 0 {name=l68 lab=vss}
C {sym/nfet.sym} 4080 0 0 0 {name=N18 model=nmos_rvt l=21n nfin=1}
T {always off: mirrors the sign bit's last unit} 4120 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 4100 -30 0 0 {name=l69 lab=platep5}
C {lab_pin.sym} 4100 30 0 0 {name=l70 lab=platep5}
C {lab_pin.sym} 4060 0 0 0 {name=l71 lab=midp}
C {lab_pin.sym} 4100 0 0 0 {name=l72 lab=vss}
C {sym/pfet.sym} 4320 0 0 0 {name=N19 model=pmos_lvt l=21n nfin=1}
T {plate driver scaled with its load} 4360 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 4340 -30 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 4340 30 0 0 {name=l74 lab=platen0}
C {lab_pin.sym} 4300 0 0 0 {name=l75 lab=t5}
C {lab_pin.sym} 4340 0 0 0 {name=l76 lab=vdd}
C {sym/nfet.sym} 4560 0 0 0 {name=N20 model=nmos_lvt l=21n nfin=1}
T {plate driver scaled with its load} 4600 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 4580 -30 0 0 {name=l77 lab=platen0}
C {lab_pin.sym} 4580 30 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 4540 0 0 0 {name=l79 lab=t5}
C {lab_pin.sym} 4580 0 0 0 {name=l80 lab=vss}
C {sym/nfet.sym} 4800 0 0 0 {name=N21 model=nmos_rvt l=21n nfin=1}
T {sign bit, 1 of its 32 units} 4840 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 4820 -30 0 0 {name=l81 lab=platen0}
C {lab_pin.sym} 4820 30 0 0 {name=l82 lab=platen0}
C {lab_pin.sym} 4780 0 0 0 {name=l83 lab=midn}
C {lab_pin.sym} 4820 0 0 0 {name=l84 lab=vss}
C {sym/pfet.sym} 5040 0 0 0 {name=N22 model=pmos_lvt l=21n nfin=1}
T {plate driver scaled with its load} 5080 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 5060 -30 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 5060 30 0 0 {name=l86 lab=platen1}
C {lab_pin.sym} 5020 0 0 0 {name=l87 lab=t5}
C {lab_pin.sym} 5060 0 0 0 {name=l88 lab=vdd}
C {sym/nfet.sym} 5280 0 0 0 {name=N23 model=nmos_lvt l=21n nfin=1}
T {plate driver scaled with its load} 5320 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 5300 -30 0 0 {name=l89 lab=platen1}
C {lab_pin.sym} 5300 30 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 5260 0 0 0 {name=l91 lab=t5}
C {lab_pin.sym} 5300 0 0 0 {name=l92 lab=vss}
C {sym/nfet.sym} 5520 0 0 0 {name=N24 model=nmos_rvt l=21n nfin=2}
T {sign bit, 2 of its 32 units} 5560 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 5540 -30 0 0 {name=l93 lab=platen1}
C {lab_pin.sym} 5540 30 0 0 {name=l94 lab=platen1}
C {lab_pin.sym} 5500 0 0 0 {name=l95 lab=midn}
C {lab_pin.sym} 5540 0 0 0 {name=l96 lab=vss}
C {sym/pfet.sym} 5760 0 0 0 {name=N25 model=pmos_lvt l=21n nfin=1}
T {plate driver scaled with its load} 5800 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 5780 -30 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 5780 30 0 0 {name=l98 lab=platen2}
C {lab_pin.sym} 5740 0 0 0 {name=l99 lab=t5}
C {lab_pin.sym} 5780 0 0 0 {name=l100 lab=vdd}
C {sym/nfet.sym} 6000 0 0 0 {name=N26 model=nmos_lvt l=21n nfin=1}
T {plate driver scaled with its load} 6040 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 6020 -30 0 0 {name=l101 lab=platen2}
C {lab_pin.sym} 6020 30 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 5980 0 0 0 {name=l103 lab=t5}
C {lab_pin.sym} 6020 0 0 0 {name=l104 lab=vss}
C {sym/nfet.sym} 6240 0 0 0 {name=N27 model=nmos_rvt l=21n nfin=4}
T {sign bit, 4 of its 32 units} 6280 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 6260 -30 0 0 {name=l105 lab=platen2}
C {lab_pin.sym} 6260 30 0 0 {name=l106 lab=platen2}
C {lab_pin.sym} 6220 0 0 0 {name=l107 lab=midn}
C {lab_pin.sym} 6260 0 0 0 {name=l108 lab=vss}
C {sym/pfet.sym} 6480 0 0 0 {name=N28 model=pmos_lvt l=21n nfin=2}
T {plate driver scaled with its load} 6520 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 6500 -30 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 6500 30 0 0 {name=l110 lab=platen3}
C {lab_pin.sym} 6460 0 0 0 {name=l111 lab=t5}
C {lab_pin.sym} 6500 0 0 0 {name=l112 lab=vdd}
C {sym/nfet.sym} 6720 0 0 0 {name=N29 model=nmos_lvt l=21n nfin=2}
T {plate driver scaled with its load} 6760 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 6740 -30 0 0 {name=l113 lab=platen3}
C {lab_pin.sym} 6740 30 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 6700 0 0 0 {name=l115 lab=t5}
C {lab_pin.sym} 6740 0 0 0 {name=l116 lab=vss}
C {sym/nfet.sym} 6960 0 0 0 {name=N30 model=nmos_rvt l=21n nfin=8}
T {sign bit, 8 of its 32 units} 7000 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 6980 -30 0 0 {name=l117 lab=platen3}
C {lab_pin.sym} 6980 30 0 0 {name=l118 lab=platen3}
C {lab_pin.sym} 6940 0 0 0 {name=l119 lab=midn}
C {lab_pin.sym} 6980 0 0 0 {name=l120 lab=vss}
C {sym/pfet.sym} 7200 0 0 0 {name=N31 model=pmos_lvt l=21n nfin=4}
T {plate driver scaled with its load} 7240 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 7220 -30 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 7220 30 0 0 {name=l122 lab=platen4}
C {lab_pin.sym} 7180 0 0 0 {name=l123 lab=t5}
C {lab_pin.sym} 7220 0 0 0 {name=l124 lab=vdd}
C {sym/nfet.sym} 7440 0 0 0 {name=N32 model=nmos_lvt l=21n nfin=4}
T {plate driver scaled with its load} 7480 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 7460 -30 0 0 {name=l125 lab=platen4}
C {lab_pin.sym} 7460 30 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 7420 0 0 0 {name=l127 lab=t5}
C {lab_pin.sym} 7460 0 0 0 {name=l128 lab=vss}
C {sym/nfet.sym} 7680 0 0 0 {name=N33 model=nmos_rvt l=21n nfin=16}
T {sign bit, 16 of its 32 units} 7720 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 7700 -30 0 0 {name=l129 lab=platen4}
C {lab_pin.sym} 7700 30 0 0 {name=l130 lab=platen4}
C {lab_pin.sym} 7660 0 0 0 {name=l131 lab=midn}
C {lab_pin.sym} 7700 0 0 0 {name=l132 lab=vss}
C {sym/pfet.sym} 7920 0 0 0 {name=N34 model=pmos_lvt l=21n nfin=1}
T {plate driver scaled with its load} 7960 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 7940 -30 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 7940 30 0 0 {name=l134 lab=platen5}
C {lab_pin.sym} 7900 0 0 0 {name=l135 lab=t5}
C {lab_pin.sym} 7940 0 0 0 {name=l136 lab=vdd}
C {sym/nfet.sym} 8160 0 0 0 {name=N35 model=nmos_lvt l=21n nfin=1}
T {plate driver scaled with its load} 8200 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 8180 -30 0 0 {name=l137 lab=platen5}
C {lab_pin.sym} 8180 30 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 8140 0 0 0 {name=l139 lab=t5}
C {lab_pin.sym} 8180 0 0 0 {name=l140 lab=vss}
C {sym/nfet.sym} 8400 0 0 0 {name=N36 model=nmos_rvt l=21n nfin=1}
T {sign bit, 1 of its 32 units} 8440 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 8420 -30 0 0 {name=l141 lab=platen5}
C {lab_pin.sym} 8420 30 0 0 {name=l142 lab=platen5}
C {lab_pin.sym} 8380 0 0 0 {name=l143 lab=midn}
C {lab_pin.sym} 8420 0 0 0 {name=l144 lab=vss}
