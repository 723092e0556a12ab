v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -450 240 -450 {}
N -200 400 0 400 {}
N -150 80 0 80 {}
N -20 150 -20 180 {}
N -20 150 0 150 {}
N -20 180 0 180 {}
N 0 80 0 120 {}
N 0 80 90 80 {}
N 0 180 0 400 {}
N 0 400 240 400 {}
N 40 150 90 150 {}
N 90 80 90 150 {}
N 90 150 200 150 {}
N 200 -300 200 -230 {}
N 200 -230 240 -230 {}
N 240 -450 240 -330 {}
N 240 -450 450 -450 {}
N 240 -330 260 -330 {}
N 240 -300 260 -300 {}
N 240 -270 240 -230 {}
N 240 -230 240 -100 {}
N 240 -100 240 120 {}
N 240 -100 400 -100 {}
N 240 150 260 150 {}
N 240 180 240 400 {}
N 240 180 260 180 {}
N 240 400 450 400 {}
N 260 -330 260 -300 {}
N 260 150 260 180 {}
C {sym/nfet.sym} 20 150 0 1 {name=N1 model=nmos_lvt l=21n nfin=5}
C {sym/nfet.sym} 220 150 0 0 {name=N2 model=nmos_lvt l=21n nfin=5}
C {sym/pfet.sym} 220 -300 0 0 {name=N3 model=pmos_lvt l=21n nfin=5}
C {ipin.sym} -150 80 0 0 {name=p_nbias lab=nbias}
C {opin.sym} 400 -100 0 0 {name=p_pbias lab=pbias}
C {iopin.sym} -200 -450 0 1 {name=pvdd lab=vdd}
C {iopin.sym} -200 400 0 1 {name=pvss lab=vss}
T {50 uA reference, 10 uA a fin} -160 220 0 0 0.18 0.18 {}
T {copy for the PMOS diode} 260 200 0 0 0.18 0.18 {}
T {pbias diode, 10 uA a fin} 270 -320 0 0 0.18 0.18 {}
