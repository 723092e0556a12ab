v {xschem version=3.4.6 file_version=1.2}
G {params="scale=1"}
K {}
V {}
S {}
E {}
N -140 -520 3160 -520 {}
N -140 470 3160 470 {}
C {sym/pfet.sym} 0 -400 0 0 {name=Npref model=pmos_lvt l=21n nfin=(32*scale)}
T {pgm copy, 80 uA} 30 -480 0 0 0.18 0.18 {}
N 20 -400 20 -430 {}
C {sym/nfet.sym} 0 150 0 0 {name=Nnref model=nmos_slvt l=21n nfin=(16*scale)}
T {slvt diode, 5 uA a fin} 30 190 0 0 0.18 0.18 {}
N 20 150 20 180 {}
C {sym/res.sym} 220 -150 0 0 {name=Rfn value=50k}
T {mirror noise filter, 1.6 MHz} 235 -160 0 0 0.18 0.18 {}
C {sym/cap.sym} 440 -150 0 0 {name=Cfn value=2p}
T {filter} 455 -160 0 0 0.18 0.18 {}
C {sym/pfet.sym} 660 -400 0 0 {name=Nppref model=pmos_slvt l=21n nfin=(16*scale)}
T {slvt diode, 5 uA a fin} 690 -480 0 0 0.18 0.18 {}
N 680 -400 680 -430 {}
C {sym/nfet.sym} 660 150 0 0 {name=Nnpref model=nmos_lvt l=21n nfin=(8*scale)}
T {ngm copy, 80 uA} 690 190 0 0 0.18 0.18 {}
N 680 150 680 180 {}
C {sym/res.sym} 880 -150 0 0 {name=Rfp value=50k}
T {mirror noise filter} 895 -160 0 0 0.18 0.18 {}
C {sym/cap.sym} 1100 -150 0 0 {name=Cfp value=2p}
T {filter} 1115 -160 0 0 0.18 0.18 {}
C {sym/pfet.sym} 1320 -400 0 0 {name=Nbsrc model=pmos_slvt l=21n nfin=(32*scale)}
T {source, lifts booster gain} 1350 -480 0 0 0.18 0.18 {}
N 1340 -400 1340 -430 {}
C {sym/nfet.sym} 1320 150 0 0 {name=Nsink model=nmos_slvt l=21n nfin=(140*scale)}
T {input bias, few fins for low gm and noise} 1350 190 0 0 0.18 0.18 {}
N 1340 150 1340 180 {}
C {sym/pfet.sym} 1540 -400 0 0 {name=Nload model=pmos_slvt l=21n nfin=(164*scale)}
T {returns the input device current} 1570 -480 0 0 0.18 0.18 {}
N 1560 -400 1560 -430 {}
C {sym/nfet.sym} 1540 150 0 0 {name=Nin model=nmos_slvt l=21n nfin=(444*scale)}
T {common gate, low density for gm, gm(1+A) sets Rin} 1570 190 0 0 0.18 0.18 {}
C {lab_pin.sym} 1560 150 0 1 {name=lbNin lab=vss}
C {sym/pfet.sym} 1760 -400 0 0 {name=Nbdio model=pmos_slvt l=21n nfin=(224*scale)}
T {diode load, gain as a ratio} 1790 -480 0 0 0.18 0.18 {}
N 1780 -400 1780 -430 {}
C {sym/nfet.sym} 1760 150 0 0 {name=Nboost model=nmos_slvt l=21n nfin=(740*scale)}
T {booster, weak inversion, gain for a low input current} 1790 190 0 0 0.18 0.18 {}
N 1780 150 1780 180 {}
C {sym/pfet.sym} 1980 -400 0 0 {name=Ninvp model=pmos_slvt l=21n nfin=(508*scale)}
T {shunt stage, gm for loop gain} 2010 -480 0 0 0.18 0.18 {}
N 2000 -400 2000 -430 {}
C {sym/nfet.sym} 1980 150 0 0 {name=Ninvn model=nmos_slvt l=21n nfin=(168*scale)}
T {shunt stage, NMOS half} 2010 190 0 0 0.18 0.18 {}
N 2000 150 2000 180 {}
C {sym/res.sym} 2200 -150 0 0 {name=Rf value=(510/scale)}
T {shunt feedback, highest gain, large for low noise} 2215 -160 0 0 0.18 0.18 {}
C {sym/nfet.sym} 2420 150 0 0 {name=Nagc0 model=nmos_slvt l=21n nfin=(12*scale)}
T {AGC step 1, about 4 dB} 2450 190 0 0 0.18 0.18 {}
C {lab_pin.sym} 2440 150 0 1 {name=lbNagc0 lab=vss}
C {sym/nfet.sym} 2640 150 0 0 {name=Nagc1 model=nmos_slvt l=21n nfin=(16*scale)}
T {AGC step 2, about 3.5 dB} 2670 190 0 0 0.18 0.18 {}
C {lab_pin.sym} 2660 150 0 1 {name=lbNagc1 lab=vss}
C {sym/nfet.sym} 2860 150 0 0 {name=Nagc2 model=nmos_slvt l=21n nfin=(20*scale)}
T {AGC step 3, about 3.5 dB} 2890 190 0 0 0.18 0.18 {}
C {lab_pin.sym} 2880 150 0 1 {name=lbNagc2 lab=vss}
C {sym/nfet.sym} 3080 150 0 0 {name=Nagc3 model=nmos_slvt l=21n nfin=(28*scale)}
T {AGC step 4, about 3.5 dB} 3110 190 0 0 0.18 0.18 {}
C {lab_pin.sym} 3100 150 0 1 {name=lbNagc3 lab=vss}
N 20 -430 20 -520 {}
N 20 180 20 470 {}
N 440 -120 440 470 {}
N 680 -430 680 -520 {}
N 680 180 680 470 {}
N 1100 -180 1100 -520 {}
N 1340 -430 1340 -520 {}
N 1340 180 1340 470 {}
N 1560 -430 1560 -520 {}
N 1780 -430 1780 -520 {}
N 1780 180 1780 470 {}
N 2000 -430 2000 -520 {}
N 2000 180 2000 470 {}
N 20 -370 20 -350 {}
N 20 120 20 -95 {}
N -20 150 -20 -95 {}
N 220 -180 220 -350 {}
N 260 -350 260 -95 {}
N -40 -350 260 -350 {}
N -20 -95 260 -95 {}
N -20 -400 -20 -340 {}
N -80 -340 -20 -340 {}
N 220 -120 220 -85 {}
N 440 -180 440 -350 {}
N 1300 150 1300 -85 {}
N 1350 -350 1350 -85 {}
N 440 -350 1350 -350 {}
N 220 -85 1350 -85 {}
N 680 -370 680 -340 {}
N 640 -400 640 -340 {}
N 680 120 680 -95 {}
N 880 -180 880 -340 {}
N 920 -340 920 -95 {}
N 580 -340 920 -340 {}
N 680 -95 920 -95 {}
N 640 150 640 -95 {}
N 580 -95 640 -95 {}
N 880 -120 880 -75 {}
N 1100 -120 1100 -75 {}
N 1300 -400 1300 -340 {}
N 1520 -400 1520 -340 {}
N 1570 -340 1570 -75 {}
N 1300 -340 1570 -340 {}
N 880 -75 1570 -75 {}
N 1340 -370 1340 -330 {}
N 1520 150 1520 -95 {}
N 1780 -370 1780 -330 {}
N 1740 -400 1740 -330 {}
N 1780 120 1780 -95 {}
N 1820 -330 1820 -95 {}
N 1280 -330 1820 -330 {}
N 1520 -95 1820 -95 {}
C {lab_pin.sym} 1280 -330 0 0 {name=l_y lab=y wire=tia}
N 1340 120 1340 -65 {}
N 1560 180 1560 215 {}
N 1740 150 1740 -65 {}
N 1790 -65 1790 215 {}
N 1280 -65 1790 -65 {}
N 1560 215 1790 215 {}
N 1560 -370 1560 -350 {}
N 1560 120 1560 -85 {}
N 1960 -400 1960 -350 {}
N 1960 150 1960 -85 {}
N 2200 -120 2200 -85 {}
N 2440 180 2440 215 {}
N 2660 180 2660 215 {}
N 2880 180 2880 215 {}
N 3100 180 3100 215 {}
N 3140 -350 3140 215 {}
N 1500 -350 3140 -350 {}
N 1560 -85 3140 -85 {}
N 2440 215 3140 215 {}
C {lab_pin.sym} 1500 -350 0 0 {name=l_x lab=x wire=tia}
N 2000 -370 2000 -340 {}
N 2000 120 2000 -95 {}
N 2200 -180 2200 -340 {}
N 2440 120 2440 -95 {}
N 2660 120 2660 -95 {}
N 2880 120 2880 -95 {}
N 3100 120 3100 -95 {}
N 3150 -340 3150 -95 {}
N 1940 -340 3150 -340 {}
N 2000 -95 3150 -95 {}
N 2400 150 2400 -75 {}
N 2340 -75 2400 -75 {}
N 2620 150 2620 -75 {}
N 2560 -75 2620 -75 {}
N 2840 150 2840 -75 {}
N 2780 -75 2840 -75 {}
N 3060 150 3060 -75 {}
N 3000 -75 3060 -75 {}
C {ipin.sym} 1280 -65 0 1 {name=p_iin lab=iin wire=tia}
C {opin.sym} 1940 -340 0 1 {name=p_out lab=out}
C {ipin.sym} 2340 -75 0 1 {name=p_agc0 lab=agc0}
C {ipin.sym} 2560 -75 0 1 {name=p_agc1 lab=agc1}
C {ipin.sym} 2780 -75 0 1 {name=p_agc2 lab=agc2}
C {ipin.sym} 3000 -75 0 1 {name=p_agc3 lab=agc3}
C {ipin.sym} 580 -95 0 1 {name=p_ngm lab=ngm}
C {ipin.sym} -80 -340 0 1 {name=p_pgm lab=pgm}
C {iopin.sym} -40 -350 0 1 {name=p_nmir lab=nmir}
C {iopin.sym} 580 -340 0 1 {name=p_pmir lab=pmir}
C {iopin.sym} -140 -520 0 1 {name=pvdd lab=vdd}
C {iopin.sym} -140 470 0 1 {name=pvss lab=vss}
