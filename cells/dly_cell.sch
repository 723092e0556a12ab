v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 440 0 0 0 {name=p1 lab=in}
C {opin.sym} 1340 0 0 0 {name=p2 lab=out}
C {ipin.sym} -100 -260 0 0 {name=p3 lab=a}
C {ipin.sym} -100 -230 0 0 {name=p4 lab=b}
C {ipin.sym} -100 -200 0 0 {name=p5 lab=c}
C {opin.sym} 1340 -220 0 0 {name=p6 lab=en}
C {iopin.sym} -60 -300 0 0 {name=p7 lab=vdd}
C {iopin.sym} -60 300 0 0 {name=p8 lab=vss}
T {Segment of 16 steps, enabled when a or (b and c)} -100 -400 0 0 0.3 0.3 {}
T {en also feeds the enables of other segments} -100 -365 0 0 0.3 0.3 {}
C {sym/pfet.sym} 100 -140 0 0 {name=NAP model=pmos_lvt l=21n nfin=4}
T {4 fins: a segment turns off within a cycle} 140 -128 0 0 0.2 0.2 {}
C {sym/pfet.sym} 100 -50 0 0 {name=NBP model=pmos_lvt l=21n nfin=4}
C {sym/pfet.sym} 220 -50 0 0 {name=NCP model=pmos_lvt l=21n nfin=4}
C {sym/nfet.sym} 100 60 0 0 {name=NAN model=nmos_lvt l=21n nfin=16}
T {16 and 32 fins: enb stiff against} -70 130 0 0 0.2 0.2 {}
C {sym/nfet.sym} 220 60 0 0 {name=NBN model=nmos_lvt l=21n nfin=32}
C {sym/nfet.sym} 220 160 0 0 {name=NCN model=nmos_lvt l=21n nfin=32}
T {the capacitors' channel charge} -70 145 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -140 0 0 {name=l1 lab=a}
C {lab_pin.sym} 80 60 0 0 {name=l2 lab=a}
C {lab_pin.sym} 80 -50 0 0 {name=l3 lab=b}
C {lab_pin.sym} 200 60 0 0 {name=l4 lab=b}
C {lab_pin.sym} 200 -50 0 0 {name=l5 lab=c}
C {lab_pin.sym} 200 160 0 0 {name=l6 lab=c}
N 120 -110 120 -100 {lab=pull}
N 120 -100 120 -80 {lab=pull}
N 120 -100 240 -100 {lab=pull}
N 240 -100 240 -80 {lab=pull}
N 120 -20 120 0 {lab=enb}
N 120 0 120 30 {lab=enb}
N 240 -20 240 0 {lab=enb}
N 240 0 240 30 {lab=enb}
N 120 0 240 0 {lab=enb}
N 240 0 320 0 {lab=enb}
N 240 90 240 130 {lab=stack}
N 120 -170 120 -300 {}
N 120 90 120 300 {}
N 240 190 240 300 {}
C {lab_pin.sym} 120 -140 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 120 -50 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 240 -50 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 120 60 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 240 60 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 240 160 0 1 {name=l12 lab=vss}
C {sym/pfet.sym} 340 -60 0 0 {name=NEP model=pmos_lvt l=21n nfin=16}
T {16 fins: en stiff} 380 -48 0 0 0.2 0.2 {}
C {sym/nfet.sym} 340 60 0 0 {name=NEN model=nmos_lvt l=21n nfin=4}
N 320 -60 320 0 {}
N 320 0 320 60 {}
N 360 -30 360 0 {}
N 360 0 360 30 {}
N 360 -90 360 -300 {}
N 360 90 360 300 {}
C {lab_pin.sym} 360 -60 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 360 60 0 1 {name=l14 lab=vss}
N 360 0 380 0 {}
N 380 0 380 -220 {}
N 320 60 320 220 {lab=enb}
N 440 0 520 0 {}
C {sym/pfet.sym} 540 -60 0 0 {name=ND1P model=pmos_lvt l=21n nfin=2}
T {2 fins: about 0.4 ps for each capacitor fin at typical} 510 130 0 0 0.2 0.2 {}
C {sym/nfet.sym} 540 60 0 0 {name=ND1N model=nmos_lvt l=21n nfin=2}
N 520 -60 520 0 {}
N 520 0 520 60 {}
N 560 -30 560 0 {}
N 560 0 560 30 {}
N 560 -90 560 -300 {}
N 560 90 560 300 {}
C {lab_pin.sym} 560 -60 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 560 60 0 1 {name=l16 lab=vss}
C {sym/pfet.sym} 650 -100 0 0 {name=NL1P model=pmos_lvt l=21n nfin=11}
T {11 fins: the segment's 32 fins over three nodes} 700 -140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 650 100 0 0 {name=NL1N model=nmos_lvt l=21n nfin=11}
N 630 0 630 -100 {}
N 630 0 630 100 {}
N 670 -130 690 -130 {}
N 690 -130 690 -70 {}
N 690 -70 670 -70 {}
N 690 -130 690 -220 {}
N 670 70 690 70 {}
N 690 70 690 130 {}
N 690 130 670 130 {}
N 690 130 690 220 {}
C {lab_pin.sym} 670 -100 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 670 100 0 1 {name=l18 lab=vss}
N 560 0 630 0 {lab=n1}
N 630 0 800 0 {lab=n1}
C {sym/pfet.sym} 820 -60 0 0 {name=ND2P model=pmos_lvt l=21n nfin=2}
C {sym/nfet.sym} 820 60 0 0 {name=ND2N model=nmos_lvt l=21n nfin=2}
N 800 -60 800 0 {}
N 800 0 800 60 {}
N 840 -30 840 0 {}
N 840 0 840 30 {}
N 840 -90 840 -300 {}
N 840 90 840 300 {}
C {lab_pin.sym} 840 -60 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 840 60 0 1 {name=l20 lab=vss}
C {sym/pfet.sym} 930 -100 0 0 {name=NL2P model=pmos_lvt l=21n nfin=11}
T {11 fins} 980 -140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 930 100 0 0 {name=NL2N model=nmos_lvt l=21n nfin=11}
N 910 0 910 -100 {}
N 910 0 910 100 {}
N 950 -130 970 -130 {}
N 970 -130 970 -70 {}
N 970 -70 950 -70 {}
N 970 -130 970 -220 {}
N 950 70 970 70 {}
N 970 70 970 130 {}
N 970 130 950 130 {}
N 970 130 970 220 {}
C {lab_pin.sym} 950 -100 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 950 100 0 1 {name=l22 lab=vss}
N 840 0 910 0 {lab=n2}
N 910 0 1080 0 {lab=n2}
C {sym/pfet.sym} 1100 -60 0 0 {name=ND3P model=pmos_lvt l=21n nfin=2}
C {sym/nfet.sym} 1100 60 0 0 {name=ND3N model=nmos_lvt l=21n nfin=2}
N 1080 -60 1080 0 {}
N 1080 0 1080 60 {}
N 1120 -30 1120 0 {}
N 1120 0 1120 30 {}
N 1120 -90 1120 -300 {}
N 1120 90 1120 300 {}
C {lab_pin.sym} 1120 -60 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1120 60 0 1 {name=l24 lab=vss}
C {sym/pfet.sym} 1210 -100 0 0 {name=NL3P model=pmos_lvt l=21n nfin=10}
T {10 fins} 1260 -140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1210 100 0 0 {name=NL3N model=nmos_lvt l=21n nfin=10}
N 1190 0 1190 -100 {}
N 1190 0 1190 100 {}
N 1230 -130 1250 -130 {}
N 1250 -130 1250 -70 {}
N 1250 -70 1230 -70 {}
N 1250 -130 1250 -220 {}
N 1230 70 1250 70 {}
N 1250 70 1250 130 {}
N 1250 130 1230 130 {}
N 1250 130 1250 220 {}
C {lab_pin.sym} 1230 -100 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1230 100 0 1 {name=l26 lab=vss}
N 1120 0 1190 0 {}
N 1190 0 1340 0 {}
N 380 -220 690 -220 {}
N 690 -220 970 -220 {}
N 970 -220 1250 -220 {}
N 1250 -220 1340 -220 {}
N 320 220 690 220 {lab=enb}
N 690 220 970 220 {lab=enb}
N 970 220 1250 220 {lab=enb}
N -60 -300 120 -300 {}
N 120 -300 360 -300 {}
N 360 -300 560 -300 {}
N 560 -300 840 -300 {}
N 840 -300 1120 -300 {}
N -60 300 120 300 {}
N 120 300 240 300 {}
N 240 300 360 300 {}
N 360 300 560 300 {}
N 560 300 840 300 {}
N 840 300 1120 300 {}
