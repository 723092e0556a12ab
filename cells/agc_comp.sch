v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 480 -320 480 -250 {}
N 480 -250 480 -180 {}
N 480 -250 530 -250 {}
N 480 -20 480 50 {}
N 480 50 480 120 {}
N 480 50 530 50 {}
N 1100 110 1100 140 {}
N 1000 -270 1000 -220 {}
N 1200 -270 1200 -220 {}
N 1000 -120 1000 20 {}
N 1200 -160 1200 -80 {}
N 1450 -270 1450 -220 {}
N 1450 -30 1450 170 {}
N -250 -450 0 -450 {}
N -250 320 -40 320 {}
N -250 420 90 420 {}
N -250 450 0 450 {}
N -40 260 -40 320 {}
N -40 320 -40 380 {}
N 0 -450 0 230 {}
N 0 -450 160 -450 {}
N 0 230 20 230 {}
N 0 260 20 260 {}
N 0 290 0 320 {}
N 0 320 0 350 {}
N 0 380 20 380 {}
N 0 410 0 450 {}
N 0 410 20 410 {}
N 0 450 160 450 {}
N 20 230 20 260 {}
N 20 380 20 410 {}
N 90 320 90 420 {}
N 90 320 120 320 {}
N 120 260 120 320 {}
N 120 320 120 380 {}
N 160 -450 160 230 {}
N 160 -450 1000 -450 {}
N 160 230 180 230 {}
N 160 260 180 260 {}
N 160 290 160 320 {}
N 160 320 160 350 {}
N 160 380 180 380 {}
N 160 410 160 450 {}
N 160 410 180 410 {}
N 160 450 1100 450 {}
N 180 230 180 260 {}
N 180 380 180 410 {}
N 300 -320 370 -320 {}
N 300 -180 370 -180 {}
N 300 -20 370 -20 {}
N 300 120 370 120 {}
N 430 -320 480 -320 {}
N 430 -180 480 -180 {}
N 430 -20 480 -20 {}
N 430 120 480 120 {}
N 590 -250 640 -250 {}
N 590 50 640 50 {}
N 640 -250 640 50 {}
N 640 50 760 50 {}
N 760 50 960 50 {}
N 980 -330 980 -300 {}
N 980 -330 1000 -330 {}
N 980 -300 1000 -300 {}
N 1000 -450 1000 -330 {}
N 1000 -450 1200 -450 {}
N 1000 -160 1000 -120 {}
N 1000 -120 1100 -120 {}
N 1000 80 1000 110 {}
N 1000 110 1100 110 {}
N 1040 -300 1100 -300 {}
N 1040 -190 1100 -190 {}
N 1100 -300 1100 -190 {}
N 1100 -300 1160 -300 {}
N 1100 -190 1100 -120 {}
N 1100 -190 1160 -190 {}
N 1100 110 1200 110 {}
N 1100 170 1120 170 {}
N 1100 200 1100 450 {}
N 1100 200 1120 200 {}
N 1100 450 1450 450 {}
N 1120 170 1120 200 {}
N 1200 -450 1200 -330 {}
N 1200 -450 1450 -450 {}
N 1200 -330 1220 -330 {}
N 1200 -300 1220 -300 {}
N 1200 -80 1200 20 {}
N 1200 -80 1380 -80 {}
N 1200 80 1200 110 {}
N 1220 -330 1220 -300 {}
N 1240 50 1320 50 {}
N 1380 -300 1380 -190 {}
N 1380 -300 1410 -300 {}
N 1380 -190 1380 -80 {}
N 1380 -190 1410 -190 {}
N 1450 -450 1450 -330 {}
N 1450 -450 1650 -450 {}
N 1450 -330 1470 -330 {}
N 1450 -300 1470 -300 {}
N 1450 -160 1450 -30 {}
N 1450 -30 1580 -30 {}
N 1450 200 1470 200 {}
N 1450 230 1450 450 {}
N 1450 230 1470 230 {}
N 1450 450 1650 450 {}
N 1470 -330 1470 -300 {}
N 1470 200 1470 230 {}
N 1580 -100 1580 -30 {}
N 1580 -100 1610 -100 {}
N 1580 -30 1580 40 {}
N 1580 40 1610 40 {}
N 1650 -450 1650 -130 {}
N 1650 -450 1850 -450 {}
N 1650 -130 1670 -130 {}
N 1650 -100 1670 -100 {}
N 1650 -70 1650 -30 {}
N 1650 -30 1650 10 {}
N 1650 -30 1780 -30 {}
N 1650 40 1670 40 {}
N 1650 70 1650 450 {}
N 1650 70 1670 70 {}
N 1650 450 1850 450 {}
N 1670 -130 1670 -100 {}
N 1670 40 1670 70 {}
C {sym/pfet.sym} -20 260 0 0 {name=Ni0p model=pmos_slvt l=21n nfin=1}
C {sym/nfet.sym} -20 380 0 0 {name=Ni0n model=nmos_slvt l=21n nfin=1}
C {sym/pfet.sym} 140 260 0 0 {name=Ni1p model=pmos_slvt l=21n nfin=1}
C {sym/nfet.sym} 140 380 0 0 {name=Ni1n model=nmos_slvt l=21n nfin=1}
C {sym/nfet.sym} 400 -300 3 0 {name=Nm00 model=nmos_slvt l=21n nfin=2}
C {sym/nfet.sym} 400 -160 3 0 {name=Nm01 model=nmos_slvt l=21n nfin=2}
C {sym/nfet.sym} 400 0 3 0 {name=Nm02 model=nmos_slvt l=21n nfin=2}
C {sym/nfet.sym} 400 140 3 0 {name=Nm03 model=nmos_slvt l=21n nfin=2}
C {sym/nfet.sym} 560 -230 3 0 {name=Nm10 model=nmos_slvt l=21n nfin=2}
C {sym/nfet.sym} 560 70 3 0 {name=Nm11 model=nmos_slvt l=21n nfin=2}
C {sym/nfet.sym} 980 50 0 0 {name=Nc1 model=nmos_slvt l=21n nfin=64}
C {sym/nfet.sym} 1220 50 0 1 {name=Nc2 model=nmos_slvt l=21n nfin=64}
C {sym/nfet.sym} 1080 170 0 0 {name=Nct model=nmos_lvt l=21n nfin=1}
C {sym/pfet.sym} 1020 -300 0 1 {name=Nl1t model=pmos_slvt l=21n nfin=16}
C {sym/pfet.sym} 1180 -300 0 0 {name=Nl2t model=pmos_slvt l=21n nfin=16}
C {sym/pfet.sym} 1020 -190 0 1 {name=Nl1 model=pmos_slvt l=21n nfin=16}
C {sym/pfet.sym} 1180 -190 0 0 {name=Nl2 model=pmos_slvt l=21n nfin=16}
C {sym/pfet.sym} 1430 -300 0 0 {name=Nl3t model=pmos_slvt l=21n nfin=32}
C {sym/pfet.sym} 1430 -190 0 0 {name=Nl3 model=pmos_slvt l=21n nfin=32}
C {sym/nfet.sym} 1430 200 0 0 {name=Nk2 model=nmos_lvt l=21n nfin=1}
C {sym/pfet.sym} 1630 -100 0 0 {name=Nb2p model=pmos_slvt l=21n nfin=2}
C {sym/nfet.sym} 1630 40 0 0 {name=Nb2n model=nmos_slvt l=21n nfin=2}
C {ipin.sym} 300 -320 0 0 {name=p_th0 lab=th0}
C {ipin.sym} 300 -180 0 0 {name=p_th1 lab=th1}
C {ipin.sym} 300 -20 0 0 {name=p_th2 lab=th2}
C {ipin.sym} 300 120 0 0 {name=p_th3 lab=th3}
C {ipin.sym} 1320 50 2 0 {name=p_rf lab=rf}
C {ipin.sym} -250 320 0 0 {name=p_dsel0 lab=dsel0}
C {ipin.sym} -250 420 0 0 {name=p_dsel1 lab=dsel1}
C {opin.sym} 1780 -30 0 0 {name=p_det lab=det}
C {ipin.sym} -250 120 0 0 {name=p_ngm lab=ngm}
C {iopin.sym} -250 -450 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -250 450 0 1 {name=p_vss lab=vss}
C {lab_pin.sym} 0 320 0 1 {name=l1 lab=s0b}
C {lab_pin.sym} 160 320 0 1 {name=l2 lab=s1b}
C {lab_pin.sym} 400 -320 1 0 {name=l3 lab=vss}
C {lab_pin.sym} 400 -280 3 0 {name=l4 lab=s0b}
C {lab_pin.sym} 400 -180 1 0 {name=l5 lab=vss}
C {lab_pin.sym} 400 -140 3 0 {name=l6 lab=dsel0}
C {lab_pin.sym} 400 -20 1 0 {name=l7 lab=vss}
C {lab_pin.sym} 400 20 3 0 {name=l8 lab=s0b}
C {lab_pin.sym} 400 120 1 0 {name=l9 lab=vss}
C {lab_pin.sym} 400 160 3 0 {name=l10 lab=dsel0}
C {lab_pin.sym} 560 -250 1 0 {name=l11 lab=vss}
C {lab_pin.sym} 560 -210 3 0 {name=l12 lab=s1b}
C {lab_pin.sym} 560 50 1 0 {name=l13 lab=vss}
C {lab_pin.sym} 560 90 3 0 {name=l14 lab=dsel1}
C {lab_wire.sym} 760 50 0 1 {name=l15 lab=sel}
C {lab_pin.sym} 1000 50 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1200 50 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1060 170 0 0 {name=l18 lab=ngm}
C {lab_pin.sym} 1000 -190 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1200 -190 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1450 -190 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1410 200 0 0 {name=l22 lab=ngm}
T {AGC comparator: det is high while the selected tap of the held peak is above the replica level} -250 -580 0 0 0.3 0.3 {}
T {No clock and no hysteresis; the logic reads det through its synchroniser after each wait} -250 -540 0 0 0.2 0.2 {}
T {select inverter, minimum} -120 190 0 0 0.16 0.16 {}
T {minimum} 45 375 0 0 0.16 0.16 {}
T {minimum} 180 200 0 0 0.16 0.16 {}
T {minimum} 205 375 0 0 0.16 0.16 {}
T {tap pass, 2 fins: no DC current} 430 -390 0 0 0.16 0.16 {}
T {2 fins} 430 -235 0 0 0.16 0.16 {}
T {2 fins} 430 -75 0 0 0.16 0.16 {}
T {2 fins} 430 65 0 0 0.16 0.16 {}
T {2 fins} 590 -305 0 0 0.16 0.16 {}
T {2 fins} 590 -5 0 0 0.16 0.16 {}
T {64 fins: offset well under a threshold step} 760 80 0 0 0.16 0.16 {}
T {matches Nc1} 1230 90 0 0 0.16 0.16 {}
T {ngm copy, about 6 uA} 1120 200 0 0 0.16 0.16 {}
T {stacked mirror, 16 fins: low gm, low offset} 840 -380 0 0 0.16 0.16 {}
T {matches Nl1t} 1230 -285 0 0 0.16 0.16 {}
T {diode} 930 -150 0 0 0.16 0.16 {}
T {matches Nl1} 1250 -175 0 0 0.16 0.16 {}
T {twice a load: balanced at the sink current} 1400 -380 0 0 0.16 0.16 {}
T {stack} 1480 -175 0 0 0.16 0.16 {}
T {ngm copy} 1480 230 0 0 0.16 0.16 {}
T {output inverter} 1660 -160 0 0 0.16 0.16 {}
T {2 fins: drives the logic input} 1680 75 0 0 0.16 0.16 {}
