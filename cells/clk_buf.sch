v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -360 0 0 {name=p1 lab=in}
C {opin.sym} -400 -320 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -280 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vss}
C {sym/pfet.sym} 0 0 0 0 {name=N1P model=pmos_lvt l=21n nfin=2}
T {small input: about 0.5 fF on the phase} 40 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sym/nfet.sym} 0 100 0 0 {name=N1N model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=x1}
C {lab_pin.sym} 20 130 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {sym/pfet.sym} 200 0 0 0 {name=N2P model=pmos_lvt l=21n nfin=6}
T {taper about 3} 240 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=l10 lab=x2}
C {lab_pin.sym} 180 0 0 0 {name=l11 lab=x1}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vdd}
C {sym/nfet.sym} 200 100 0 0 {name=N2N model=nmos_lvt l=21n nfin=6}
C {lab_pin.sym} 220 70 0 0 {name=l13 lab=x2}
C {lab_pin.sym} 220 130 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 180 100 0 0 {name=l15 lab=x1}
C {lab_pin.sym} 220 100 0 0 {name=l16 lab=vss}
C {sym/pfet.sym} 400 0 0 0 {name=N3P model=pmos_lvt l=21n nfin=16}
T {taper about 2.5} 440 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l18 lab=x3}
C {lab_pin.sym} 380 0 0 0 {name=l19 lab=x2}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vdd}
C {sym/nfet.sym} 400 100 0 0 {name=N3N model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 420 70 0 0 {name=l21 lab=x3}
C {lab_pin.sym} 420 130 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 380 100 0 0 {name=l23 lab=x2}
C {lab_pin.sym} 420 100 0 0 {name=l24 lab=vss}
C {sym/pfet.sym} 600 0 0 0 {name=N4P model=pmos_lvt l=21n nfin=40}
T {10 fF within 8 ps 20-80 at slow} 640 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l26 lab=out}
C {lab_pin.sym} 580 0 0 0 {name=l27 lab=x3}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vdd}
C {sym/nfet.sym} 600 100 0 0 {name=N4N model=nmos_lvt l=21n nfin=40}
C {lab_pin.sym} 620 70 0 0 {name=l29 lab=out}
C {lab_pin.sym} 620 130 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 580 100 0 0 {name=l31 lab=x3}
C {lab_pin.sym} 620 100 0 0 {name=l32 lab=vss}
