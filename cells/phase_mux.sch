v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 500 -310 500 -220 {}
N 500 -220 500 -130 {}
N 500 -220 620 -220 {}
N 500 230 500 410 {}
N 900 -120 900 50 {}
N 900 50 900 220 {}
N 900 50 960 50 {}
N 1000 10 1000 50 {}
N 1000 50 1000 90 {}
N 1000 50 1110 50 {}
N -100 -550 1000 -550 {}
N -100 550 1000 550 {}
N 60 -410 200 -410 {}
N 60 -230 200 -230 {}
N 60 130 200 130 {}
N 60 310 200 310 {}
N 200 -410 200 -390 {}
N 200 -410 360 -410 {}
N 200 -330 200 -310 {}
N 200 -310 360 -310 {}
N 200 -230 200 -210 {}
N 200 -230 360 -230 {}
N 200 -150 200 -130 {}
N 200 -130 360 -130 {}
N 200 130 200 150 {}
N 200 130 360 130 {}
N 200 210 200 230 {}
N 200 230 360 230 {}
N 200 310 200 330 {}
N 200 310 360 310 {}
N 200 390 200 410 {}
N 200 410 360 410 {}
N 360 -410 360 -390 {}
N 360 -330 360 -310 {}
N 360 -310 500 -310 {}
N 360 -230 360 -210 {}
N 360 -150 360 -130 {}
N 360 -130 500 -130 {}
N 360 130 360 150 {}
N 360 210 360 230 {}
N 360 230 500 230 {}
N 360 310 360 330 {}
N 360 390 360 410 {}
N 360 410 500 410 {}
N 500 120 500 230 {}
N 500 120 620 120 {}
N 620 -220 620 -200 {}
N 620 -220 780 -220 {}
N 620 -140 620 -120 {}
N 620 -120 780 -120 {}
N 620 120 620 140 {}
N 620 120 780 120 {}
N 620 200 620 220 {}
N 620 220 780 220 {}
N 780 -220 780 -200 {}
N 780 -140 780 -120 {}
N 780 -120 900 -120 {}
N 780 120 780 140 {}
N 780 200 780 220 {}
N 780 220 900 220 {}
N 960 -20 960 50 {}
N 960 50 960 120 {}
N 1000 -550 1000 -50 {}
N 1000 -550 1150 -550 {}
N 1000 -50 1020 -50 {}
N 1000 -20 1020 -20 {}
N 1000 120 1020 120 {}
N 1000 150 1000 550 {}
N 1000 150 1020 150 {}
N 1000 550 1150 550 {}
N 1020 -50 1020 -20 {}
N 1020 120 1020 150 {}
N 1110 -20 1110 50 {}
N 1110 50 1110 120 {}
N 1150 -550 1150 -50 {}
N 1150 -550 1450 -550 {}
N 1150 -50 1170 -50 {}
N 1150 -20 1170 -20 {}
N 1150 10 1150 50 {}
N 1150 50 1150 90 {}
N 1150 50 1300 50 {}
N 1150 120 1170 120 {}
N 1150 150 1150 550 {}
N 1150 150 1170 150 {}
N 1150 550 1450 550 {}
N 1170 -50 1170 -20 {}
N 1170 120 1170 150 {}
N 1330 370 1410 370 {}
N 1410 300 1410 370 {}
N 1410 370 1410 440 {}
N 1450 -550 1450 270 {}
N 1450 -550 1800 -550 {}
N 1450 270 1470 270 {}
N 1450 300 1470 300 {}
N 1450 330 1450 370 {}
N 1450 370 1450 410 {}
N 1450 440 1470 440 {}
N 1450 470 1450 550 {}
N 1450 470 1470 470 {}
N 1450 550 1800 550 {}
N 1470 270 1470 300 {}
N 1470 440 1470 470 {}
N 1680 370 1760 370 {}
N 1760 300 1760 370 {}
N 1760 370 1760 440 {}
N 1800 -550 1800 270 {}
N 1800 -550 1950 -550 {}
N 1800 270 1820 270 {}
N 1800 300 1820 300 {}
N 1800 330 1800 370 {}
N 1800 370 1800 410 {}
N 1800 440 1820 440 {}
N 1800 470 1800 550 {}
N 1800 470 1820 470 {}
N 1800 550 1950 550 {}
N 1820 270 1820 300 {}
N 1820 440 1820 470 {}
C {ipin.sym} 60 -410 0 0 {name=p1 lab=ck0}
C {ipin.sym} 60 -230 0 0 {name=p2 lab=ck90}
C {ipin.sym} 60 130 0 0 {name=p3 lab=ck180}
C {ipin.sym} 60 310 0 0 {name=p4 lab=ck270}
C {ipin.sym} 1330 370 0 0 {name=p5 lab=mph0}
C {ipin.sym} 1680 370 0 0 {name=p6 lab=mph1}
C {opin.sym} 1300 50 0 0 {name=p7 lab=out}
C {iopin.sym} -100 -550 0 1 {name=p8 lab=vdd}
C {iopin.sym} -100 550 0 1 {name=p9 lab=vss}
C {sym/nfet.sym} 180 -360 0 0 {name=NCK0N model=nmos_lvt l=21n nfin=2}
C {sym/pfet.sym} 380 -360 0 1 {name=NCK0P model=pmos_lvt l=21n nfin=2}
C {sym/nfet.sym} 180 -180 0 0 {name=NCK90N model=nmos_lvt l=21n nfin=2}
C {sym/pfet.sym} 380 -180 0 1 {name=NCK90P model=pmos_lvt l=21n nfin=2}
C {sym/nfet.sym} 180 180 0 0 {name=NCK180N model=nmos_lvt l=21n nfin=2}
C {sym/pfet.sym} 380 180 0 1 {name=NCK180P model=pmos_lvt l=21n nfin=2}
C {sym/nfet.sym} 180 360 0 0 {name=NCK270N model=nmos_lvt l=21n nfin=2}
C {sym/pfet.sym} 380 360 0 1 {name=NCK270P model=pmos_lvt l=21n nfin=2}
C {sym/nfet.sym} 600 -170 0 0 {name=NM0N model=nmos_lvt l=21n nfin=2}
C {sym/pfet.sym} 800 -170 0 1 {name=NM0P model=pmos_lvt l=21n nfin=2}
C {sym/nfet.sym} 600 170 0 0 {name=NM1N model=nmos_lvt l=21n nfin=2}
C {sym/pfet.sym} 800 170 0 1 {name=NM1P model=pmos_lvt l=21n nfin=2}
C {sym/pfet.sym} 980 -20 0 0 {name=NO1P model=pmos_lvt l=21n nfin=2}
C {sym/nfet.sym} 980 120 0 0 {name=NO1N model=nmos_lvt l=21n nfin=2}
C {sym/pfet.sym} 1130 -20 0 0 {name=NO2P model=pmos_lvt l=21n nfin=2}
C {sym/nfet.sym} 1130 120 0 0 {name=NO2N model=nmos_lvt l=21n nfin=2}
C {sym/pfet.sym} 1430 300 0 0 {name=NMPH0P model=pmos_lvt l=21n nfin=1}
C {sym/nfet.sym} 1430 440 0 0 {name=NMPH0N model=nmos_lvt l=21n nfin=1}
C {sym/pfet.sym} 1780 300 0 0 {name=NMPH1P model=pmos_lvt l=21n nfin=1}
C {sym/nfet.sym} 1780 440 0 0 {name=NMPH1N model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 200 -360 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 360 -360 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 160 -360 0 0 {name=l3 lab=mph0b}
C {lab_pin.sym} 400 -360 0 1 {name=l4 lab=mph0}
C {lab_pin.sym} 200 -180 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 360 -180 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 160 -180 0 0 {name=l7 lab=mph0}
C {lab_pin.sym} 400 -180 0 1 {name=l8 lab=mph0b}
C {lab_pin.sym} 200 180 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 360 180 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 160 180 0 0 {name=l11 lab=mph0b}
C {lab_pin.sym} 400 180 0 1 {name=l12 lab=mph0}
C {lab_pin.sym} 200 360 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 360 360 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 160 360 0 0 {name=l15 lab=mph0}
C {lab_pin.sym} 400 360 0 1 {name=l16 lab=mph0b}
C {lab_pin.sym} 620 -170 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 780 -170 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 580 -170 0 0 {name=l19 lab=mph1b}
C {lab_pin.sym} 820 -170 0 1 {name=l20 lab=mph1}
C {lab_pin.sym} 620 170 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 780 170 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 580 170 0 0 {name=l23 lab=mph1}
C {lab_pin.sym} 820 170 0 1 {name=l24 lab=mph1b}
C {lab_pin.sym} 1450 370 0 1 {name=l25 lab=mph0b}
C {lab_pin.sym} 1800 370 0 1 {name=l26 lab=mph1b}
T {4:1 clock select: mph 0, 1, 2, 3 pass ck0, ck90, ck180, ck270} 0 -650 0 0 0.3 0.3 {}
T {2-fin transmission gates} 230 -460 0 0 0.2 0.2 {}
T {2 fins: restore the edge} 960 200 0 0 0.2 0.2 {}
T {select inverters, 1 fin: static levels, no edge to drive} 1460 250 0 0 0.2 0.2 {}
