v {xschem version=3.4.6 file_version=1.2}
G {params="scale=1"}
K {}
V {}
S {}
E {}
N 100 230 100 420 {}
N 500 -420 950 -420 {}
N -250 -500 0 -500 {}
N -250 500 0 500 {}
N -200 -300 -40 -300 {}
N -200 0 0 0 {}
N -40 240 -40 300 {}
N -40 240 0 240 {}
N 0 -500 0 -330 {}
N 0 -500 300 -500 {}
N 0 -330 20 -330 {}
N 0 -300 20 -300 {}
N 0 -270 0 0 {}
N 0 0 0 150 {}
N 0 150 0 240 {}
N 0 150 100 150 {}
N 0 240 0 270 {}
N 0 300 20 300 {}
N 0 330 0 500 {}
N 0 330 20 330 {}
N 0 500 200 500 {}
N 20 -330 20 -300 {}
N 20 300 20 330 {}
N 100 150 100 170 {}
N 100 420 200 420 {}
N 200 300 260 300 {}
N 200 420 700 420 {}
N 200 480 200 500 {}
N 200 500 300 500 {}
N 260 -300 260 -230 {}
N 260 -230 300 -230 {}
N 300 -500 300 -330 {}
N 300 -500 500 -500 {}
N 300 -330 320 -330 {}
N 300 -300 320 -300 {}
N 300 -270 300 -230 {}
N 300 -230 300 -150 {}
N 300 -150 300 0 {}
N 300 -150 400 -150 {}
N 300 0 300 270 {}
N 300 0 450 0 {}
N 300 300 320 300 {}
N 300 330 300 500 {}
N 300 330 320 330 {}
N 300 500 800 500 {}
N 320 -330 320 -300 {}
N 320 300 320 330 {}
N 400 -420 400 -260 {}
N 400 -420 500 -420 {}
N 400 -200 400 -150 {}
N 500 -500 800 -500 {}
N 500 -440 500 -420 {}
N 600 150 800 150 {}
N 700 300 700 420 {}
N 700 300 760 300 {}
N 780 -330 780 -300 {}
N 780 -330 800 -330 {}
N 780 -300 800 -300 {}
N 800 -500 800 -330 {}
N 800 -500 1100 -500 {}
N 800 -270 800 -100 {}
N 800 -100 800 -30 {}
N 800 -100 860 -100 {}
N 800 30 800 150 {}
N 800 150 800 200 {}
N 800 200 800 270 {}
N 800 200 1040 200 {}
N 800 300 820 300 {}
N 800 330 800 500 {}
N 800 330 820 330 {}
N 800 500 1100 500 {}
N 820 300 820 330 {}
N 840 -300 950 -300 {}
N 840 0 1100 0 {}
N 860 -100 1420 -100 {}
N 950 -420 950 -300 {}
N 950 -300 1060 -300 {}
N 1040 200 1040 300 {}
N 1040 300 1060 300 {}
N 1100 -500 1100 -330 {}
N 1100 -500 1250 -500 {}
N 1100 -330 1120 -330 {}
N 1100 -300 1120 -300 {}
N 1100 -270 1100 -200 {}
N 1100 -200 1100 -120 {}
N 1100 -200 1250 -200 {}
N 1100 -120 1100 0 {}
N 1100 0 1100 270 {}
N 1100 300 1120 300 {}
N 1100 330 1100 500 {}
N 1100 330 1120 330 {}
N 1100 500 1500 500 {}
N 1120 -330 1120 -300 {}
N 1120 300 1120 330 {}
N 1210 -300 1210 -230 {}
N 1210 -230 1250 -230 {}
N 1250 -500 1250 -330 {}
N 1250 -500 1500 -500 {}
N 1250 -330 1270 -330 {}
N 1250 -300 1270 -300 {}
N 1250 -270 1250 -230 {}
N 1250 -230 1250 -200 {}
N 1270 -330 1270 -300 {}
N 1420 -450 1420 -300 {}
N 1420 -450 1650 -450 {}
N 1420 -300 1420 -100 {}
N 1420 -300 1460 -300 {}
N 1420 -100 1420 300 {}
N 1420 300 1460 300 {}
N 1500 -500 1500 -330 {}
N 1500 -500 2700 -500 {}
N 1500 -330 1520 -330 {}
N 1500 -300 1520 -300 {}
N 1500 -270 1500 -200 {}
N 1500 -200 1500 100 {}
N 1500 -200 1650 -200 {}
N 1500 100 1500 270 {}
N 1500 100 1650 100 {}
N 1500 300 1520 300 {}
N 1500 330 1500 500 {}
N 1500 330 1520 330 {}
N 1500 500 2700 500 {}
N 1520 -330 1520 -300 {}
N 1520 300 1520 330 {}
N 1650 -450 1650 -380 {}
N 1650 -450 1850 -450 {}
N 1650 -320 1650 -200 {}
N 1650 -200 1850 -200 {}
N 1740 -350 1810 -350 {}
N 1850 -450 1850 -380 {}
N 1850 -450 2110 -450 {}
N 1850 -320 1850 -200 {}
N 1850 -200 2110 -200 {}
N 2000 -350 2070 -350 {}
N 2110 -450 2110 -380 {}
N 2110 -450 2370 -450 {}
N 2110 -320 2110 -200 {}
N 2110 -200 2370 -200 {}
N 2260 -350 2330 -350 {}
N 2370 -450 2370 -380 {}
N 2370 -450 2630 -450 {}
N 2370 -320 2370 -200 {}
N 2370 -200 2630 -200 {}
N 2520 -350 2590 -350 {}
N 2630 -450 2630 -380 {}
N 2630 -320 2630 -200 {}
C {sym/pfet.sym} -20 -300 0 0 {name=Npref model=pmos_lvt l=21n nfin=(32*scale)}
C {sym/nfet.sym} -20 300 0 0 {name=Nnref model=nmos_slvt l=21n nfin=(16*scale)}
C {sym/res.sym} 100 200 0 0 {name=Rfn value=50k}
C {sym/cap.sym} 200 450 0 0 {name=Cfn value=2p}
C {sym/pfet.sym} 280 -300 0 0 {name=Nppref model=pmos_slvt l=21n nfin=(16*scale)}
C {sym/nfet.sym} 280 300 0 0 {name=Nnpref model=nmos_lvt l=21n nfin=(8*scale)}
C {sym/res.sym} 400 -230 2 0 {name=Rfp value=50k}
C {sym/cap.sym} 500 -470 0 0 {name=Cfp value=2p}
C {sym/pfet.sym} 1080 -300 0 0 {name=Nbsrc model=pmos_slvt l=21n nfin=(32*scale)}
C {sym/nfet.sym} 780 300 0 0 {name=Nsink model=nmos_slvt l=21n nfin=(140*scale)}
C {sym/pfet.sym} 820 -300 0 1 {name=Nload model=pmos_slvt l=21n nfin=(164*scale)}
C {sym/nfet.sym} 820 0 0 1 {name=Nin model=nmos_slvt l=21n nfin=(444*scale)}
C {sym/pfet.sym} 1230 -300 0 0 {name=Nbdio model=pmos_slvt l=21n nfin=(224*scale)}
C {sym/nfet.sym} 1080 300 0 0 {name=Nboost model=nmos_slvt l=21n nfin=(740*scale)}
C {sym/pfet.sym} 1480 -300 0 0 {name=Ninvp model=pmos_slvt l=21n nfin=(508*scale)}
C {sym/nfet.sym} 1480 300 0 0 {name=Ninvn model=nmos_slvt l=21n nfin=(168*scale)}
C {sym/res.sym} 1650 -350 2 0 {name=Rf value=(510/scale)}
C {sym/nfet.sym} 1830 -350 2 1 {name=Nagc0 model=nmos_slvt l=21n nfin=(12*scale)}
C {sym/nfet.sym} 2090 -350 2 1 {name=Nagc1 model=nmos_slvt l=21n nfin=(16*scale)}
C {sym/nfet.sym} 2350 -350 2 1 {name=Nagc2 model=nmos_slvt l=21n nfin=(20*scale)}
C {sym/nfet.sym} 2610 -350 2 1 {name=Nagc3 model=nmos_slvt l=21n nfin=(28*scale)}
C {ipin.sym} 600 150 0 0 {name=p_iin lab=iin wire=tia}
C {opin.sym} 1650 100 0 0 {name=p_out lab=out}
C {ipin.sym} 1740 -350 0 0 {name=p_agc0 lab=agc0}
C {ipin.sym} 2000 -350 0 0 {name=p_agc1 lab=agc1}
C {ipin.sym} 2260 -350 0 0 {name=p_agc2 lab=agc2}
C {ipin.sym} 2520 -350 0 0 {name=p_agc3 lab=agc3}
C {ipin.sym} 200 300 0 0 {name=p_ngm lab=ngm}
C {ipin.sym} -200 -300 0 0 {name=p_pgm lab=pgm}
C {iopin.sym} -200 0 0 1 {name=p_nmir lab=nmir}
C {iopin.sym} 450 0 0 0 {name=p_pmir lab=pmir}
C {iopin.sym} -250 -500 0 1 {name=pvdd lab=vdd}
C {iopin.sym} -250 500 0 1 {name=pvss lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 1100 -120 0 1 {name=l2 lab=y wire=tia}
C {lab_pin.sym} 860 -100 0 1 {name=l3 lab=x wire=tia}
C {lab_pin.sym} 1850 -350 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 2110 -350 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 2370 -350 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 2630 -350 0 1 {name=l7 lab=vss}
T {pgm copy, 80 uA} 20 -380 0 0 0.18 0.18 {}
T {slvt diode, 5 uA a fin} 20 350 0 0 0.18 0.18 {}
T {mirror noise filter, 1.6 MHz} 120 215 0 0 0.18 0.18 {}
T {filter} 215 460 0 0 0.18 0.18 {}
T {slvt diode, 5 uA a fin} 320 -380 0 0 0.18 0.18 {}
T {ngm copy, 80 uA} 320 350 0 0 0.18 0.18 {}
T {mirror noise filter} 415 -300 0 0 0.18 0.18 {}
T {filter} 515 -455 0 0 0.18 0.18 {}
T {source, lifts booster gain} 1120 -380 0 0 0.18 0.18 {}
T {input bias, few fins for low gm and noise} 820 350 0 0 0.18 0.18 {}
T {returns the input device current} 560 -250 0 0 0.18 0.18 {}
T {common gate, low density for gm, gm(1+A) sets Rin} 460 -60 0 0 0.18 0.18 {}
T {diode load, gain as a ratio} 1270 -340 0 0 0.18 0.18 {}
T {booster, weak inversion, gain for a low input current} 1120 250 0 0 0.18 0.18 {}
T {shunt stage, gm for loop gain} 1420 -485 0 0 0.18 0.18 {}
T {shunt stage, NMOS half} 1520 350 0 0 0.18 0.18 {}
T {shunt feedback, highest gain, large for low noise} 1640 -485 0 0 0.18 0.18 {}
T {AGC step 1, about 4 dB} 1740 -170 0 0 0.18 0.18 {}
T {AGC step 2, about 3.5 dB} 2000 -170 0 0 0.18 0.18 {}
T {AGC step 3, about 3.5 dB} 2260 -170 0 0 0.18 0.18 {}
T {AGC step 4, about 3.5 dB} 2520 -170 0 0 0.18 0.18 {}
