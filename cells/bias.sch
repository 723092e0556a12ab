v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -140 -520 300 -520 {}
N -140 470 300 470 {}
C {sym/nfet.sym} 0 150 0 0 {name=N1 model=nmos_lvt l=21n nfin=5}
T {50 uA reference, 10 uA a fin} 30 190 0 0 0.18 0.18 {}
N 20 150 20 180 {}
C {sym/nfet.sym} 220 150 0 0 {name=N2 model=nmos_lvt l=21n nfin=5}
T {copy for the PMOS diode} 250 190 0 0 0.18 0.18 {}
N 240 150 240 180 {}
C {sym/pfet.sym} 220 -400 0 0 {name=N3 model=pmos_lvt l=21n nfin=5}
T {pbias diode, 10 uA a fin} 250 -480 0 0 0.18 0.18 {}
N 240 -400 240 -430 {}
N 20 180 20 470 {}
N 240 180 240 470 {}
N 240 -430 240 -520 {}
N 20 120 20 -95 {}
N -20 150 -20 -95 {}
N 200 150 200 -95 {}
N -80 -95 200 -95 {}
N 240 120 240 -95 {}
N 240 -370 240 -350 {}
N 200 -400 200 -350 {}
N 280 -350 280 -95 {}
N 140 -350 280 -350 {}
N 240 -95 280 -95 {}
C {ipin.sym} -80 -95 0 1 {name=p_nbias lab=nbias}
C {opin.sym} 140 -350 0 1 {name=p_pbias lab=pbias}
C {iopin.sym} -140 -520 0 1 {name=pvdd lab=vdd}
C {iopin.sym} -140 470 0 1 {name=pvss lab=vss}
