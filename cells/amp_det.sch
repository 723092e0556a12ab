v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 1020 -40 1020 -10 {}
N 200 -40 200 -10 {}
N 1560 360 1560 390 {}
N 1560 450 1560 480 {}
N 1560 540 1560 570 {}
N 1980 -10 1980 300 {}
N 1980 360 1980 390 {}
N 1980 450 1980 480 {}
N 1980 540 1980 570 {}
N -300 -500 100 -500 {}
N -300 -100 -100 -100 {}
N -300 700 -100 700 {}
N -100 -100 -100 -70 {}
N -100 -100 60 -100 {}
N -100 -10 -100 0 {}
N -100 0 -100 20 {}
N -100 0 -40 0 {}
N -100 80 -100 700 {}
N -100 700 200 700 {}
N -40 0 -40 130 {}
N -40 130 0 130 {}
N 0 130 360 130 {}
N 100 -500 100 -430 {}
N 100 -500 300 -500 {}
N 100 -370 100 -330 {}
N 100 -330 100 -130 {}
N 100 -330 140 -330 {}
N 100 -70 100 -40 {}
N 100 -40 200 -40 {}
N 140 -330 420 -330 {}
N 200 -40 300 -40 {}
N 200 20 220 20 {}
N 200 50 200 700 {}
N 200 50 220 50 {}
N 200 700 1020 700 {}
N 220 20 220 50 {}
N 300 -500 300 -430 {}
N 300 -500 900 -500 {}
N 300 -370 300 -150 {}
N 300 -150 300 -130 {}
N 300 -150 340 -150 {}
N 300 -70 300 -40 {}
N 340 -150 420 -150 {}
N 340 -100 360 -100 {}
N 360 -100 360 130 {}
N 420 -330 560 -330 {}
N 420 -270 420 -240 {}
N 420 -240 420 -210 {}
N 420 -240 520 -240 {}
N 420 -150 560 -150 {}
N 520 -240 680 -240 {}
N 620 -330 680 -330 {}
N 620 -150 680 -150 {}
N 680 -330 740 -330 {}
N 680 -270 680 -240 {}
N 680 -240 680 -210 {}
N 680 -150 760 -150 {}
N 740 -330 800 -330 {}
N 760 -150 760 130 {}
N 760 130 800 130 {}
N 800 -330 800 -100 {}
N 800 -100 860 -100 {}
N 800 130 1200 130 {}
N 900 -500 900 -430 {}
N 900 -500 1140 -500 {}
N 900 -370 900 -330 {}
N 900 -330 900 -250 {}
N 900 -330 950 -330 {}
N 900 -250 900 -130 {}
N 900 -250 1220 -250 {}
N 900 -70 900 -40 {}
N 900 -40 1020 -40 {}
N 1010 -330 1030 -330 {}
N 1020 -40 1140 -40 {}
N 1020 20 1040 20 {}
N 1020 50 1020 700 {}
N 1020 50 1040 50 {}
N 1020 700 1320 700 {}
N 1030 -330 1050 -330 {}
N 1040 20 1040 50 {}
N 1110 -330 1140 -330 {}
N 1140 -500 1140 -430 {}
N 1140 -500 1400 -500 {}
N 1140 -370 1140 -330 {}
N 1140 -330 1140 -200 {}
N 1140 -200 1140 -130 {}
N 1140 -200 1220 -200 {}
N 1140 -70 1140 -40 {}
N 1180 -100 1200 -100 {}
N 1200 -100 1200 130 {}
N 1220 -250 1360 -250 {}
N 1220 -200 1520 -200 {}
N 1320 -100 1320 -70 {}
N 1320 -100 1400 -100 {}
N 1320 -10 1320 700 {}
N 1320 700 1560 700 {}
N 1400 -500 1400 -280 {}
N 1400 -500 1560 -500 {}
N 1400 -220 1400 -100 {}
N 1400 -100 1460 -100 {}
N 1460 -100 1560 -100 {}
N 1500 330 1500 420 {}
N 1500 330 1520 330 {}
N 1500 420 1500 510 {}
N 1500 420 1520 420 {}
N 1500 510 1500 600 {}
N 1500 510 1520 510 {}
N 1500 600 1520 600 {}
N 1560 -500 1560 -230 {}
N 1560 -500 1900 -500 {}
N 1560 -170 1560 -100 {}
N 1560 -100 1560 -60 {}
N 1560 0 1560 15 {}
N 1560 15 1560 30 {}
N 1560 15 1720 15 {}
N 1560 90 1560 105 {}
N 1560 105 1560 120 {}
N 1560 105 1720 105 {}
N 1560 180 1560 195 {}
N 1560 195 1560 210 {}
N 1560 195 1720 195 {}
N 1560 270 1560 285 {}
N 1560 285 1560 300 {}
N 1560 285 1720 285 {}
N 1560 600 1580 600 {}
N 1560 630 1560 700 {}
N 1560 630 1580 630 {}
N 1560 700 1980 700 {}
N 1580 600 1580 630 {}
N 1900 -500 1900 -280 {}
N 1900 -500 2060 -500 {}
N 1900 -220 1900 -100 {}
N 1900 -100 1980 -100 {}
N 1920 330 1920 420 {}
N 1920 330 1940 330 {}
N 1920 420 1920 510 {}
N 1920 420 1940 420 {}
N 1920 510 1920 600 {}
N 1920 510 1940 510 {}
N 1920 600 1940 600 {}
N 1980 -100 1980 -70 {}
N 1980 -100 2060 -100 {}
N 1980 600 2000 600 {}
N 1980 630 1980 700 {}
N 1980 630 2000 630 {}
N 1980 700 2160 700 {}
N 2000 600 2000 630 {}
N 2060 -500 2060 -280 {}
N 2060 -500 2300 -500 {}
N 2060 -220 2060 -100 {}
N 2060 -100 2160 -100 {}
N 2160 -100 2160 -70 {}
N 2160 -100 2280 -100 {}
N 2160 -10 2160 700 {}
N 2160 700 2300 700 {}
C {sym/res.sym} 100 -400 0 0 {name=Rla value=6.2k}
C {sym/res.sym} 300 -400 0 0 {name=Rlb value=6.2k}
C {sym/nfet.sym} 80 -100 0 0 {name=Npa model=nmos_slvt l=21n nfin=16}
C {sym/nfet.sym} 320 -100 0 1 {name=Npb model=nmos_slvt l=21n nfin=16}
C {sym/nfet.sym} 180 20 0 0 {name=Ntail model=nmos_lvt l=21n nfin=8}
C {sym/res.sym} 980 -330 3 0 {name=Rca value=200k}
C {sym/res.sym} 1080 -330 3 0 {name=Rcb value=200k}
C {sym/nfet.sym} 1380 -250 0 0 {name=Nfa model=nmos_slvt l=21n nfin=16}
C {sym/nfet.sym} 1540 -200 0 0 {name=Nfb model=nmos_slvt l=21n nfin=16}
C {sym/cap.sym} 1320 -40 0 0 {name=Chold value=2.2p}
C {sym/res.sym} 1560 -30 0 0 {name=R0 value=1.8k}
C {sym/res.sym} 1560 60 0 0 {name=R1 value=2.5k}
C {sym/res.sym} 1560 150 0 0 {name=R2 value=3.9k}
C {sym/res.sym} 1560 240 0 0 {name=R3 value=4.9k}
C {sym/nfet.sym} 1540 330 0 0 {name=Nsa model=nmos_lvt l=21n nfin=2}
C {sym/nfet.sym} 1540 420 0 0 {name=Nsb model=nmos_lvt l=21n nfin=2}
C {sym/nfet.sym} 1540 510 0 0 {name=Nsc model=nmos_lvt l=21n nfin=2}
C {sym/nfet.sym} 1540 600 0 0 {name=Nsd model=nmos_lvt l=21n nfin=2}
C {sym/nfet.sym} 1880 -250 0 0 {name=Nra model=nmos_slvt l=21n nfin=16}
C {sym/nfet.sym} 2080 -250 0 1 {name=Nrb model=nmos_slvt l=21n nfin=16}
C {sym/cap.sym} 2160 -40 0 0 {name=Cref value=0.5p}
C {sym/res.sym} 1980 -40 0 0 {name=Rrep value=13.1k}
C {sym/nfet.sym} 1960 330 0 0 {name=Nta model=nmos_lvt l=21n nfin=2}
C {sym/nfet.sym} 1960 420 0 0 {name=Ntb model=nmos_lvt l=21n nfin=2}
C {sym/nfet.sym} 1960 510 0 0 {name=Ntc model=nmos_lvt l=21n nfin=2}
C {sym/nfet.sym} 1960 600 0 0 {name=Ntd model=nmos_lvt l=21n nfin=2}
C {ipin.sym} -300 -100 0 0 {name=p_sig lab=sig}
C {ipin.sym} -300 250 0 0 {name=p_dum lab=dum}
C {opin.sym} 1720 15 0 0 {name=p_th0 lab=th0}
C {opin.sym} 1720 105 0 0 {name=p_th1 lab=th1}
C {opin.sym} 1720 195 0 0 {name=p_th2 lab=th2}
C {opin.sym} 1720 285 0 0 {name=p_th3 lab=th3}
C {opin.sym} 2280 -100 0 0 {name=p_rf lab=rf}
C {ipin.sym} -300 330 0 0 {name=p_ngm lab=ngm}
C {ipin.sym} -300 410 0 0 {name=p_nbias lab=nbias}
C {iopin.sym} -300 -500 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -300 700 0 1 {name=p_vss lab=vss}
C {sym/res.sym} 900 -400 0 0 {name=Rqa value=6.2k}
C {sym/res.sym} 1140 -400 0 0 {name=Rqb value=6.2k}
C {sym/nfet.sym} 880 -100 0 0 {name=Nqa model=nmos_slvt l=21n nfin=16}
C {sym/nfet.sym} 1160 -100 0 1 {name=Nqb model=nmos_slvt l=21n nfin=16}
C {sym/nfet.sym} 1000 20 0 0 {name=Nt2 model=nmos_lvt l=21n nfin=8}
C {sym/res.sym} -100 -40 0 0 {name=Rm value=200k}
C {sym/cap.sym} -100 50 0 0 {name=Cm value=0.2p}
C {sym/cap.sym} 590 -330 3 0 {name=Cca value=0.2p}
C {sym/res.sym} 680 -300 0 0 {name=Rba value=200k}
C {sym/cap.sym} 590 -150 3 0 {name=Ccb value=0.2p}
C {sym/res.sym} 680 -180 2 0 {name=Rbb value=200k}
C {sym/res.sym} 420 -300 0 0 {name=Rda value=200k}
C {sym/res.sym} 420 -180 0 0 {name=Rdb value=200k}
C {lab_pin.sym} 100 -100 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 300 -100 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 160 20 0 0 {name=l3 lab=ngm}
C {lab_wire.sym} 140 -330 0 1 {name=l4 lab=an}
C {lab_wire.sym} 340 -150 0 1 {name=l5 lab=ap}
C {lab_wire.sym} 0 130 0 1 {name=l6 lab=mean}
C {lab_wire.sym} 520 -240 0 1 {name=l7 lab=cma}
C {lab_pin.sym} 900 -100 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 1140 -100 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 980 20 0 0 {name=l10 lab=ngm}
C {lab_wire.sym} 740 -330 0 1 {name=l11 lab=gn}
C {lab_wire.sym} 800 130 0 1 {name=l12 lab=gp}
C {lab_pin.sym} 1030 -330 1 0 {name=l13 lab=cm}
C {lab_pin.sym} 1400 -250 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1560 -200 0 1 {name=l15 lab=vss}
C {lab_wire.sym} 1220 -250 0 1 {name=l16 lab=bn}
C {lab_wire.sym} 1220 -200 0 1 {name=l17 lab=bp}
C {lab_wire.sym} 1460 -100 0 1 {name=l18 lab=pk}
C {lab_pin.sym} 1560 330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1560 420 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1560 510 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1500 330 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 1900 -250 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1860 -250 0 0 {name=l24 lab=cm}
C {lab_pin.sym} 2060 -250 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 2100 -250 0 1 {name=l26 lab=cm}
C {lab_pin.sym} 1980 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1980 420 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1980 510 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1920 330 0 0 {name=l30 lab=nbias}
T {Full-wave amplitude detector on the signal TIA output against its own mean} -300 -640 0 0 0.3 0.3 {}
T {th0..th3 sit below the held peak by the string drops; the comparator picks one against the replica level rf} -300 -590 0 0 0.2 0.2 {}
T {load: 0.18 V of IR, gain 3.6 a stage} 115 -460 0 0 0.16 0.16 {}
T {matches Rla} 315 -380 0 0 0.16 0.16 {}
T {16 fins: low offset, a light load on sig} -270 -135 0 0 0.16 0.16 {}
T {matches Npa} 330 -60 0 0 0.16 0.16 {}
T {ngm copy, about 50 uA: 12 GHz at the loads} 220 60 0 0 0.16 0.16 {}
T {mean of sig, 40 ns: the reference} -80 -10 0 0 0.16 0.16 {}
T {holds through a PRBS31 run} -80 95 0 0 0.16 0.16 {}
T {unused: the reference is the mean of sig} -280 270 0 0 0.16 0.16 {}
T {AC coupling, 40 ns: the first stage's offset stays out of the second} 440 -420 0 0 0.16 0.16 {}
T {first stage's common mode} 440 -228 0 0 0.16 0.16 {}
T {second stage, a copy of the first: the gain of 13 shrinks the followers' dead zone at the input} 640 -545 0 0 0.16 0.16 {}
T {matches Rqa} 915 -460 0 0 0.16 0.16 {}
T {matches Rqa} 1155 -380 0 0 0.16 0.16 {}
T {as Npa} 880 -60 0 0 0.16 0.16 {}
T {matches Nqa} 1170 -60 0 0 0.16 0.16 {}
T {as Ntail} 1040 60 0 0 0.16 0.16 {}
T {common mode, 3 % gain loss} 940 -390 0 0 0.16 0.16 {}
T {matches Rca} 1070 -290 0 0 0.16 0.16 {}
T {one follower a side: full-wave, no droop in a run} 1300 -460 0 0 0.16 0.16 {}
T {16 fins for offset} 1580 -260 0 0 0.16 0.16 {}
T {hold: about 12 ns at typical} 1335 5 0 0 0.16 0.16 {}
T {dsel 0 drop, 10 mV} 1620 -35 0 0 0.16 0.16 {}
T {dsel 1 drop, 25 mV} 1620 55 0 0 0.16 0.16 {}
T {dsel 2 drop, 47 mV} 1620 145 0 0 0.16 0.16 {}
T {dsel 3 drop, 75 mV} 1620 235 0 0 0.16 0.16 {}
T {nbias copy, about 6 uA} 1610 350 0 0 0.16 0.16 {}
T {stacked: 8 fins of area} 1610 440 0 0 0.16 0.16 {}
T {for matching} 1610 530 0 0 0.16 0.16 {}
T {at a small current} 1610 620 0 0 0.16 0.16 {}
T {replica at the common mode} 1860 -400 0 0 0.16 0.16 {}
T {both conduct, as the pair at rest} 2100 -195 0 0 0.16 0.16 {}
T {filter for the comparator input} 2180 -30 0 0 0.16 0.16 {}
T {whole string, so both sinks see one drain level} 2000 20 0 0 0.16 0.16 {}
T {matches the sink} 2030 350 0 0 0.16 0.16 {}
T {stack} 2030 440 0 0 0.16 0.16 {}
T {stack} 2030 530 0 0 0.16 0.16 {}
T {stack} 2030 620 0 0 0.16 0.16 {}
