v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 -380 200 -380 {}
N 200 -380 300 -380 {}
N 300 -380 700 -380 {}
N 700 -380 800 -380 {}
N 800 -380 1000 -380 {}
N -100 200 300 200 {}
N 300 200 700 200 {}
N 700 200 1000 200 {}
N 200 -260 220 -260 {}
N 220 -290 220 -260 {}
N 200 -290 220 -290 {}
N 280 -260 300 -260 {}
N 280 -290 280 -260 {}
N 280 -290 300 -290 {}
N 300 -30 320 -30 {}
N 320 -30 320 0 {}
N 300 0 320 0 {}
N 280 -120 300 -120 {}
N 200 -380 200 -290 {}
N 300 -380 300 -290 {}
N 200 -230 200 -200 {}
N 200 -200 250 -200 {}
N 250 -200 300 -200 {}
N 300 -230 300 -200 {}
N 300 -200 300 -180 {}
N 300 -180 300 -150 {}
N 300 -90 300 -75 {}
N 300 -75 300 -60 {}
N 300 0 300 200 {}
N 160 -260 160 -140 {}
N 160 -140 160 -30 {}
N 160 -30 260 -30 {}
N 340 -260 340 -220 {}
N 340 -220 340 -120 {}
N 780 -260 800 -260 {}
N 780 -290 780 -260 {}
N 780 -290 800 -290 {}
N 700 -260 720 -260 {}
N 720 -290 720 -260 {}
N 700 -290 720 -290 {}
N 680 -30 700 -30 {}
N 680 -30 680 0 {}
N 680 0 700 0 {}
N 700 -120 720 -120 {}
N 800 -380 800 -290 {}
N 700 -380 700 -290 {}
N 800 -230 800 -200 {}
N 700 -200 750 -200 {}
N 750 -200 800 -200 {}
N 700 -230 700 -220 {}
N 700 -220 700 -200 {}
N 700 -200 700 -150 {}
N 700 -90 700 -75 {}
N 700 -75 700 -60 {}
N 700 0 700 200 {}
N 840 -260 840 -140 {}
N 840 -140 840 -30 {}
N 740 -30 840 -30 {}
N 660 -260 660 -180 {}
N 660 -180 660 -120 {}
N 300 -180 660 -180 {}
N 340 -220 700 -220 {}
N 80 -140 160 -140 {}
N 840 -140 920 -140 {}
N 250 -240 250 -200 {}
N 750 -240 750 -200 {}
C {ipin.sym} 80 -140 0 0 {name=p7 lab=set_n}
C {ipin.sym} 920 -140 2 0 {name=p8 lab=reset_n}
C {opin.sym} 250 -240 3 0 {name=p9 lab=q}
C {opin.sym} 750 -240 3 0 {name=p10 lab=qb}
C {iopin.sym} -100 -380 2 0 {name=p1 lab=vdd}
C {iopin.sym} -100 200 2 0 {name=p2 lab=vss}
T {NAND SR latch: set_n low sets q, reset_n low clears it, both high hold} -100 -500 0 0 0.3 0.3 {}
C {sym/pfet.sym} 180 -260 0 0 {name=N1 model=pmos_slvt l=21n nfin=6}
C {sym/pfet.sym} 320 -260 0 1 {name=N2 model=pmos_slvt l=21n nfin=1}
C {sym/nfet.sym} 320 -120 0 1 {name=N3 model=nmos_slvt l=21n nfin=8}
C {sym/nfet.sym} 280 -30 0 0 {name=N4 model=nmos_slvt l=21n nfin=4}
C {lab_pin.sym} 280 -120 0 0 {name=l3 lab=vss}
C {sym/pfet.sym} 820 -260 0 1 {name=N5 model=pmos_slvt l=21n nfin=6}
C {sym/pfet.sym} 680 -260 0 0 {name=N6 model=pmos_slvt l=21n nfin=1}
C {sym/nfet.sym} 680 -120 0 0 {name=N7 model=nmos_slvt l=21n nfin=1}
C {sym/nfet.sym} 720 -30 0 1 {name=N8 model=nmos_slvt l=21n nfin=4}
C {lab_pin.sym} 720 -120 2 0 {name=l4 lab=vss}
C {lab_wire.sym} 300 -75 0 0 {name=l5 lab=stackq}
C {lab_wire.sym} 700 -75 0 0 {name=l6 lab=stackqb}
T {6 fins on each input: outp and outn see the same load} 0 -330 0 0 0.17 0.17 {}
T {keepers, 1 fin: hold the state and yield at once} 330 -320 0 0 0.17 0.17 {}
T {8 fins: q falls fast once qb rises} 340 -110 0 0 0.17 0.17 {}
T {1 fin: qb only holds, and q sees a small gate} 740 -110 0 0 0.17 0.17 {}
T {bottom input, 4 fins: same load in either state} 30 40 0 0 0.17 0.17 {}
