v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=ck}
C {ipin.sym} 1120 300 0 0 {name=p2 lab=sel}
C {opin.sym} 960 0 0 0 {name=p3 lab=out}
C {iopin.sym} -40 -500 0 0 {name=p4 lab=vdd}
C {iopin.sym} -40 500 0 0 {name=p5 lab=vss}
T {Clock polarity select: out follows ck with sel low, and its inverse with sel high} 0 -600 0 0 0.3 0.3 {}
T {Tied high it is the inverted clock of a falling-edge stage, with the same output drive.} 0 -560 0 0 0.2 0.2 {}
C {sym/pfet.sym} 160 -60 0 0 {name=NIP model=pmos_lvt l=21n nfin=2}
C {sym/nfet.sym} 160 60 0 0 {name=NIN model=nmos_lvt l=21n nfin=2}
T {2 fins: input inverter, one gate load} 110 130 0 0 0.17 0.17 {}
N 140 -60 140 0 {}
N 140 0 140 60 {}
N 180 -30 180 0 {lab=ckb}
N 180 0 180 30 {lab=ckb}
N 180 -90 180 -500 {}
N 180 90 180 500 {}
C {lab_pin.sym} 180 -60 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 60 0 1 {name=l2 lab=vss}
N 0 0 100 0 {}
N 100 0 140 0 {}
N 100 0 100 -300 {}
N 100 -300 420 -300 {}
C {sym/nfet.sym} 400 -250 0 0 {name=NT0N model=nmos_lvt l=21n nfin=2}
C {sym/pfet.sym} 480 -250 0 0 {name=NT0P model=pmos_lvt l=21n nfin=2}
T {2-fin transmission gates, as in the phase select} 330 -150 0 0 0.17 0.17 {}
N 420 -280 420 -300 {}
N 420 -300 500 -300 {}
N 500 -300 500 -280 {}
N 420 -220 420 -200 {}
N 420 -200 500 -200 {}
N 500 -200 500 -220 {}
C {lab_pin.sym} 380 -250 0 0 {name=l3 lab=selb}
C {lab_pin.sym} 460 -250 0 1 {name=l4 lab=sel}
C {lab_pin.sym} 420 -250 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 500 -250 0 1 {name=l6 lab=vdd}
N 180 0 300 0 {lab=ckb}
N 300 0 300 200 {lab=ckb}
N 300 200 420 200 {lab=ckb}
C {sym/nfet.sym} 400 250 0 0 {name=NT1N model=nmos_lvt l=21n nfin=2}
C {sym/pfet.sym} 480 250 0 0 {name=NT1P model=pmos_lvt l=21n nfin=2}
N 420 220 420 200 {}
N 420 200 500 200 {}
N 500 200 500 220 {}
N 420 280 420 300 {}
N 420 300 500 300 {}
N 500 300 500 280 {}
C {lab_pin.sym} 380 250 0 0 {name=l7 lab=sel}
C {lab_pin.sym} 460 250 0 1 {name=l8 lab=selb}
C {lab_pin.sym} 420 250 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 500 250 0 1 {name=l10 lab=vdd}
N 500 -200 560 -200 {lab=x}
N 560 -200 560 0 {lab=x}
N 560 0 560 300 {lab=x}
N 500 300 560 300 {lab=x}
C {sym/pfet.sym} 700 -60 0 0 {name=NO1P model=pmos_lvt l=21n nfin=2}
C {sym/nfet.sym} 700 60 0 0 {name=NO1N model=nmos_lvt l=21n nfin=2}
T {2 fins: restore the edge} 650 130 0 0 0.17 0.17 {}
N 560 0 680 0 {lab=x}
N 680 -60 680 0 {}
N 680 0 680 60 {}
N 720 -30 720 0 {lab=xb}
N 720 0 720 30 {lab=xb}
N 720 -90 720 -500 {}
N 720 90 720 500 {}
C {lab_pin.sym} 720 -60 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 720 60 0 1 {name=l12 lab=vss}
C {sym/pfet.sym} 840 -60 0 0 {name=NO2P model=pmos_lvt l=21n nfin=4}
C {sym/nfet.sym} 840 60 0 0 {name=NO2N model=nmos_lvt l=21n nfin=4}
T {4 fins: four flop clocks and their wire} 790 130 0 0 0.17 0.17 {}
N 720 0 820 0 {lab=xb}
N 820 -60 820 0 {}
N 820 0 820 60 {}
N 860 -30 860 0 {}
N 860 0 860 30 {}
N 860 -90 860 -500 {}
N 860 90 860 500 {}
C {lab_pin.sym} 860 -60 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 860 60 0 1 {name=l14 lab=vss}
N 860 0 960 0 {}
C {sym/pfet.sym} 1180 240 0 0 {name=NSP model=pmos_lvt l=21n nfin=1}
C {sym/nfet.sym} 1180 360 0 0 {name=NSN model=nmos_lvt l=21n nfin=1}
T {1 fin: static select} 1130 430 0 0 0.17 0.17 {}
N 1160 240 1160 300 {}
N 1160 300 1160 360 {}
N 1200 270 1200 300 {lab=selb}
N 1200 300 1200 330 {lab=selb}
N 1200 210 1200 -500 {}
N 1200 390 1200 500 {}
C {lab_pin.sym} 1200 240 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1200 360 0 1 {name=l16 lab=vss}
N 1120 300 1160 300 {}
N 1200 300 1240 300 {lab=selb}
C {lab_pin.sym} 1240 300 0 1 {name=l17 lab=selb}
N -40 -500 180 -500 {}
N 180 -500 720 -500 {}
N 720 -500 860 -500 {}
N 860 -500 1200 -500 {}
N -40 500 180 500 {}
N 180 500 720 500 {}
N 720 500 860 500 {}
N 860 500 1200 500 {}
C {lab_wire.sym} 240 0 0 0 {name=l18 lab=ckb}
C {lab_wire.sym} 560 -100 0 0 {name=l19 lab=x}
C {lab_wire.sym} 760 0 0 0 {name=l20 lab=xb}
