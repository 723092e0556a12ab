v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 -400 100 -400 {}
N -100 400 100 400 {}
N -40 60 100 60 {}
N 80 -280 80 -250 {}
N 80 -280 100 -280 {}
N 80 -250 100 -250 {}
N 80 150 80 180 {}
N 80 150 100 150 {}
N 80 180 100 180 {}
N 100 -400 100 -280 {}
N 100 -400 400 -400 {}
N 100 -220 100 30 {}
N 100 30 100 60 {}
N 100 30 560 30 {}
N 100 60 100 120 {}
N 100 60 170 60 {}
N 100 180 100 400 {}
N 100 400 400 400 {}
N 140 -250 330 -250 {}
N 140 150 170 150 {}
N 170 60 170 150 {}
N 170 150 360 150 {}
N 330 -250 330 -180 {}
N 330 -250 360 -250 {}
N 330 -180 400 -180 {}
N 400 -400 400 -280 {}
N 400 -400 650 -400 {}
N 400 -280 420 -280 {}
N 400 -250 420 -250 {}
N 400 -220 400 -180 {}
N 400 -180 400 -120 {}
N 400 -180 480 -180 {}
N 400 -120 400 120 {}
N 400 -120 850 -120 {}
N 400 180 400 240 {}
N 400 300 400 400 {}
N 400 400 650 400 {}
N 420 -280 420 -250 {}
N 560 30 560 150 {}
N 560 150 610 150 {}
N 650 -400 650 -280 {}
N 650 -400 900 -400 {}
N 650 -220 650 -20 {}
N 650 -20 650 120 {}
N 650 -20 810 -20 {}
N 650 150 670 150 {}
N 650 180 650 400 {}
N 650 180 670 180 {}
N 650 400 850 400 {}
N 670 150 670 180 {}
N 850 -120 850 -50 {}
N 850 -20 870 -20 {}
N 850 10 850 400 {}
N 850 10 870 10 {}
N 850 400 900 400 {}
N 870 -20 870 10 {}
C {sym/pfet.sym} 120 -250 0 1 {name=Np1 model=pmos_lvt l=21n nfin=80}
C {sym/nfet.sym} 120 150 0 1 {name=Nn1 model=nmos_lvt l=21n nfin=20}
C {sym/pfet.sym} 380 -250 0 0 {name=Np2 model=pmos_lvt l=21n nfin=80}
C {sym/nfet.sym} 380 150 0 0 {name=Nn2 model=nmos_lvt l=21n nfin=80}
C {sym/res.sym} 400 270 0 0 {name=Rgm value=490}
C {sym/res.sym} 650 -250 0 0 {name=Rst value=200k}
C {sym/nfet.sym} 630 150 0 0 {name=Nsts model=nmos_lvt l=21n nfin=4}
C {sym/nfet.sym} 830 -20 0 0 {name=Nst model=nmos_lvt l=21n nfin=1}
C {opin.sym} -40 60 0 1 {name=p_ngm lab=ngm}
C {opin.sym} 480 -180 0 0 {name=p_pgm lab=pgm}
C {iopin.sym} -100 -400 0 1 {name=pvdd lab=vdd}
C {iopin.sym} -100 400 0 1 {name=pvss lab=vss}
C {lab_pin.sym} 400 150 0 1 {name=l1 lab=vss}
T {mirror, wide for low Vsg and offset} 140 -340 0 0 0.18 0.18 {}
T {ngm diode, 10 uA a fin, wide for offset} 140 200 0 0 0.18 0.18 {}
T {pgm diode, 2.5 uA a fin} 420 -340 0 0 0.18 0.18 {}
T {four times Nn1} 420 200 0 0 0.18 0.18 {}
T {sets gm of Nn1 near 1/R} 475 262 0 0 0.18 0.18 {}
T {start-up pull-up, under 4 uA} 665 -300 0 0 0.18 0.18 {}
T {40 uA once running, st low} 670 200 0 0 0.18 0.18 {}
T {pulls pgm low while off} 880 30 0 0 0.18 0.18 {}
