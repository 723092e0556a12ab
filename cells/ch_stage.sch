v {xschem version=3.4.6 file_version=1.2}
G {params="scale=1"}
K {}
V {}
S {}
E {}
C {sym/nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt l=21n nfin=(44*scale)}
T {input pair at 2 uA a fin for gm/Id and headroom} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=midn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail_in}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sym/nfet.sym} 320 0 0 0 {name=N2 model=nmos_slvt l=21n nfin=(44*scale)}
T {input pair} 360 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=midp}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=tail_in}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
C {sym/nfet.sym} 640 0 0 0 {name=N3 model=nmos_lvt l=21n nfin=(16*scale)}
T {tail, 163 uA at typical} 680 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=tail_in}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
C {sym/res.sym} 960 0 0 0 {name=R1 value=(1600/scale)}
T {first load, 0.18 V drop} 1000 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 960 30 0 0 {name=l14 lab=midn}
C {sym/res.sym} 1280 0 0 0 {name=R2 value=(1600/scale)}
T {first load} 1320 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1280 30 0 0 {name=l16 lab=midp}
C {sym/nfet.sym} 0 300 0 0 {name=N4 model=nmos_slvt l=21n nfin=(56*scale)}
T {second pair, drives the next stage} 40 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=outp}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=midn}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=tail_out}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
C {sym/nfet.sym} 320 300 0 0 {name=N5 model=nmos_slvt l=21n nfin=(56*scale)}
T {second pair} 360 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 270 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 300 300 0 0 {name=l22 lab=midp}
C {lab_pin.sym} 340 330 0 0 {name=l23 lab=tail_out}
C {lab_pin.sym} 340 300 0 0 {name=l24 lab=vss}
C {sym/nfet.sym} 640 300 0 0 {name=N6 model=nmos_lvt l=21n nfin=(60*scale)}
T {tail, 606 uA at typical} 680 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 270 0 0 {name=l25 lab=tail_out}
C {lab_pin.sym} 620 300 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 660 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 660 300 0 0 {name=l28 lab=vss}
C {sym/res.sym} 960 300 0 0 {name=R3 value=(680/scale)}
T {output load, common mode near 0.5 V} 1000 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 270 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 960 330 0 0 {name=l30 lab=outp}
C {sym/res.sym} 1280 300 0 0 {name=R4 value=(680/scale)}
T {output load} 1320 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 270 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1280 330 0 0 {name=l32 lab=outn}
C {sym/nfet.sym} 0 600 0 0 {name=N7 model=nmos_slvt l=21n nfin=(6*scale)}
T {active feedback, Q 0.64 to 0.70 over corners} 40 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l33 lab=midp}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=outp}
C {lab_pin.sym} 20 630 0 0 {name=l35 lab=tail_fb}
C {lab_pin.sym} 20 600 0 0 {name=l36 lab=vss}
C {sym/nfet.sym} 320 600 0 0 {name=N8 model=nmos_slvt l=21n nfin=(6*scale)}
T {active feedback} 360 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 570 0 0 {name=l37 lab=midn}
C {lab_pin.sym} 300 600 0 0 {name=l38 lab=outn}
C {lab_pin.sym} 340 630 0 0 {name=l39 lab=tail_fb}
C {lab_pin.sym} 340 600 0 0 {name=l40 lab=vss}
C {sym/nfet.sym} 640 600 0 0 {name=N9 model=nmos_lvt l=21n nfin=(6*scale)}
T {feedback tail, 62 uA at typical} 680 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 570 0 0 {name=l41 lab=tail_fb}
C {lab_pin.sym} 620 600 0 0 {name=l42 lab=nbias}
C {lab_pin.sym} 660 630 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 660 600 0 0 {name=l44 lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -320 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -280 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=nbias}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
