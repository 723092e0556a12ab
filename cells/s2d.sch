v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 230 0 340 {}
N 0 340 0 360 {}
N 0 340 700 340 {}
N 200 -270 200 -240 {}
N 200 -240 200 -210 {}
N 200 -240 300 -240 {}
N 600 150 700 150 {}
N 700 150 700 190 {}
N 700 150 860 150 {}
N 1200 150 1200 190 {}
N 1200 150 1300 150 {}
N 1300 -460 1400 -460 {}
N 1400 -490 1400 -460 {}
N 1400 -460 1500 -460 {}
N 800 30 900 30 {}
N 900 30 900 120 {}
N 900 30 1000 30 {}
N 1300 30 1400 30 {}
N 1400 30 1400 120 {}
N 1400 30 1500 30 {}
N 1800 30 1900 30 {}
N 1900 30 1900 120 {}
N 1900 30 2000 30 {}
N -250 -600 0 -600 {}
N -250 700 0 700 {}
N -160 200 -40 200 {}
N -40 360 -40 420 {}
N -40 360 0 360 {}
N 0 -600 0 170 {}
N 0 -600 200 -600 {}
N 0 170 20 170 {}
N 0 200 20 200 {}
N 0 360 0 390 {}
N 0 420 20 420 {}
N 0 450 0 700 {}
N 0 450 20 450 {}
N 0 700 200 700 {}
N 20 170 20 200 {}
N 20 420 20 450 {}
N 60 -240 160 -240 {}
N 160 -300 160 -240 {}
N 160 -240 160 -180 {}
N 200 -600 200 -330 {}
N 200 -600 1400 -600 {}
N 200 -330 220 -330 {}
N 200 -300 220 -300 {}
N 200 -180 220 -180 {}
N 200 -150 200 700 {}
N 200 -150 220 -150 {}
N 200 700 600 700 {}
N 220 -330 220 -300 {}
N 220 -180 220 -150 {}
N 300 -240 300 300 {}
N 300 300 640 300 {}
N 600 150 600 190 {}
N 600 220 620 220 {}
N 600 250 600 700 {}
N 600 250 620 250 {}
N 600 700 900 700 {}
N 620 220 620 250 {}
N 640 -50 760 -50 {}
N 640 220 640 300 {}
N 640 220 660 220 {}
N 640 300 1250 300 {}
N 700 250 700 340 {}
N 700 340 1200 340 {}
N 800 -300 800 -80 {}
N 800 -300 1300 -300 {}
N 800 -20 800 30 {}
N 900 150 920 150 {}
N 900 180 900 700 {}
N 900 180 920 180 {}
N 900 700 1180 700 {}
N 920 150 920 180 {}
N 1000 -250 1000 -80 {}
N 1000 -250 1500 -250 {}
N 1000 -20 1000 30 {}
N 1000 520 1070 520 {}
N 1130 520 1180 520 {}
N 1180 520 1180 550 {}
N 1180 520 1280 520 {}
N 1180 610 1180 700 {}
N 1180 700 1300 700 {}
N 1200 250 1200 340 {}
N 1200 340 1860 340 {}
N 1250 220 1250 300 {}
N 1250 220 1260 220 {}
N 1300 -460 1300 -430 {}
N 1300 -370 1300 -300 {}
N 1300 -300 1300 -80 {}
N 1300 -300 1800 -300 {}
N 1300 -20 1300 30 {}
N 1300 150 1300 190 {}
N 1300 150 1360 150 {}
N 1300 220 1320 220 {}
N 1300 250 1300 700 {}
N 1300 250 1320 250 {}
N 1300 700 1400 700 {}
N 1320 220 1320 250 {}
N 1340 -50 1400 -50 {}
N 1400 -600 1400 -550 {}
N 1400 -600 2250 -600 {}
N 1400 -50 1460 -50 {}
N 1400 150 1420 150 {}
N 1400 180 1400 700 {}
N 1400 180 1420 180 {}
N 1400 700 1900 700 {}
N 1420 150 1420 180 {}
N 1500 -460 1500 -430 {}
N 1500 -370 1500 -250 {}
N 1500 -250 1500 -80 {}
N 1500 -250 2000 -250 {}
N 1500 -20 1500 30 {}
N 1680 -50 1760 -50 {}
N 1800 -300 1800 -80 {}
N 1800 -300 2200 -300 {}
N 1800 -20 1800 30 {}
N 1860 150 1860 340 {}
N 1900 150 1920 150 {}
N 1900 180 1900 700 {}
N 1900 180 1920 180 {}
N 1900 700 2250 700 {}
N 1920 150 1920 180 {}
N 2000 -250 2000 -80 {}
N 2000 -250 2200 -250 {}
N 2000 -20 2000 30 {}
N 2040 -50 2120 -50 {}
C {sym/pfet.sym} -20 200 0 0 {name=Npref model=pmos_lvt l=21n nfin=16}
C {sym/nfet.sym} -20 420 0 0 {name=Nnref model=nmos_slvt l=21n nfin=4}
C {sym/pfet.sym} 180 -300 0 0 {name=Ncalp model=pmos_lvt l=21n nfin=2}
C {sym/nfet.sym} 180 -180 0 0 {name=Ncaln model=nmos_lvt l=21n nfin=2}
C {sym/nfet.sym} 680 220 0 0 {name=Nmpass model=nmos_slvt l=21n nfin=2}
C {sym/nfet.sym} 580 220 0 0 {name=Nmoff model=nmos_slvt l=21n nfin=2}
C {sym/nfet.sym} 1180 220 0 0 {name=Ncpass model=nmos_slvt l=21n nfin=2}
C {sym/nfet.sym} 1280 220 0 0 {name=Ncoff model=nmos_slvt l=21n nfin=2}
C {sym/res.sym} 1100 520 3 0 {name=Rlp value=20k}
C {sym/cap.sym} 1180 580 0 0 {name=Clp value=1p}
C {sym/res.sym} 1400 -520 0 0 {name=Rcm value=110}
C {sym/res.sym} 1500 -400 0 0 {name=Rlp_p value=120}
C {sym/res.sym} 1300 -400 0 0 {name=Rlp_n value=120}
C {sym/nfet.sym} 880 150 0 0 {name=Nmtail model=nmos_slvt l=21n nfin=100}
C {sym/nfet.sym} 780 -50 0 0 {name=Nmp model=nmos_slvt l=21n nfin=112}
C {sym/nfet.sym} 1020 -50 0 1 {name=Nmn model=nmos_slvt l=21n nfin=112}
C {sym/nfet.sym} 1380 150 0 0 {name=Nctail model=nmos_slvt l=21n nfin=100}
C {sym/nfet.sym} 1320 -50 0 1 {name=Ncp model=nmos_slvt l=21n nfin=56}
C {sym/nfet.sym} 1480 -50 0 0 {name=Ncn model=nmos_slvt l=21n nfin=56}
C {sym/nfet.sym} 1880 150 0 0 {name=Notail model=nmos_slvt l=21n nfin=20}
C {sym/nfet.sym} 1780 -50 0 0 {name=Nop model=nmos_slvt l=21n nfin=40}
C {sym/nfet.sym} 2020 -50 0 1 {name=Non model=nmos_slvt l=21n nfin=40}
C {ipin.sym} 640 -50 0 0 {name=p_inp lab=inp}
C {ipin.sym} 1000 520 0 0 {name=p_dum lab=dum}
C {opin.sym} 1280 520 0 0 {name=p_ref lab=ref}
C {ipin.sym} 60 -240 0 0 {name=p_cal lab=cal}
C {ipin.sym} 1680 -50 0 0 {name=p_offp lab=offp}
C {ipin.sym} 2120 -50 2 0 {name=p_offn lab=offn}
C {opin.sym} 2200 -250 0 0 {name=p_outp lab=outp}
C {opin.sym} 2200 -300 0 0 {name=p_outn lab=outn}
C {ipin.sym} -160 200 0 0 {name=p_pgm lab=pgm}
C {iopin.sym} -250 -600 0 1 {name=pvdd lab=vdd}
C {iopin.sym} -250 700 0 1 {name=pvss lab=vss}
C {lab_pin.sym} 800 -50 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 1000 -50 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 1300 -50 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 1500 -50 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 1800 -50 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 2000 -50 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 1040 -50 0 1 {name=l7 lab=ref}
C {lab_pin.sym} 1400 -50 3 0 {name=l8 lab=ref}
C {lab_pin.sym} 700 220 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 560 220 0 0 {name=l10 lab=cal}
C {lab_pin.sym} 1200 220 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1160 220 0 0 {name=l12 lab=cal}
T {pgm copy, 40 uA} 20 120 0 0 0.18 0.18 {}
T {slvt diode, 10 uA a fin} 20 470 0 0 0.18 0.18 {}
T {cal inverter} 220 -390 0 0 0.18 0.18 {}
T {cal inverter} 220 -130 0 0 0.18 0.18 {}
T {main tail on when cal low} 720 262 0 0 0.18 0.18 {}
T {main tail off in cal} 400 265 0 0 0.18 0.18 {}
T {cal tail on in cal} 1060 262 0 0 0.18 0.18 {}
T {cal tail off when cal low} 1420 240 0 0 0.18 0.18 {}
T {dummy low-pass} 1000 460 0 0 0.18 0.18 {}
T {corner near 8 MHz} 1250 580 0 0 0.18 0.18 {}
T {common drop, output level near 0.5 V for CH1} 1420 -570 0 0 0.18 0.18 {}
T {load, gain near 1} 1520 -380 0 0 0.18 0.18 {}
T {load} 1200 -380 0 0 0.18 0.18 {}
T {main tail, dense for low leakage in cal} 920 185 0 0 0.18 0.18 {}
T {main pair, signal side} 660 -130 0 0 0.18 0.18 {}
T {main pair, dummy side} 1040 -130 0 0 0.18 0.18 {}
T {cal tail, same current} 1420 185 0 0 0.18 0.18 {}
T {cal pair on the dummy level} 1080 -20 0 0 0.18 0.18 {}
T {cal pair} 1520 -20 0 0 0.18 0.18 {}
T {offset tail, DCOC range} 1920 185 0 0 0.18 0.18 {}
T {offset pair} 1660 -130 0 0 0.18 0.18 {}
T {offset pair} 2020 -130 0 0 0.18 0.18 {}
