v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -280 0 0 {name=p4 lab=outp}
C {opin.sym} -400 -240 0 0 {name=p5 lab=outn}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=midp}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=midn}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vss}
T {slvt throughout: 40 ps at the slow corner needs it} -400 -560 0 0 0.3 0.3 {}
T {midp is the drain of the inp device, and trim capacitance on it raises the trip point} -400 -520 0 0 0.3 0.3 {}
C {sym/nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt l=21n nfin=16}
T {tail: integration current, 32 ps decision at slow} 40 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sym/nfet.sym} 240 0 0 0 {name=N2 model=nmos_slvt l=21n nfin=10}
T {input pair: over the 8-fin floor, 6 mV offset sigma} 280 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=midp}
C {lab_pin.sym} 260 30 0 0 {name=l6 lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=vss}
C {sym/nfet.sym} 480 0 0 0 {name=N3 model=nmos_slvt l=21n nfin=10}
T {input pair: over the 8-fin floor, 6 mV offset sigma} 520 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=midn}
C {lab_pin.sym} 500 30 0 0 {name=l10 lab=tail}
C {lab_pin.sym} 460 0 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=vss}
C {sym/nfet.sym} 720 0 0 0 {name=N4 model=nmos_slvt l=21n nfin=6}
T {latch NMOS: regeneration gm} 760 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 -30 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 740 30 0 0 {name=l14 lab=midp}
C {lab_pin.sym} 700 0 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 740 0 0 0 {name=l16 lab=vss}
C {sym/nfet.sym} 960 0 0 0 {name=N5 model=nmos_slvt l=21n nfin=6}
T {latch NMOS: regeneration gm} 1000 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 -30 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 980 30 0 0 {name=l18 lab=midn}
C {lab_pin.sym} 940 0 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=vss}
C {sym/pfet.sym} 1200 0 0 0 {name=N6 model=pmos_slvt l=21n nfin=4}
T {latch PMOS: restores the losing side to vdd} 1240 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l22 lab=outn}
C {lab_pin.sym} 1180 0 0 0 {name=l23 lab=outp}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=vdd}
C {sym/pfet.sym} 1440 0 0 0 {name=N7 model=pmos_slvt l=21n nfin=4}
T {latch PMOS: restores the losing side to vdd} 1480 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1460 30 0 0 {name=l26 lab=outp}
C {lab_pin.sym} 1420 0 0 0 {name=l27 lab=outn}
C {lab_pin.sym} 1460 0 0 0 {name=l28 lab=vdd}
C {sym/pfet.sym} 1680 0 0 0 {name=N8 model=pmos_slvt l=21n nfin=3}
T {output precharge within half a period} 1720 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1700 30 0 0 {name=l30 lab=outn}
C {lab_pin.sym} 1660 0 0 0 {name=l31 lab=clk}
C {lab_pin.sym} 1700 0 0 0 {name=l32 lab=vdd}
C {sym/pfet.sym} 1920 0 0 0 {name=N9 model=pmos_slvt l=21n nfin=3}
T {output precharge within half a period} 1960 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1940 30 0 0 {name=l34 lab=outp}
C {lab_pin.sym} 1900 0 0 0 {name=l35 lab=clk}
C {lab_pin.sym} 1940 0 0 0 {name=l36 lab=vdd}
C {sym/pfet.sym} 2160 0 0 0 {name=N10 model=pmos_slvt l=21n nfin=2}
T {first-stage precharge: no memory of the last decision} 2200 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 2180 -30 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 2180 30 0 0 {name=l38 lab=midp}
C {lab_pin.sym} 2140 0 0 0 {name=l39 lab=clk}
C {lab_pin.sym} 2180 0 0 0 {name=l40 lab=vdd}
C {sym/pfet.sym} 2400 0 0 0 {name=N11 model=pmos_slvt l=21n nfin=2}
T {first-stage precharge: no memory of the last decision} 2440 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -30 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 2420 30 0 0 {name=l42 lab=midn}
C {lab_pin.sym} 2380 0 0 0 {name=l43 lab=clk}
C {lab_pin.sym} 2420 0 0 0 {name=l44 lab=vdd}
