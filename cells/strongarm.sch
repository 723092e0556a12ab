v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 -440 100 -440 {}
N 100 -440 200 -440 {}
N 200 -440 300 -440 {}
N 300 -440 700 -440 {}
N 700 -440 800 -440 {}
N 800 -440 900 -440 {}
N 900 -440 1100 -440 {}
N -100 440 500 440 {}
N 500 440 1100 440 {}
N 200 -340 220 -340 {}
N 220 -370 220 -340 {}
N 200 -370 220 -370 {}
N 200 -440 200 -370 {}
N 280 -340 300 -340 {}
N 280 -370 280 -340 {}
N 280 -370 300 -370 {}
N 300 -440 300 -370 {}
N 700 -340 720 -340 {}
N 720 -370 720 -340 {}
N 700 -370 720 -370 {}
N 700 -440 700 -370 {}
N 780 -340 800 -340 {}
N 780 -370 780 -340 {}
N 780 -370 800 -370 {}
N 800 -440 800 -370 {}
N 280 -220 300 -220 {}
N 700 -220 720 -220 {}
N 300 -310 300 -300 {}
N 300 -300 300 -280 {}
N 300 -280 300 -250 {}
N 700 -310 700 -280 {}
N 700 -280 700 -260 {}
N 700 -260 700 -250 {}
N 200 -310 200 -280 {}
N 200 -280 300 -280 {}
N 800 -310 800 -280 {}
N 700 -280 800 -280 {}
N 340 -340 340 -260 {}
N 340 -260 340 -220 {}
N 660 -340 660 -300 {}
N 660 -300 660 -220 {}
N 340 -260 700 -260 {}
N 300 -300 660 -300 {}
N 200 -280 200 -240 {}
N 800 -280 800 -240 {}
N 300 -60 320 -60 {}
N 680 -60 700 -60 {}
N 300 -190 300 -150 {}
N 300 -150 300 -90 {}
N 700 -190 700 -150 {}
N 700 -150 700 -90 {}
N 160 -60 260 -60 {}
N 740 -60 840 -60 {}
N 100 -180 120 -180 {}
N 120 -210 120 -180 {}
N 100 -210 120 -210 {}
N 100 -440 100 -210 {}
N 880 -180 900 -180 {}
N 880 -210 880 -180 {}
N 880 -210 900 -210 {}
N 900 -440 900 -210 {}
N 100 -150 300 -150 {}
N 700 -150 900 -150 {}
N 100 -150 100 -110 {}
N 900 -150 900 -110 {}
N 300 -30 300 20 {}
N 300 20 400 20 {}
N 400 20 500 20 {}
N 500 20 700 20 {}
N 700 -30 700 20 {}
N 500 20 500 50 {}
N 500 80 520 80 {}
N 520 80 520 110 {}
N 500 110 520 110 {}
N 500 110 500 440 {}
N 360 80 460 80 {}
C {ipin.sym} 160 -60 0 0 {name=p9 lab=inp}
C {ipin.sym} 840 -60 2 0 {name=p10 lab=inn}
C {ipin.sym} 360 80 0 0 {name=p14 lab=clk}
C {opin.sym} 800 -240 0 0 {name=p6 lab=outp}
C {opin.sym} 200 -240 2 0 {name=p5 lab=outn}
C {iopin.sym} 100 -110 2 0 {name=p11 lab=midp}
C {iopin.sym} 900 -110 0 0 {name=p12 lab=midn}
C {iopin.sym} -100 -440 2 0 {name=p1 lab=vdd}
C {iopin.sym} -100 440 2 0 {name=p2 lab=vss}
T {StrongARM: clk low precharges every node, clk high decides} -100 -560 0 0 0.3 0.3 {}
T {midp is the drain of the inp device; trim capacitance on it raises the trip point} -100 -520 0 0 0.22 0.22 {}
C {sym/pfet.sym} 180 -340 0 0 {name=N8 model=pmos_slvt l=21n nfin=2}
T {precharge} 70 -400 0 0 0.17 0.17 {}
C {sym/pfet.sym} 320 -340 0 1 {name=N6 model=pmos_slvt l=21n nfin=2}
T {latch P, 2 fins: holds the winner high, little contention} 240 -420 0 0 0.17 0.17 {}
C {sym/pfet.sym} 680 -340 0 0 {name=N7 model=pmos_slvt l=21n nfin=2}
C {sym/pfet.sym} 820 -340 0 1 {name=N9 model=pmos_slvt l=21n nfin=2}
T {output precharge, 2 fins: within half a period} 840 -400 0 0 0.17 0.17 {}
C {sym/nfet.sym} 320 -220 0 1 {name=N4 model=nmos_slvt l=21n nfin=6}
C {sym/nfet.sym} 680 -220 0 0 {name=N5 model=nmos_slvt l=21n nfin=6}
T {latch N, 6 fins: regeneration gm} 380 -200 0 0 0.17 0.17 {}
C {lab_pin.sym} 280 -220 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 720 -220 2 0 {name=l4 lab=vss}
C {sym/nfet.sym} 280 -60 0 0 {name=N2 model=nmos_slvt l=21n nfin=10}
T {input pair, 10 fins: over the 8-fin offset floor, no larger, it loads the amplifier chain} 720 -15 0 0 0.17 0.17 {}
C {sym/nfet.sym} 720 -60 0 1 {name=N3 model=nmos_slvt l=21n nfin=10}
C {lab_pin.sym} 320 -60 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 680 -60 0 0 {name=l8 lab=vss}
C {sym/pfet.sym} 80 -180 0 0 {name=N10 model=pmos_slvt l=21n nfin=3}
C {sym/pfet.sym} 920 -180 0 1 {name=N11 model=pmos_slvt l=21n nfin=3}
T {first-stage precharge, 3 fins: the trim capacitance must be back at vdd} -30 -100 0 0 0.17 0.17 {}
C {lab_wire.sym} 400 20 0 0 {name=l13 lab=tail}
C {sym/nfet.sym} 480 80 0 0 {name=N1 model=nmos_slvt l=21n nfin=64}
T {tail, 64 fins: integration current, decision within 40 ps at slow} 530 90 0 0 0.17 0.17 {}
C {lab_pin.sym} 160 -340 0 0 {name=l15 lab=clk}
C {lab_pin.sym} 840 -340 2 0 {name=l16 lab=clk}
C {lab_pin.sym} 60 -180 0 0 {name=l17 lab=clk}
C {lab_pin.sym} 940 -180 2 0 {name=l18 lab=clk}
