v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sym/res.sym} 0 0 0 0 {name=Rinp value=20k}
T {keeps the pair's gates off CH3} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=sp}
C {sym/res.sym} 400 0 0 0 {name=Rinn value=20k}
T {keeps the pair's gates off CH3} 440 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=sn}
C {sym/cap.sym} 800 0 0 0 {name=Cinp value=400f}
T {input low-pass near 20 MHz keeps data out of the loop} 840 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=sp}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=vss}
C {sym/cap.sym} 1200 0 0 0 {name=Cinn value=400f}
T {input low-pass near 20 MHz} 1240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 lab=sn}
C {lab_pin.sym} 1200 30 0 0 {name=l8 lab=vss}
C {sym/pfet.sym} 1600 0 0 0 {name=Npref model=pmos_lvt l=21n nfin=2}
T {pbias copy} 1640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 1620 30 0 0 {name=l11 lab=vtn}
C {lab_pin.sym} 1620 0 0 0 {name=l12 lab=vdd}
C {sym/nfet.sym} 2000 0 0 0 {name=Nnref model=nmos_slvt l=21n nfin=4}
T {slvt diode, 5 uA a fin} 2040 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l13 lab=vtn}
C {lab_pin.sym} 1980 0 0 0 {name=l14 lab=vtn}
C {lab_pin.sym} 2020 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l16 lab=vss}
C {sym/nfet.sym} 0 300 0 0 {name=Ntail1 model=nmos_slvt l=21n nfin=8}
T {first stage tail} 40 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=t1}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=vtn}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
C {sym/nfet.sym} 400 300 0 0 {name=Nin1p model=nmos_slvt l=21n nfin=192}
T {wide pair for offset below 3.5 mV} 440 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 0 {name=l21 lab=o1n}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=sp}
C {lab_pin.sym} 420 330 0 0 {name=l23 lab=t1}
C {lab_pin.sym} 420 300 0 0 {name=l24 lab=vss}
C {sym/nfet.sym} 800 300 0 0 {name=Nin1n model=nmos_slvt l=21n nfin=192}
T {wide pair for offset below 3.5 mV} 840 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 0 {name=l25 lab=o1p}
C {lab_pin.sym} 780 300 0 0 {name=l26 lab=sn}
C {lab_pin.sym} 820 330 0 0 {name=l27 lab=t1}
C {lab_pin.sym} 820 300 0 0 {name=l28 lab=vss}
C {sym/pfet.sym} 1200 300 0 0 {name=Ndio1p model=pmos_slvt l=21n nfin=24}
T {diode sets output common mode} 1240 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l30 lab=o1p}
C {lab_pin.sym} 1220 330 0 0 {name=l31 lab=o1p}
C {lab_pin.sym} 1220 300 0 0 {name=l32 lab=vdd}
C {sym/pfet.sym} 1600 300 0 0 {name=Ndio1n model=pmos_slvt l=21n nfin=24}
T {diode sets output common mode} 1640 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1580 300 0 0 {name=l34 lab=o1n}
C {lab_pin.sym} 1620 330 0 0 {name=l35 lab=o1n}
C {lab_pin.sym} 1620 300 0 0 {name=l36 lab=vdd}
C {sym/pfet.sym} 2000 300 0 0 {name=Nx1p model=pmos_slvt l=21n nfin=20}
T {cross pair at 0.8 of the diode for gain} 2040 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 270 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1980 300 0 0 {name=l38 lab=o1n}
C {lab_pin.sym} 2020 330 0 0 {name=l39 lab=o1p}
C {lab_pin.sym} 2020 300 0 0 {name=l40 lab=vdd}
C {sym/pfet.sym} 0 600 0 0 {name=Nx1n model=pmos_slvt l=21n nfin=20}
T {cross pair at 0.8 of the diode for gain} 40 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=o1p}
C {lab_pin.sym} 20 630 0 0 {name=l43 lab=o1n}
C {lab_pin.sym} 20 600 0 0 {name=l44 lab=vdd}
C {sym/cap.sym} 400 600 0 0 {name=Cintp value=40n}
T {dominant pole, offset loop corner below 2 MHz} 440 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 570 0 0 {name=l45 lab=o1p}
C {lab_pin.sym} 400 630 0 0 {name=l46 lab=vss}
C {sym/cap.sym} 800 600 0 0 {name=Cintn value=40n}
T {dominant pole, offset loop corner below 2 MHz} 840 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 570 0 0 {name=l47 lab=o1n}
C {lab_pin.sym} 800 630 0 0 {name=l48 lab=vss}
C {sym/cap.sym} 1200 600 0 0 {name=Coutp value=2p}
T {holds the offset pair gates still at data rates} 1240 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 570 0 0 {name=l49 lab=offp}
C {lab_pin.sym} 1200 630 0 0 {name=l50 lab=vss}
C {sym/cap.sym} 1600 600 0 0 {name=Coutn value=2p}
T {holds the offset pair gates still at data rates} 1640 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 570 0 0 {name=l51 lab=offn}
C {lab_pin.sym} 1600 630 0 0 {name=l52 lab=vss}
C {sym/nfet.sym} 2000 600 0 0 {name=Ntail2 model=nmos_slvt l=21n nfin=8}
T {second stage tail} 2040 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 570 0 0 {name=l53 lab=t2}
C {lab_pin.sym} 1980 600 0 0 {name=l54 lab=vtn}
C {lab_pin.sym} 2020 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 2020 600 0 0 {name=l56 lab=vss}
C {sym/nfet.sym} 0 900 0 0 {name=Nin2p model=nmos_slvt l=21n nfin=16}
T {second stage pair} 40 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 0 {name=l57 lab=o2n}
C {lab_pin.sym} -20 900 0 0 {name=l58 lab=o1p}
C {lab_pin.sym} 20 930 0 0 {name=l59 lab=t2}
C {lab_pin.sym} 20 900 0 0 {name=l60 lab=vss}
C {sym/nfet.sym} 400 900 0 0 {name=Nin2n model=nmos_slvt l=21n nfin=16}
T {second stage pair} 440 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 870 0 0 {name=l61 lab=o2p}
C {lab_pin.sym} 380 900 0 0 {name=l62 lab=o1n}
C {lab_pin.sym} 420 930 0 0 {name=l63 lab=t2}
C {lab_pin.sym} 420 900 0 0 {name=l64 lab=vss}
C {sym/pfet.sym} 800 900 0 0 {name=Ndio2p model=pmos_slvt l=21n nfin=8}
T {diode load} 840 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 870 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 780 900 0 0 {name=l66 lab=o2p}
C {lab_pin.sym} 820 930 0 0 {name=l67 lab=o2p}
C {lab_pin.sym} 820 900 0 0 {name=l68 lab=vdd}
C {sym/pfet.sym} 1200 900 0 0 {name=Ndio2n model=pmos_slvt l=21n nfin=8}
T {diode load} 1240 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 870 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1180 900 0 0 {name=l70 lab=o2n}
C {lab_pin.sym} 1220 930 0 0 {name=l71 lab=o2n}
C {lab_pin.sym} 1220 900 0 0 {name=l72 lab=vdd}
C {sym/pfet.sym} 1600 900 0 0 {name=Nx2p model=pmos_slvt l=21n nfin=6}
T {cross pair for gain} 1640 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 870 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1580 900 0 0 {name=l74 lab=o2n}
C {lab_pin.sym} 1620 930 0 0 {name=l75 lab=o2p}
C {lab_pin.sym} 1620 900 0 0 {name=l76 lab=vdd}
C {sym/pfet.sym} 2000 900 0 0 {name=Nx2n model=pmos_slvt l=21n nfin=6}
T {cross pair for gain} 2040 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 870 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1980 900 0 0 {name=l78 lab=o2p}
C {lab_pin.sym} 2020 930 0 0 {name=l79 lab=o2n}
C {lab_pin.sym} 2020 900 0 0 {name=l80 lab=vdd}
C {sym/nfet.sym} 0 1200 0 0 {name=Ntail3 model=nmos_slvt l=21n nfin=8}
T {output stage tail} 40 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 0 {name=l81 lab=t3}
C {lab_pin.sym} -20 1200 0 0 {name=l82 lab=vtn}
C {lab_pin.sym} 20 1230 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l84 lab=vss}
C {sym/nfet.sym} 400 1200 0 0 {name=Nin3p model=nmos_slvt l=21n nfin=16}
T {inverting: offp falls as inp rises} 440 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1170 0 0 {name=l85 lab=offp}
C {lab_pin.sym} 380 1200 0 0 {name=l86 lab=o2p}
C {lab_pin.sym} 420 1230 0 0 {name=l87 lab=t3}
C {lab_pin.sym} 420 1200 0 0 {name=l88 lab=vss}
C {sym/nfet.sym} 800 1200 0 0 {name=Nin3n model=nmos_slvt l=21n nfin=16}
T {output stage pair} 840 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1170 0 0 {name=l89 lab=offn}
C {lab_pin.sym} 780 1200 0 0 {name=l90 lab=o2n}
C {lab_pin.sym} 820 1230 0 0 {name=l91 lab=t3}
C {lab_pin.sym} 820 1200 0 0 {name=l92 lab=vss}
C {sym/pfet.sym} 1200 1200 0 0 {name=Ndio3p model=pmos_slvt l=21n nfin=16}
T {diode, output near 0.5 V} 1240 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1170 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l94 lab=offp}
C {lab_pin.sym} 1220 1230 0 0 {name=l95 lab=offp}
C {lab_pin.sym} 1220 1200 0 0 {name=l96 lab=vdd}
C {sym/pfet.sym} 1600 1200 0 0 {name=Ndio3n model=pmos_slvt l=21n nfin=16}
T {diode} 1640 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1170 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1580 1200 0 0 {name=l98 lab=offn}
C {lab_pin.sym} 1620 1230 0 0 {name=l99 lab=offn}
C {lab_pin.sym} 1620 1200 0 0 {name=l100 lab=vdd}
C {sym/pfet.sym} 2000 1200 0 0 {name=Nx3p model=pmos_slvt l=21n nfin=13}
T {cross pair at 0.8 of the diode, clear of latching} 2040 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1170 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1980 1200 0 0 {name=l102 lab=offn}
C {lab_pin.sym} 2020 1230 0 0 {name=l103 lab=offp}
C {lab_pin.sym} 2020 1200 0 0 {name=l104 lab=vdd}
C {sym/pfet.sym} 0 1500 0 0 {name=Nx3n model=pmos_slvt l=21n nfin=13}
T {cross pair} 40 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1470 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l106 lab=offp}
C {lab_pin.sym} 20 1530 0 0 {name=l107 lab=offn}
C {lab_pin.sym} 20 1500 0 0 {name=l108 lab=vdd}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=offp}
C {opin.sym} -400 120 0 0 {name=p4 lab=offn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=nbias}
C {ipin.sym} -400 200 0 0 {name=p6 lab=pbias}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
