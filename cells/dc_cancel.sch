v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -250 -500 1650 -500 {}
N -250 520 1650 520 {}
C {sym/res.sym} -100 80 0 0 {name=Rsig value=100k}
T {with Csig, 16 MHz: keeps data off the OTA} -70 115 0 0 0.18 0.18 {}
C {sym/cap.sym} -100 300 0 0 {name=Csig value=100f}
T {small, filter only} -70 335 0 0 0.18 0.18 {}
N -250 50 -100 50 {}
N -100 110 -100 200 {lab=sigf}
N -100 200 -100 270 {lab=sigf}
N -100 330 -100 520 {}
C {sym/pfet.sym} 300 -400 0 0 {name=Ndio2 model=pmos_slvt l=21n nfin=16}
T {stacked mirror for gain} 330 -365 0 0 0.18 0.18 {}
C {lab_pin.sym} 320 -400 0 1 {name=l1 lab=vdd}
C {sym/pfet.sym} 300 -300 0 0 {name=Ndio model=pmos_slvt l=21n nfin=16}
T {mirror diode, 16 fins for offset} 330 -265 0 0 0.18 0.18 {}
C {lab_pin.sym} 320 -300 0 1 {name=l2 lab=vdd}
C {sym/pfet.sym} 600 -400 0 0 {name=Nmir2 model=pmos_slvt l=21n nfin=16}
T {stacked mirror for gain} 630 -365 0 0 0.18 0.18 {}
C {lab_pin.sym} 620 -400 0 1 {name=l3 lab=vdd}
C {sym/pfet.sym} 600 -300 0 0 {name=Nmir model=pmos_slvt l=21n nfin=16}
T {mirror output} 630 -265 0 0 0.18 0.18 {}
C {lab_pin.sym} 620 -300 0 1 {name=l4 lab=vdd}
C {sym/nfet.sym} 300 150 0 0 {name=Nsig model=nmos_slvt l=21n nfin=32}
T {32 fins, low offset} 330 185 0 0 0.18 0.18 {}
C {lab_pin.sym} 320 150 0 1 {name=l5 lab=vss}
C {sym/nfet.sym} 300 250 0 0 {name=Nsig2 model=nmos_slvt l=21n nfin=32}
T {stacked for gain} 330 285 0 0 0.18 0.18 {}
C {lab_pin.sym} 320 250 0 1 {name=l6 lab=vss}
C {sym/nfet.sym} 600 150 0 0 {name=Nref model=nmos_slvt l=21n nfin=32}
T {32 fins, low offset} 630 185 0 0 0.18 0.18 {}
C {lab_pin.sym} 620 150 0 1 {name=l7 lab=vss}
C {sym/nfet.sym} 600 250 0 0 {name=Nref2 model=nmos_slvt l=21n nfin=32}
T {stacked for gain} 630 285 0 0 0.18 0.18 {}
C {lab_pin.sym} 620 250 0 1 {name=l8 lab=vss}
C {sym/nfet.sym} 450 400 0 0 {name=Ntail model=nmos_slvt l=21n nfin=1}
T {2.7 uA, sets gm and slew} 480 435 0 0 0.18 0.18 {}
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
N 620 -270 620 -100 {lab=n1}
N 620 -100 620 120 {lab=n1}
N 320 180 320 220 {lab=sig_low}
N 620 180 620 220 {lab=ref_low}
N 280 150 280 200 {}
N 280 200 280 250 {}
N -100 200 280 200 {}
N 320 280 320 320 {lab=tail}
N 320 320 470 320 {lab=tail}
N 470 320 620 320 {lab=tail}
N 620 320 620 280 {lab=tail}
N 470 320 470 370 {}
N 470 430 470 520 {}
C {lab_pin.sym} 430 400 0 0 {name=l10 lab=vtd}
N -250 460 560 460 {}
N 560 460 560 200 {}
N 560 200 580 200 {}
N 580 150 580 200 {}
N 580 200 580 250 {}
C {sym/pfet.sym} 900 -300 0 0 {name=Ndrv model=pmos_slvt l=21n nfin=24}
T {about 20 uA, RHP zero far above the loop} 930 -265 0 0 0.18 0.18 {}
C {lab_pin.sym} 920 -300 0 1 {name=l11 lab=vdd}
C {sym/nfet.sym} 900 300 0 0 {name=Nsink model=nmos_slvt l=21n nfin=8}
T {eight tails, about 20 uA} 930 335 0 0 0.18 0.18 {}
C {lab_pin.sym} 920 300 0 1 {name=l12 lab=vss}
C {sym/cap.sym} 800 0 0 0 {name=Cint value=27p}
T {integrator, loop corner near 0.3 MHz} 830 35 0 0 0.18 0.18 {}
C {sym/res.sym} 800 100 0 0 {name=Rzero value=2.2k}
T {near 1/gm of Ndrv, cancels its zero} 830 135 0 0 0.18 0.18 {}
N 920 -330 920 -500 {}
C {lab_pin.sym} 920 0 0 1 {name=l13 lab=vctrl}
N 920 330 920 520 {}
C {lab_pin.sym} 880 300 0 0 {name=l14 lab=vtd}
N 920 -270 920 -200 {lab=vctrl}
N 920 -200 920 0 {lab=vctrl}
N 920 0 920 160 {lab=vctrl}
N 920 160 920 270 {lab=vctrl}
N 620 -100 800 -100 {}
N 800 -100 880 -100 {}
N 880 -100 880 -300 {}
N 800 -30 800 -100 {}
N 800 30 800 70 {lab=zero}
N 800 130 800 160 {}
N 800 160 920 160 {}
C {sym/res.sym} 1200 -400 0 0 {name=Rret value=150}
T {degenerates the return source, bounds its current} 1230 -365 0 0 0.18 0.18 {}
C {sym/pfet.sym} 1180 -200 0 0 {name=Nret model=pmos_slvt l=21n nfin=64}
T {64 fins: 0.7 mA at slow, little junction on iin} 1210 -165 0 0 0.18 0.18 {}
C {lab_pin.sym} 1200 -200 0 1 {name=l15 lab=vdd}
C {sym/nfet.sym} 1180 300 0 0 {name=Nstand model=nmos_slvt l=21n nfin=36}
T {standing 100 uA keeps Nret on in the dark, past the halves' offset} 1210 335 0 0 0.18 0.18 {}
C {lab_pin.sym} 1200 300 0 1 {name=l16 lab=vss}
C {sym/res.sym} 1050 150 0 0 {name=Rfs value=1Meg}
T {with Cfs, 0.16 MHz: mirror noise off iin} 1080 185 0 0 0.18 0.18 {}
C {sym/cap.sym} 1050 400 0 0 {name=Cfs value=1p}
T {bias filter} 1080 435 0 0 0.18 0.18 {}
N 1200 -430 1200 -500 {}
N 1200 -370 1200 -230 {lab=ret_src}
N 920 -200 1160 -200 {}
N 1200 -170 1200 50 {}
N 1200 50 1200 270 {}
N 1200 50 1400 50 {}
N 1200 330 1200 520 {}
C {lab_pin.sym} 1050 120 0 0 {name=l17 lab=vtd}
N 1050 180 1050 300 {lab=vtdf}
N 1050 300 1050 370 {lab=vtdf}
N 1050 300 1160 300 {}
N 1050 430 1050 520 {}
C {sym/pfet.sym} 1530 -400 0 0 {name=Npref model=pmos_lvt l=21n nfin=1}
T {pbias copy, about 11 uA} 1560 -365 0 0 0.18 0.18 {}
C {lab_pin.sym} 1550 -400 0 1 {name=l18 lab=vdd}
C {sym/nfet.sym} 1530 300 0 0 {name=Nnref model=nmos_slvt l=21n nfin=4}
T {diode, each tail fin gets a quarter} 1560 335 0 0 0.18 0.18 {}
C {lab_pin.sym} 1550 300 0 1 {name=l19 lab=vss}
N 1550 -430 1550 -500 {}
N 1550 330 1550 520 {}
N 1550 -370 1550 220 {}
N 1550 220 1550 270 {}
N 1510 300 1510 220 {}
N 1510 220 1550 220 {}
C {lab_pin.sym} 1550 0 0 1 {name=l20 lab=vtd}
N 1420 -400 1510 -400 {}
T {Mean-current loop: two-stage Miller integrator on Cint, sig against ref, driving the return source into iin} -250 -620 0 0 0.25 0.25 {}
C {ipin.sym} -250 50 0 0 {name=p1 lab=sig}
C {ipin.sym} -250 460 0 0 {name=p2 lab=ref}
C {iopin.sym} 1400 50 0 0 {name=p3 lab=iin}
C {ipin.sym} 1420 -400 0 0 {name=p4 lab=pbias}
C {iopin.sym} -250 -500 0 1 {name=p5 lab=vdd}
C {iopin.sym} -250 520 0 1 {name=p6 lab=vss}
