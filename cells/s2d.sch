v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -140 -520 4040 -520 {}
N -140 470 4040 470 {}
C {sym/pfet.sym} 0 -400 0 0 {name=Npref model=pmos_lvt l=21n nfin=16}
T {pgm copy, 40 uA} 30 -480 0 0 0.18 0.18 {}
N 20 -400 20 -430 {}
C {sym/nfet.sym} 0 150 0 0 {name=Nnref model=nmos_slvt l=21n nfin=4}
T {slvt diode, 10 uA a fin} 30 190 0 0 0.18 0.18 {}
N 20 150 20 180 {}
C {sym/pfet.sym} 220 -400 0 0 {name=Ncalp model=pmos_lvt l=21n nfin=2}
T {cal inverter} 250 -480 0 0 0.18 0.18 {}
N 240 -400 240 -430 {}
C {sym/nfet.sym} 220 150 0 0 {name=Ncaln model=nmos_lvt l=21n nfin=2}
T {cal inverter} 250 190 0 0 0.18 0.18 {}
N 240 150 240 180 {}
C {sym/nfet.sym} 440 150 0 0 {name=Nmpass model=nmos_slvt l=21n nfin=2}
T {main tail on when cal low} 470 190 0 0 0.18 0.18 {}
C {lab_pin.sym} 460 150 0 1 {name=lbNmpass lab=vss}
C {sym/nfet.sym} 660 150 0 0 {name=Nmoff model=nmos_slvt l=21n nfin=2}
T {main tail off in cal} 690 190 0 0 0.18 0.18 {}
N 680 150 680 180 {}
C {sym/nfet.sym} 880 150 0 0 {name=Ncpass model=nmos_slvt l=21n nfin=2}
T {cal tail on in cal} 910 190 0 0 0.18 0.18 {}
C {lab_pin.sym} 900 150 0 1 {name=lbNcpass lab=vss}
C {sym/nfet.sym} 1100 150 0 0 {name=Ncoff model=nmos_slvt l=21n nfin=2}
T {cal tail off when cal low} 1130 190 0 0 0.18 0.18 {}
N 1120 150 1120 180 {}
C {sym/res.sym} 1320 -150 0 0 {name=Rlp value=20k}
T {dummy low-pass} 1335 -160 0 0 0.18 0.18 {}
C {sym/cap.sym} 1540 -150 0 0 {name=Clp value=1p}
T {corner near 8 MHz} 1555 -160 0 0 0.18 0.18 {}
C {sym/res.sym} 1760 -150 0 0 {name=Rcm value=110}
T {common drop, output level near 0.5 V for CH1} 1775 -160 0 0 0.18 0.18 {}
C {sym/res.sym} 1870 -150 0 0 {name=Rlp_p value=120}
T {load, gain near 1} 1885 -160 0 0 0.18 0.18 {}
C {sym/res.sym} 2090 -150 0 0 {name=Rlp_n value=120}
T {load} 2105 -160 0 0 0.18 0.18 {}
C {sym/nfet.sym} 2200 150 0 0 {name=Nmtail model=nmos_slvt l=21n nfin=100}
T {main tail, dense for low leakage in cal} 2230 190 0 0 0.18 0.18 {}
N 2220 150 2220 180 {}
C {sym/nfet.sym} 2420 150 0 0 {name=Nmp model=nmos_slvt l=21n nfin=112}
T {main pair, signal side} 2450 190 0 0 0.18 0.18 {}
C {lab_pin.sym} 2440 150 0 1 {name=lbNmp lab=vss}
C {sym/nfet.sym} 2640 150 0 0 {name=Nmn model=nmos_slvt l=21n nfin=112}
T {main pair, dummy side} 2670 190 0 0 0.18 0.18 {}
C {lab_pin.sym} 2660 150 0 1 {name=lbNmn lab=vss}
C {sym/nfet.sym} 2860 150 0 0 {name=Nctail model=nmos_slvt l=21n nfin=100}
T {cal tail, same current} 2890 190 0 0 0.18 0.18 {}
N 2880 150 2880 180 {}
C {sym/nfet.sym} 3080 150 0 0 {name=Ncp model=nmos_slvt l=21n nfin=56}
T {cal pair on the dummy level} 3110 190 0 0 0.18 0.18 {}
C {lab_pin.sym} 3100 150 0 1 {name=lbNcp lab=vss}
C {sym/nfet.sym} 3300 150 0 0 {name=Ncn model=nmos_slvt l=21n nfin=56}
T {cal pair} 3330 190 0 0 0.18 0.18 {}
C {lab_pin.sym} 3320 150 0 1 {name=lbNcn lab=vss}
C {sym/nfet.sym} 3520 150 0 0 {name=Notail model=nmos_slvt l=21n nfin=20}
T {offset tail, DCOC range} 3550 190 0 0 0.18 0.18 {}
N 3540 150 3540 180 {}
C {sym/nfet.sym} 3740 150 0 0 {name=Nop model=nmos_slvt l=21n nfin=40}
T {offset pair} 3770 190 0 0 0.18 0.18 {}
C {lab_pin.sym} 3760 150 0 1 {name=lbNop lab=vss}
C {sym/nfet.sym} 3960 150 0 0 {name=Non model=nmos_slvt l=21n nfin=40}
T {offset pair} 3990 190 0 0 0.18 0.18 {}
C {lab_pin.sym} 3980 150 0 1 {name=lbNon lab=vss}
N 20 -430 20 -520 {}
N 20 180 20 470 {}
N 240 -430 240 -520 {}
N 240 180 240 470 {}
N 680 180 680 470 {}
N 1120 180 1120 470 {}
N 1540 -120 1540 470 {}
N 1760 -180 1760 -520 {}
N 2220 180 2220 470 {}
N 2880 180 2880 470 {}
N 3540 180 3540 470 {}
N 20 -370 20 -350 {}
N 20 120 20 -95 {}
N -20 150 -20 -95 {}
N 460 180 460 215 {}
N 900 180 900 215 {}
N 3500 150 3500 -95 {}
N 3550 -350 3550 215 {}
N 20 -350 3550 -350 {}
N -20 -95 3550 -95 {}
N 460 215 3550 215 {}
N -20 -400 -20 -350 {}
N -80 -350 -20 -350 {}
N 200 -400 200 -340 {}
N 200 150 200 -85 {}
N 640 150 640 -85 {}
N 860 150 860 -85 {}
N 910 -340 910 -85 {}
N 140 -340 910 -340 {}
N 200 -85 910 -85 {}
N 240 -370 240 -330 {}
N 240 120 240 -75 {}
N 420 150 420 -75 {}
N 1080 150 1080 -75 {}
N 1130 -330 1130 -75 {}
N 240 -330 1130 -330 {}
N 240 -75 1130 -75 {}
N 460 120 460 -65 {}
N 680 120 680 -65 {}
N 2180 150 2180 -65 {}
N 460 -65 2180 -65 {}
N 900 120 900 -55 {}
N 1120 120 1120 -55 {}
N 2840 150 2840 -55 {}
N 900 -55 2840 -55 {}
N 1320 -180 1320 -340 {}
N 1260 -340 1320 -340 {}
N 1320 -120 1320 -85 {}
N 1540 -180 1540 -340 {}
N 2620 150 2620 -85 {}
N 3060 150 3060 -85 {}
N 3280 150 3280 -85 {}
N 3330 -340 3330 -85 {}
N 1480 -340 3330 -340 {}
N 1320 -85 3330 -85 {}
N 1760 -120 1760 -75 {}
N 1870 -180 1870 -330 {}
N 2090 -180 2090 -330 {}
N 2130 -330 2130 -75 {}
N 1870 -330 2130 -330 {}
N 1760 -75 2130 -75 {}
N 1870 -120 1870 -45 {}
N 2660 120 2660 -45 {}
N 3320 120 3320 -45 {}
N 3980 120 3980 -45 {}
N 1810 -45 3980 -45 {}
N 2090 -120 2090 -35 {}
N 2440 120 2440 -35 {}
N 3100 120 3100 -35 {}
N 3760 120 3760 -35 {}
N 2030 -35 3760 -35 {}
N 2220 120 2220 -75 {}
N 2440 180 2440 225 {}
N 2660 180 2660 225 {}
N 2700 -75 2700 225 {}
N 2220 -75 2700 -75 {}
N 2440 225 2700 225 {}
N 2400 150 2400 -65 {}
N 2340 -65 2400 -65 {}
N 2880 120 2880 -75 {}
N 3100 180 3100 225 {}
N 3320 180 3320 225 {}
N 3360 -75 3360 225 {}
N 2880 -75 3360 -75 {}
N 3100 225 3360 225 {}
N 3540 120 3540 -85 {}
N 3760 180 3760 215 {}
N 3980 180 3980 215 {}
N 4020 -85 4020 215 {}
N 3540 -85 4020 -85 {}
N 3760 215 4020 215 {}
N 3720 150 3720 -95 {}
N 3660 -95 3720 -95 {}
N 3940 150 3940 -95 {}
N 3880 -95 3940 -95 {}
C {ipin.sym} 2340 -65 0 1 {name=p_inp lab=inp}
C {ipin.sym} 1260 -340 0 1 {name=p_dum lab=dum}
C {opin.sym} 1480 -340 0 1 {name=p_ref lab=ref}
C {ipin.sym} 140 -340 0 1 {name=p_cal lab=cal}
C {ipin.sym} 3660 -95 0 1 {name=p_offp lab=offp}
C {ipin.sym} 3880 -95 0 1 {name=p_offn lab=offn}
C {opin.sym} 1810 -45 0 1 {name=p_outp lab=outp}
C {opin.sym} 2030 -35 0 1 {name=p_outn lab=outn}
C {ipin.sym} -80 -350 0 1 {name=p_pgm lab=pgm}
C {iopin.sym} -140 -520 0 1 {name=pvdd lab=vdd}
C {iopin.sym} -140 470 0 1 {name=pvss lab=vss}
