v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -60 -300 100 -300 {}
N 100 -300 280 -300 {}
N 280 -300 480 -300 {}
N -60 200 100 200 {}
N 100 200 280 200 {}
N 280 200 480 200 {}
N 100 -160 120 -160 {}
N 120 -190 120 -160 {}
N 100 -190 120 -190 {}
N 100 60 120 60 {}
N 120 60 120 90 {}
N 100 90 120 90 {}
N 100 -300 100 -190 {}
N 100 90 100 200 {}
N 100 -130 100 -50 {}
N 100 -50 100 30 {}
N 60 -160 60 -50 {}
N 60 -50 60 60 {}
N 0 -50 60 -50 {}
N 100 -50 140 -50 {}
N 280 -160 300 -160 {}
N 300 -190 300 -160 {}
N 280 -190 300 -190 {}
N 280 60 300 60 {}
N 300 60 300 90 {}
N 280 90 300 90 {}
N 280 -300 280 -190 {}
N 280 90 280 200 {}
N 280 -130 280 -50 {}
N 280 -50 280 30 {}
N 240 -160 240 -50 {}
N 240 -50 240 60 {}
N 140 -50 240 -50 {}
N 280 -50 360 -50 {}
C {ipin.sym} 0 -50 0 0 {name=p3 lab=in}
C {opin.sym} 360 -50 0 0 {name=p5 lab=out}
C {iopin.sym} -60 -300 2 0 {name=p1 lab=vdd}
C {iopin.sym} -60 200 2 0 {name=p2 lab=vss}
T {Clock buffer: two inverters, few enough that the local clock lands well inside a UI} -60 -420 0 0 0.3 0.3 {}
C {sym/pfet.sym} 80 -160 0 0 {name=N1P model=pmos_lvt l=21n nfin=8}
C {sym/nfet.sym} 80 60 0 0 {name=N1N model=nmos_lvt l=21n nfin=8}
T {8 fins: a light load on the lane clock} 130 110 0 0 0.17 0.17 {}
C {lab_wire.sym} 140 -50 0 0 {name=l4 lab=x1}
C {sym/pfet.sym} 260 -160 0 0 {name=N2P model=pmos_lvt l=21n nfin=40}
C {sym/nfet.sym} 260 60 0 0 {name=N2N model=nmos_lvt l=21n nfin=40}
T {40 fins: 20 to 80 % in under 10 ps} 310 110 0 0 0.17 0.17 {}
