v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -140 -520 1180 -520 {}
N -140 470 1180 470 {}
C {sym/pfet.sym} 0 -400 0 0 {name=Np1 model=pmos_lvt l=21n nfin=80}
T {mirror, wide for low Vsg and offset} 30 -480 0 0 0.18 0.18 {}
N 20 -400 20 -430 {}
C {sym/nfet.sym} 0 150 0 0 {name=Nn1 model=nmos_lvt l=21n nfin=20}
T {ngm diode, 10 uA a fin, wide for offset} 30 190 0 0 0.18 0.18 {}
N 20 150 20 180 {}
C {sym/pfet.sym} 220 -400 0 0 {name=Np2 model=pmos_lvt l=21n nfin=80}
T {pgm diode, 2.5 uA a fin} 250 -480 0 0 0.18 0.18 {}
N 240 -400 240 -430 {}
C {sym/nfet.sym} 220 150 0 0 {name=Nn2 model=nmos_lvt l=21n nfin=80}
T {four times Nn1} 250 190 0 0 0.18 0.18 {}
C {lab_pin.sym} 240 150 0 1 {name=lbNn2 lab=vss}
C {sym/res.sym} 440 -150 0 0 {name=Rgm value=490}
T {sets gm of Nn1 near 1/R} 455 -160 0 0 0.18 0.18 {}
C {sym/res.sym} 660 -150 0 0 {name=Rst value=200k}
T {start-up pull-up, under 4 uA} 675 -160 0 0 0.18 0.18 {}
C {sym/nfet.sym} 880 150 0 0 {name=Nsts model=nmos_lvt l=21n nfin=4}
T {40 uA once running, st low} 910 190 0 0 0.18 0.18 {}
N 900 150 900 180 {}
C {sym/nfet.sym} 1100 150 0 0 {name=Nst model=nmos_lvt l=21n nfin=1}
T {pulls pgm low while off} 1130 190 0 0 0.18 0.18 {}
N 1120 150 1120 180 {}
N 20 -430 20 -520 {}
N 20 180 20 470 {}
N 240 -430 240 -520 {}
N 440 -120 440 470 {}
N 660 -180 660 -520 {}
N 900 180 900 470 {}
N 1120 180 1120 470 {}
N 20 -370 20 -350 {}
N 20 120 20 -95 {}
N -20 150 -20 -95 {}
N 200 150 200 -95 {}
N 860 150 860 -95 {}
N 910 -350 910 -95 {}
N -40 -350 910 -350 {}
N -20 -95 910 -95 {}
N -20 -400 -20 -340 {}
N 240 -370 240 -340 {}
N 200 -400 200 -340 {}
N 240 120 240 -85 {}
N 1120 120 1120 -85 {}
N 1160 -340 1160 -85 {}
N -80 -340 1160 -340 {}
N 240 -85 1160 -85 {}
N 240 180 240 215 {}
N 440 -180 440 -330 {}
N 480 -330 480 215 {}
N 440 -330 480 -330 {}
N 240 215 480 215 {}
N 660 -120 660 -75 {}
N 900 120 900 -75 {}
N 1080 150 1080 -75 {}
N 660 -75 1080 -75 {}
C {opin.sym} -40 -350 0 1 {name=p_ngm lab=ngm}
C {opin.sym} -80 -340 0 1 {name=p_pgm lab=pgm}
C {iopin.sym} -140 -520 0 1 {name=pvdd lab=vdd}
C {iopin.sym} -140 470 0 1 {name=pvss lab=vss}
