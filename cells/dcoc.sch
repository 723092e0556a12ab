v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -250 -500 1650 -500 {}
N -250 520 1650 520 {}
C {sym/res.sym} -100 80 0 0 {name=Rinn value=200k}
T {with Cinn, 8 MHz: keeps data out of the loop} -70 115 0 0 0.18 0.18 {}
C {sym/cap.sym} -100 300 0 0 {name=Cinn value=100f}
T {filter only} -70 335 0 0 0.18 0.18 {}
N -250 50 -100 50 {}
N -100 110 -100 200 {lab=sn}
N -100 200 -100 270 {lab=sn}
N -100 330 -100 520 {}
C {sym/res.sym} 100 400 0 0 {name=Rinp value=200k}
T {with Cinp, 8 MHz} 130 435 0 0 0.18 0.18 {}
C {sym/cap.sym} 200 490 0 0 {name=Cinp value=100f}
T {filter only} 230 525 0 0 0.18 0.18 {}
N -250 370 100 370 {}
N 100 430 100 460 {lab=sp}
N 100 460 200 460 {lab=sp}
N 200 460 560 460 {lab=sp}
N 560 460 560 200 {lab=sp}
C {sym/pfet.sym} 300 -400 0 0 {name=Ndio2 model=pmos_lvt l=21n nfin=32}
T {lvt: 12 nA a fin is still far above leakage when hot} 330 -365 0 0 0.18 0.18 {}
C {lab_pin.sym} 320 -400 0 1 {name=l1 lab=vdd}
C {sym/pfet.sym} 300 -300 0 0 {name=Ndio model=pmos_lvt l=21n nfin=32}
T {mirror diode, stacked for gain} 330 -265 0 0 0.18 0.18 {}
C {lab_pin.sym} 320 -300 0 1 {name=l2 lab=vdd}
C {sym/pfet.sym} 600 -400 0 0 {name=Nmir2 model=pmos_lvt l=21n nfin=32}
T {lvt: 12 nA a fin is still far above leakage when hot} 630 -365 0 0 0.18 0.18 {}
C {lab_pin.sym} 620 -400 0 1 {name=l3 lab=vdd}
C {sym/pfet.sym} 600 -300 0 0 {name=Nmir model=pmos_lvt l=21n nfin=32}
T {mirror output, stacked for gain} 630 -265 0 0 0.18 0.18 {}
C {lab_pin.sym} 620 -300 0 1 {name=l4 lab=vdd}
C {sym/nfet.sym} 300 150 0 0 {name=Nsn model=nmos_lvt l=21n nfin=64}
T {64 fins, offset near 2 mV} 330 185 0 0 0.18 0.18 {}
C {lab_pin.sym} 320 150 0 1 {name=l5 lab=vss}
C {sym/nfet.sym} 300 250 0 0 {name=Nsn2 model=nmos_lvt l=21n nfin=64}
T {stacked for gain} 330 285 0 0 0.18 0.18 {}
C {lab_pin.sym} 320 250 0 1 {name=l6 lab=vss}
C {sym/nfet.sym} 600 150 0 0 {name=Nsp model=nmos_lvt l=21n nfin=64}
T {inp here: offp falls as inp rises} 630 185 0 0 0.18 0.18 {}
C {lab_pin.sym} 620 150 0 1 {name=l7 lab=vss}
C {sym/nfet.sym} 600 250 0 0 {name=Nsp2 model=nmos_lvt l=21n nfin=64}
T {stacked for gain} 630 285 0 0 0.18 0.18 {}
C {lab_pin.sym} 620 250 0 1 {name=l8 lab=vss}
C {sym/nfet.sym} 450 400 0 0 {name=Ntail model=nmos_slvt l=21n nfin=1}
T {0.65 uA: low gm, loop near 0.3 MHz} 480 435 0 0 0.18 0.18 {}
C {lab_pin.sym} 470 400 0 1 {name=l9 lab=vss}
N 320 -430 320 -500 {}
N 620 -430 620 -500 {}
N 320 -370 320 -330 {lab=dio_high}
N 620 -370 620 -330 {lab=mir_high}
N 320 -270 320 -230 {lab=dio}
N 320 -230 320 120 {lab=dio}
N 280 -400 280 -300 {}
N 280 -300 280 -230 {}
N 280 -230 320 -230 {}
N 320 -230 580 -230 {}
N 580 -230 580 -300 {}
N 580 -300 580 -400 {}
N 320 180 320 220 {lab=dio_low}
N 620 180 620 220 {lab=out_low}
N 280 150 280 200 {}
N 280 200 280 250 {}
N -100 200 280 200 {}
N 580 150 580 200 {}
N 580 200 580 250 {}
N 560 200 580 200 {}
N 320 280 320 320 {lab=tail}
N 320 320 470 320 {lab=tail}
N 470 320 620 320 {lab=tail}
N 620 320 620 280 {lab=tail}
N 470 320 470 370 {}
N 470 430 470 520 {}
C {lab_pin.sym} 430 400 0 0 {name=l10 lab=vtn}
C {sym/cap.sym} 800 0 0 0 {name=Cint value=30p}
T {integrating capacitor} 830 35 0 0 0.18 0.18 {}
N 620 -270 620 -100 {}
N 620 -100 620 120 {}
N 620 -100 800 -100 {}
N 800 -100 1000 -100 {}
N 800 -30 800 -100 {}
N 800 30 800 520 {}
C {sym/res.sym} 1100 -300 0 0 {name=Rtop value=250k}
T {offn at 0.75 vdd, mid-range of offp} 1130 -265 0 0 0.18 0.18 {}
C {sym/res.sym} 1100 200 0 0 {name=Rbot value=750k}
T {divider, 0.7 uA} 1130 235 0 0 0.18 0.18 {}
C {sym/cap.sym} 1250 100 0 0 {name=Cref value=1p}
T {holds offn still} 1280 135 0 0 0.18 0.18 {}
N 1100 -330 1100 -500 {}
N 1100 230 1100 520 {}
N 1250 130 1250 520 {}
N 1100 -270 1100 0 {}
N 1100 0 1100 170 {}
N 1100 0 1250 0 {}
N 1250 0 1400 0 {}
N 1250 70 1250 0 {}
C {sym/pfet.sym} 1530 -400 0 0 {name=Npref model=pmos_lvt l=21n nfin=1}
T {pbias copy, about 13 uA} 1560 -365 0 0 0.18 0.18 {}
C {lab_pin.sym} 1550 -400 0 1 {name=l11 lab=vdd}
C {sym/nfet.sym} 1530 300 0 0 {name=Nnref model=nmos_slvt l=21n nfin=20}
T {20 to 1 into the tail} 1560 335 0 0 0.18 0.18 {}
C {lab_pin.sym} 1550 300 0 1 {name=l12 lab=vss}
N 1550 -430 1550 -500 {}
N 1550 330 1550 520 {}
N 1550 -370 1550 220 {}
N 1550 220 1550 270 {}
N 1510 300 1510 220 {}
N 1510 220 1550 220 {}
C {lab_pin.sym} 1550 0 0 1 {name=l13 lab=vtn}
N 1420 -400 1510 -400 {}
T {nbias is not used; it stays a port of the cell} 1300 -220 0 0 0.25 0.25 {}
T {Offset loop: single-stage integrator on Cint, sensing CH3 and driving the S2D offset pair} -250 -620 0 0 0.25 0.25 {}
C {ipin.sym} -250 370 0 0 {name=p1 lab=inp}
C {ipin.sym} -250 50 0 0 {name=p2 lab=inn}
C {opin.sym} 1000 -100 0 0 {name=p3 lab=offp}
C {opin.sym} 1400 0 0 0 {name=p4 lab=offn}
C {ipin.sym} 1420 -250 0 0 {name=p5 lab=nbias}
C {ipin.sym} 1420 -400 0 0 {name=p6 lab=pbias}
C {iopin.sym} -250 -500 0 1 {name=p7 lab=vdd}
C {iopin.sym} -250 520 0 1 {name=p8 lab=vss}
