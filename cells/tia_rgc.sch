v {xschem version=3.4.6 file_version=1.2}
G {params="scale=1"}
K {}
V {}
S {}
E {}
C {sym/pfet.sym} 0 0 0 0 {name=Npref model=pmos_lvt l=21n nfin=(8*scale)}
T {pbias copy, shared with the dummy} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=nmir}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sym/nfet.sym} 400 0 0 0 {name=Nnref model=nmos_slvt l=21n nfin=(16*scale)}
T {slvt diode near 5 uA a fin for the sink} 440 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=nmir}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=nmir}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sym/nfet.sym} 800 0 0 0 {name=Nnpref model=nmos_lvt l=21n nfin=(8*scale)}
T {nbias copy, shared with the dummy} 840 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=pmir}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
C {sym/pfet.sym} 1200 0 0 0 {name=Nppref model=pmos_slvt l=21n nfin=(16*scale)}
T {slvt diode for low-headroom PMOS sources} 1240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=pmir}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=pmir}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
C {sym/res.sym} 1600 0 0 0 {name=Rfn value=10k}
T {filters mirror noise, about 1.6 MHz} 1640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=nmir}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=nmirf}
C {sym/cap.sym} 2000 0 0 0 {name=Cfn value=10p}
T {bias filter} 2040 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 -30 0 0 {name=l19 lab=nmirf}
C {lab_pin.sym} 2000 30 0 0 {name=l20 lab=vss}
C {sym/res.sym} 0 300 0 0 {name=Rfp value=10k}
T {filters mirror noise, about 1.6 MHz} 40 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 270 0 0 {name=l21 lab=pmir}
C {lab_pin.sym} 0 330 0 0 {name=l22 lab=pmirf}
C {sym/cap.sym} 400 300 0 0 {name=Cfp value=10p}
T {bias filter} 440 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 270 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 400 330 0 0 {name=l24 lab=pmirf}
C {sym/nfet.sym} 800 300 0 0 {name=Nsink model=nmos_slvt l=21n nfin=(380*scale)}
T {input bias at or above 1.5 mA, 0.2 V headroom} 840 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 0 {name=l25 lab=iin wire=tia}
C {lab_pin.sym} 780 300 0 0 {name=l26 lab=nmirf}
C {lab_pin.sym} 820 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l28 lab=vss}
C {sym/nfet.sym} 1200 300 0 0 {name=Nin model=nmos_slvt l=21n nfin=(188*scale)}
T {common gate, gm(1+A) sets 25 ohm} 1240 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 0 {name=l29 lab=x wire=tia}
C {lab_pin.sym} 1180 300 0 0 {name=l30 lab=y wire=tia}
C {lab_pin.sym} 1220 330 0 0 {name=l31 lab=iin wire=tia}
C {lab_pin.sym} 1220 300 0 0 {name=l32 lab=vss}
C {sym/nfet.sym} 1600 300 0 0 {name=Nboost model=nmos_slvt l=21n nfin=(160*scale)}
T {booster in weak inversion, sets iin near 0.2 V} 1640 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 270 0 0 {name=l33 lab=y wire=tia}
C {lab_pin.sym} 1580 300 0 0 {name=l34 lab=iin wire=tia}
C {lab_pin.sym} 1620 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l36 lab=vss}
C {sym/pfet.sym} 2000 300 0 0 {name=Nbdio model=pmos_slvt l=21n nfin=(100*scale)}
T {diode load, gain as a ratio of gm} 2040 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 270 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1980 300 0 0 {name=l38 lab=y wire=tia}
C {lab_pin.sym} 2020 330 0 0 {name=l39 lab=y wire=tia}
C {lab_pin.sym} 2020 300 0 0 {name=l40 lab=vdd}
C {sym/pfet.sym} 0 600 0 0 {name=Nload model=pmos_slvt l=21n nfin=(380*scale)}
T {returns the input device current} 40 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=pmirf}
C {lab_pin.sym} 20 630 0 0 {name=l43 lab=x wire=tia}
C {lab_pin.sym} 20 600 0 0 {name=l44 lab=vdd}
C {sym/nfet.sym} 400 600 0 0 {name=Ninvn model=nmos_slvt l=21n nfin=(40*scale)}
T {shunt stage, NMOS half} 440 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 570 0 0 {name=l45 lab=out}
C {lab_pin.sym} 380 600 0 0 {name=l46 lab=x wire=tia}
C {lab_pin.sym} 420 630 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l48 lab=vss}
C {sym/pfet.sym} 800 600 0 0 {name=Ninvp model=pmos_slvt l=21n nfin=(300*scale)}
T {PMOS half, wider to lift out near 0.4 V} 840 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 570 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l50 lab=x wire=tia}
C {lab_pin.sym} 820 630 0 0 {name=l51 lab=out}
C {lab_pin.sym} 820 600 0 0 {name=l52 lab=vdd}
C {sym/res.sym} 1200 600 0 0 {name=Rf value=(300/scale)}
T {shunt feedback, highest gain} 1240 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 570 0 0 {name=l53 lab=out}
C {lab_pin.sym} 1200 630 0 0 {name=l54 lab=x wire=tia}
C {sym/pfet.sym} 1600 600 0 0 {name=Nbsrc model=pmos_slvt l=21n nfin=(12*scale)}
T {current source lifts booster gain} 1640 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 570 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l56 lab=pmirf}
C {lab_pin.sym} 1620 630 0 0 {name=l57 lab=y wire=tia}
C {lab_pin.sym} 1620 600 0 0 {name=l58 lab=vdd}
C {sym/nfet.sym} 2000 600 0 0 {name=Nagc0 model=nmos_slvt l=21n nfin=(12*scale)}
T {AGC step 1, about 3 dB} 2040 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 570 0 0 {name=l59 lab=out}
C {lab_pin.sym} 1980 600 0 0 {name=l60 lab=agc0}
C {lab_pin.sym} 2020 630 0 0 {name=l61 lab=x wire=tia}
C {lab_pin.sym} 2020 600 0 0 {name=l62 lab=vss}
C {sym/nfet.sym} 0 900 0 0 {name=Nagc1 model=nmos_slvt l=21n nfin=(16*scale)}
T {AGC step 2, about 3 dB} 40 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 0 {name=l63 lab=out}
C {lab_pin.sym} -20 900 0 0 {name=l64 lab=agc1}
C {lab_pin.sym} 20 930 0 0 {name=l65 lab=x wire=tia}
C {lab_pin.sym} 20 900 0 0 {name=l66 lab=vss}
C {sym/nfet.sym} 400 900 0 0 {name=Nagc2 model=nmos_slvt l=21n nfin=(20*scale)}
T {AGC step 3, about 3 dB} 440 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 870 0 0 {name=l67 lab=out}
C {lab_pin.sym} 380 900 0 0 {name=l68 lab=agc2}
C {lab_pin.sym} 420 930 0 0 {name=l69 lab=x wire=tia}
C {lab_pin.sym} 420 900 0 0 {name=l70 lab=vss}
C {sym/nfet.sym} 800 900 0 0 {name=Nagc3 model=nmos_slvt l=21n nfin=(28*scale)}
T {AGC step 4, about 3 dB} 840 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 870 0 0 {name=l71 lab=out}
C {lab_pin.sym} 780 900 0 0 {name=l72 lab=agc3}
C {lab_pin.sym} 820 930 0 0 {name=l73 lab=x wire=tia}
C {lab_pin.sym} 820 900 0 0 {name=l74 lab=vss}
C {ipin.sym} -400 0 0 0 {name=p1 lab=iin}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {ipin.sym} -400 80 0 0 {name=p3 lab=agc0}
C {ipin.sym} -400 120 0 0 {name=p4 lab=agc1}
C {ipin.sym} -400 160 0 0 {name=p5 lab=agc2}
C {ipin.sym} -400 200 0 0 {name=p6 lab=agc3}
C {ipin.sym} -400 240 0 0 {name=p7 lab=nbias}
C {ipin.sym} -400 280 0 0 {name=p8 lab=pbias}
C {iopin.sym} -400 320 0 0 {name=p9 lab=nmir}
C {iopin.sym} -400 360 0 0 {name=p10 lab=pmir}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vss}
