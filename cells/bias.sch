v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sym/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=21n nfin=5}
T {50 uA reference into 5 fins: 10 uA a fin} 40 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sym/nfet.sym} 200 0 0 0 {name=N2 model=nmos_lvt l=21n nfin=5}
T {copy of the reference for the PMOS diode} 240 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sym/pfet.sym} 200 -120 0 0 {name=N3 model=pmos_lvt l=21n nfin=5}
T {5 fins at 50 uA: pbias at 10 uA a fin} 240 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -150 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -120 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 220 -90 0 0 {name=l11 lab=pbias}
C {lab_pin.sym} 220 -120 0 0 {name=l12 lab=vdd}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=nbias}
C {opin.sym} -100 -200 0 0 {name=p2 lab=pbias}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 -120 0 0 {name=p4 lab=vss}
