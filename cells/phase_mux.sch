v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -410 0 0 {name=p1 lab=ck0}
C {ipin.sym} 0 -230 0 0 {name=p2 lab=ck90}
C {ipin.sym} 0 130 0 0 {name=p3 lab=ck180}
C {ipin.sym} 0 310 0 0 {name=p4 lab=ck270}
C {ipin.sym} 1120 300 0 0 {name=p5 lab=mph0}
C {ipin.sym} 1320 300 0 0 {name=p6 lab=mph1}
C {opin.sym} 1060 0 0 0 {name=p7 lab=out}
C {iopin.sym} -40 -500 0 0 {name=p8 lab=vdd}
C {iopin.sym} -40 500 0 0 {name=p9 lab=vss}
T {4:1 clock select: mph 0, 1, 2, 3 pass ck0, ck90, ck180, ck270} 0 -600 0 0 0.3 0.3 {}
C {sym/nfet.sym} 200 -360 0 0 {name=NCK0N model=nmos_lvt l=21n nfin=2}
T {2-fin transmission gates} 330 -380 0 0 0.2 0.2 {}
C {sym/pfet.sym} 280 -360 0 0 {name=NCK0P model=pmos_lvt l=21n nfin=2}
N 220 -390 220 -410 {}
N 220 -410 300 -410 {}
N 300 -410 300 -390 {}
N 220 -330 220 -310 {}
N 220 -310 300 -310 {}
N 300 -310 300 -330 {}
C {lab_pin.sym} 180 -360 0 0 {name=l1 lab=mph0b}
C {lab_pin.sym} 260 -360 0 1 {name=l2 lab=mph0}
C {lab_pin.sym} 220 -360 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 300 -360 0 1 {name=l4 lab=vdd}
N 0 -410 220 -410 {}
C {sym/nfet.sym} 200 -180 0 0 {name=NCK90N model=nmos_lvt l=21n nfin=2}
C {sym/pfet.sym} 280 -180 0 0 {name=NCK90P model=pmos_lvt l=21n nfin=2}
N 220 -210 220 -230 {}
N 220 -230 300 -230 {}
N 300 -230 300 -210 {}
N 220 -150 220 -130 {}
N 220 -130 300 -130 {}
N 300 -130 300 -150 {}
C {lab_pin.sym} 180 -180 0 0 {name=l5 lab=mph0}
C {lab_pin.sym} 260 -180 0 1 {name=l6 lab=mph0b}
C {lab_pin.sym} 220 -180 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 300 -180 0 1 {name=l8 lab=vdd}
N 0 -230 220 -230 {}
C {sym/nfet.sym} 200 180 0 0 {name=NCK180N model=nmos_lvt l=21n nfin=2}
C {sym/pfet.sym} 280 180 0 0 {name=NCK180P model=pmos_lvt l=21n nfin=2}
N 220 150 220 130 {}
N 220 130 300 130 {}
N 300 130 300 150 {}
N 220 210 220 230 {}
N 220 230 300 230 {}
N 300 230 300 210 {}
C {lab_pin.sym} 180 180 0 0 {name=l9 lab=mph0b}
C {lab_pin.sym} 260 180 0 1 {name=l10 lab=mph0}
C {lab_pin.sym} 220 180 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 300 180 0 1 {name=l12 lab=vdd}
N 0 130 220 130 {}
C {sym/nfet.sym} 200 360 0 0 {name=NCK270N model=nmos_lvt l=21n nfin=2}
C {sym/pfet.sym} 280 360 0 0 {name=NCK270P model=pmos_lvt l=21n nfin=2}
N 220 330 220 310 {}
N 220 310 300 310 {}
N 300 310 300 330 {}
N 220 390 220 410 {}
N 220 410 300 410 {}
N 300 410 300 390 {}
C {lab_pin.sym} 180 360 0 0 {name=l13 lab=mph0}
C {lab_pin.sym} 260 360 0 1 {name=l14 lab=mph0b}
C {lab_pin.sym} 220 360 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 300 360 0 1 {name=l16 lab=vdd}
N 0 310 220 310 {}
N 300 -310 360 -310 {lab=m0}
N 360 -310 360 -220 {lab=m0}
N 360 -220 360 -130 {lab=m0}
N 300 -130 360 -130 {lab=m0}
N 300 230 360 230 {lab=m1}
N 360 230 360 320 {lab=m1}
N 360 320 360 410 {lab=m1}
N 300 410 360 410 {lab=m1}
C {sym/nfet.sym} 500 -60 0 0 {name=NM0N model=nmos_lvt l=21n nfin=2}
C {sym/pfet.sym} 580 -60 0 0 {name=NM0P model=pmos_lvt l=21n nfin=2}
N 520 -90 520 -110 {}
N 520 -110 600 -110 {}
N 600 -110 600 -90 {}
N 520 -30 520 -10 {}
N 520 -10 600 -10 {}
N 600 -10 600 -30 {}
C {lab_pin.sym} 480 -60 0 0 {name=l17 lab=mph1b}
C {lab_pin.sym} 560 -60 0 1 {name=l18 lab=mph1}
C {lab_pin.sym} 520 -60 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 600 -60 0 1 {name=l20 lab=vdd}
C {sym/nfet.sym} 500 160 0 0 {name=NM1N model=nmos_lvt l=21n nfin=2}
C {sym/pfet.sym} 580 160 0 0 {name=NM1P model=pmos_lvt l=21n nfin=2}
N 520 130 520 110 {}
N 520 110 600 110 {}
N 600 110 600 130 {}
N 520 190 520 210 {}
N 520 210 600 210 {}
N 600 210 600 190 {}
C {lab_pin.sym} 480 160 0 0 {name=l21 lab=mph1}
C {lab_pin.sym} 560 160 0 1 {name=l22 lab=mph1b}
C {lab_pin.sym} 520 160 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 600 160 0 1 {name=l24 lab=vdd}
N 360 -220 440 -220 {lab=m0}
N 440 -220 440 -110 {lab=m0}
N 440 -110 520 -110 {lab=m0}
N 360 320 440 320 {lab=m1}
N 440 320 440 110 {lab=m1}
N 440 110 520 110 {lab=m1}
N 600 -10 660 -10 {lab=sel}
N 660 -10 660 0 {lab=sel}
N 660 0 660 210 {lab=sel}
N 600 210 660 210 {lab=sel}
C {sym/pfet.sym} 760 -60 0 0 {name=NO1P model=pmos_lvt l=21n nfin=2}
T {2 fins: restore the edge} 730 130 0 0 0.2 0.2 {}
C {sym/nfet.sym} 760 60 0 0 {name=NO1N model=nmos_lvt l=21n nfin=2}
N 740 -60 740 0 {}
N 740 0 740 60 {}
N 780 -30 780 0 {lab=selb}
N 780 0 780 30 {lab=selb}
N 780 -90 780 -500 {}
N 780 90 780 500 {}
C {lab_pin.sym} 780 -60 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 780 60 0 1 {name=l26 lab=vss}
N 660 0 740 0 {lab=sel}
C {sym/pfet.sym} 900 -60 0 0 {name=NO2P model=pmos_lvt l=21n nfin=2}
C {sym/nfet.sym} 900 60 0 0 {name=NO2N model=nmos_lvt l=21n nfin=2}
N 880 -60 880 0 {}
N 880 0 880 60 {}
N 920 -30 920 0 {}
N 920 0 920 30 {}
N 920 -90 920 -500 {}
N 920 90 920 500 {}
C {lab_pin.sym} 920 -60 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 920 60 0 1 {name=l28 lab=vss}
N 780 0 880 0 {lab=selb}
N 920 0 1060 0 {}
C {sym/pfet.sym} 1180 240 0 0 {name=NMPH0P model=pmos_lvt l=21n nfin=1}
C {sym/nfet.sym} 1180 360 0 0 {name=NMPH0N model=nmos_lvt l=21n nfin=1}
N 1160 240 1160 300 {}
N 1160 300 1160 360 {}
N 1200 270 1200 300 {lab=mph0b}
N 1200 300 1200 330 {lab=mph0b}
N 1200 210 1200 -500 {}
N 1200 390 1200 500 {}
C {lab_pin.sym} 1200 240 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1200 360 0 1 {name=l30 lab=vss}
N 1120 300 1160 300 {}
N 1200 300 1240 300 {lab=mph0b}
C {lab_pin.sym} 1240 300 0 1 {name=l31 lab=mph0b}
C {sym/pfet.sym} 1380 240 0 0 {name=NMPH1P model=pmos_lvt l=21n nfin=1}
C {sym/nfet.sym} 1380 360 0 0 {name=NMPH1N model=nmos_lvt l=21n nfin=1}
N 1360 240 1360 300 {}
N 1360 300 1360 360 {}
N 1400 270 1400 300 {lab=mph1b}
N 1400 300 1400 330 {lab=mph1b}
N 1400 210 1400 -500 {}
N 1400 390 1400 500 {}
C {lab_pin.sym} 1400 240 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1400 360 0 1 {name=l33 lab=vss}
N 1320 300 1360 300 {}
N 1400 300 1440 300 {lab=mph1b}
C {lab_pin.sym} 1440 300 0 1 {name=l34 lab=mph1b}
N -40 -500 780 -500 {}
N 780 -500 920 -500 {}
N 920 -500 1200 -500 {}
N 1200 -500 1400 -500 {}
N -40 500 780 500 {}
N 780 500 920 500 {}
N 920 500 1200 500 {}
N 1200 500 1400 500 {}
