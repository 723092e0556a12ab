v {xschem version=3.4.6 file_version=1.2}
G {params="scale=1"}
K {}
V {}
S {}
E {}
N -200 -340 1420 -340 {}
N -200 340 1420 340 {}
C {sym/nfet.sym} 40 0 0 0 {name=N1 model=nmos_slvt l=21n nfin=(36*scale)}
T {input pair, 4.9 uA a fin} -140 12 0 0 0.18 0.18 {}
C {sym/nfet.sym} 280 0 0 1 {name=N2 model=nmos_slvt l=21n nfin=(36*scale)}
C {lab_pin.sym} 60 0 0 1 {name=lb1 lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=lb2 lab=vss}
C {sym/nfet.sym} 140 160 0 0 {name=N3 model=nmos_lvt l=21n nfin=(40*scale)}
T {tail, 350 uA at typical} 130 205 0 0 0.18 0.18 {}
N 60 30 60 60 {}
N 60 60 160 60 {}
N 260 30 260 60 {}
N 260 60 160 60 {}
N 160 60 160 130 {}
N 160 160 160 190 {}
N 160 190 160 340 {}
C {sym/res.sym} 60 -230 0 0 {name=R1 value=(950/scale)}
T {first load, 0.2 V drop} 75 -210 0 0 0.18 0.18 {}
C {sym/res.sym} 260 -230 0 0 {name=R2 value=(950/scale)}
T {first load} 275 -210 0 0 0.18 0.18 {}
N 60 -340 60 -260 {}
N 260 -340 260 -260 {}
N 60 -200 60 -120 {}
N 60 -120 60 -30 {}
N 260 -200 260 -80 {}
N 260 -80 260 -30 {}
N -140 0 20 0 {}
N -140 220 320 220 {}
N 320 220 320 0 {}
N 320 0 300 0 {}
C {sym/nfet.sym} 560 0 0 0 {name=N4 model=nmos_slvt l=21n nfin=(48*scale)}
T {second pair, 5.3 uA a fin} 380 12 0 0 0.18 0.18 {}
C {sym/nfet.sym} 760 0 0 0 {name=N5 model=nmos_slvt l=21n nfin=(48*scale)}
C {lab_pin.sym} 580 0 0 1 {name=lb3 lab=vss}
C {lab_pin.sym} 780 0 0 1 {name=lb4 lab=vss}
C {sym/nfet.sym} 660 160 0 0 {name=N6 model=nmos_lvt l=21n nfin=(60*scale)}
T {tail, 510 uA at typical} 650 205 0 0 0.18 0.18 {}
N 580 30 580 60 {}
N 580 60 680 60 {}
N 780 30 780 60 {}
N 780 60 680 60 {}
N 680 60 680 130 {}
N 680 160 680 190 {}
N 680 190 680 340 {}
C {sym/res.sym} 580 -230 0 0 {name=R3 value=(800/scale)}
T {output load, 0.44 V out at slow} 595 -210 0 0 0.18 0.18 {}
C {sym/res.sym} 780 -230 0 0 {name=R4 value=(800/scale)}
T {output load} 795 -210 0 0 0.18 0.18 {}
N 580 -340 580 -260 {}
N 780 -340 780 -260 {}
N 580 -200 580 -160 {}
N 580 -160 580 -30 {}
N 780 -200 780 -30 {}
N 60 -120 500 -120 {}
N 500 -120 500 0 {}
N 500 0 540 0 {}
N 260 -80 700 -80 {}
N 700 -80 700 0 {}
N 700 0 740 0 {}
C {sym/nfet.sym} 1040 0 0 0 {name=N7 model=nmos_slvt l=21n nfin=(8*scale)}
T {active feedback, Q near 0.7} 860 12 0 0 0.18 0.18 {}
C {sym/nfet.sym} 1240 0 0 0 {name=N8 model=nmos_slvt l=21n nfin=(8*scale)}
C {lab_pin.sym} 1060 0 0 1 {name=lb5 lab=vss}
C {lab_pin.sym} 1260 0 0 1 {name=lb6 lab=vss}
C {sym/nfet.sym} 1140 160 0 0 {name=N9 model=nmos_lvt l=21n nfin=(8*scale)}
T {feedback tail, 70 uA} 1130 205 0 0 0.18 0.18 {}
N 1060 30 1060 60 {}
N 1060 60 1160 60 {}
N 1260 30 1260 60 {}
N 1260 60 1160 60 {}
N 1160 60 1160 130 {}
N 1160 160 1160 190 {}
N 1160 190 1160 340 {}
N 700 -80 1060 -80 {}
N 1060 -80 1060 -30 {}
N 500 -120 1260 -120 {}
N 1260 -120 1260 -30 {}
N 580 -160 1000 -160 {}
N 1000 -160 1000 0 {}
N 1000 0 1020 0 {}
N 1000 -160 1420 -160 {}
N 780 -200 1200 -200 {}
N 1200 -200 1200 0 {}
N 1200 0 1220 0 {}
N 1200 -200 1420 -200 {}
N -140 270 120 270 {}
N 120 270 640 270 {}
N 640 270 1120 270 {}
N 120 270 120 160 {}
N 640 270 640 160 {}
N 1120 270 1120 160 {}
C {lab_wire.sym} 380 -120 0 0 {name=l_midn lab=midn}
C {lab_wire.sym} 380 -80 0 0 {name=l_midp lab=midp}
C {ipin.sym} -140 0 0 0 {name=p_inp lab=inp}
C {ipin.sym} -140 220 0 0 {name=p_inn lab=inn}
C {opin.sym} 1420 -160 0 0 {name=p_outp lab=outp}
C {opin.sym} 1420 -200 0 0 {name=p_outn lab=outn}
C {ipin.sym} -140 270 0 0 {name=p_nbias lab=nbias}
C {iopin.sym} -200 -340 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -200 340 0 1 {name=p_vss lab=vss}
