v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sym/pfet.sym} 0 0 0 0 {name=Npref model=pmos_lvt l=21n nfin=4}
T {pbias copy} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vtd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sym/nfet.sym} 400 0 0 0 {name=Nnref model=nmos_slvt l=21n nfin=8}
T {slvt diode, 5 uA a fin} 440 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vtd}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vtd}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sym/res.sym} 800 0 0 0 {name=Rsig value=10k}
T {keeps data off the OTA} 840 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=sig}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=sigf}
C {sym/cap.sym} 1200 0 0 0 {name=Csig value=200f}
T {input low-pass near 80 MHz} 1240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 lab=sigf}
C {lab_pin.sym} 1200 30 0 0 {name=l12 lab=vss}
C {sym/nfet.sym} 1600 0 0 0 {name=Ntail model=nmos_slvt l=21n nfin=8}
T {OTA tail} 1640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 1580 0 0 0 {name=l14 lab=vtd}
C {lab_pin.sym} 1620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l16 lab=vss}
C {sym/nfet.sym} 2000 0 0 0 {name=Nref model=nmos_slvt l=21n nfin=64}
T {OTA input, stacked for gain} 2040 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=dio}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=ref_low}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=vss}
C {sym/nfet.sym} 0 300 0 0 {name=Nsig model=nmos_slvt l=21n nfin=64}
T {OTA input, stacked for gain} 40 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=vctrl}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=sigf}
C {lab_pin.sym} 20 330 0 0 {name=l23 lab=sig_low}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=vss}
C {sym/pfet.sym} 400 300 0 0 {name=Ndio model=pmos_slvt l=21n nfin=64}
T {mirror load} 440 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 0 {name=l25 lab=dio_high}
C {lab_pin.sym} 380 300 0 0 {name=l26 lab=dio}
C {lab_pin.sym} 420 330 0 0 {name=l27 lab=dio}
C {lab_pin.sym} 420 300 0 0 {name=l28 lab=vdd}
C {sym/pfet.sym} 800 300 0 0 {name=Nmir model=pmos_slvt l=21n nfin=64}
T {mirror load} 840 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 0 {name=l29 lab=mir_high}
C {lab_pin.sym} 780 300 0 0 {name=l30 lab=dio}
C {lab_pin.sym} 820 330 0 0 {name=l31 lab=vctrl}
C {lab_pin.sym} 820 300 0 0 {name=l32 lab=vdd}
C {sym/cap.sym} 1200 300 0 0 {name=Cint value=300p}
T {sets the loop corner below 1 MHz} 1240 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1200 330 0 0 {name=l34 lab=vctrl}
C {sym/pfet.sym} 1600 300 0 0 {name=Nret model=pmos_slvt l=21n nfin=160}
T {returns the mean plus the standing current} 1640 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 270 0 0 {name=l35 lab=ret_src}
C {lab_pin.sym} 1580 300 0 0 {name=l36 lab=vctrl}
C {lab_pin.sym} 1620 330 0 0 {name=l37 lab=iin}
C {lab_pin.sym} 1620 300 0 0 {name=l38 lab=vdd}
C {sym/res.sym} 2000 300 0 0 {name=Rfs value=10k}
T {filters mirror noise off iin} 2040 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 270 0 0 {name=l39 lab=vtd}
C {lab_pin.sym} 2000 330 0 0 {name=l40 lab=vtdf}
C {sym/cap.sym} 0 600 0 0 {name=Cfs value=10p}
T {bias filter} 40 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 570 0 0 {name=l41 lab=vtdf}
C {lab_pin.sym} 0 630 0 0 {name=l42 lab=vss}
C {sym/nfet.sym} 400 600 0 0 {name=Nstand model=nmos_slvt l=21n nfin=40}
T {standing 170 uA keeps the return source on in the dark} 440 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 570 0 0 {name=l43 lab=iin}
C {lab_pin.sym} 380 600 0 0 {name=l44 lab=vtdf}
C {lab_pin.sym} 420 630 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l46 lab=vss}
C {sym/nfet.sym} 800 600 0 0 {name=Nref2 model=nmos_slvt l=21n nfin=64}
T {lower half of the stack, raises OTA gain} 840 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 570 0 0 {name=l47 lab=ref_low}
C {lab_pin.sym} 780 600 0 0 {name=l48 lab=ref}
C {lab_pin.sym} 820 630 0 0 {name=l49 lab=tail}
C {lab_pin.sym} 820 600 0 0 {name=l50 lab=vss}
C {sym/nfet.sym} 1200 600 0 0 {name=Nsig2 model=nmos_slvt l=21n nfin=64}
T {lower half of the stack} 1240 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 0 {name=l51 lab=sig_low}
C {lab_pin.sym} 1180 600 0 0 {name=l52 lab=sigf}
C {lab_pin.sym} 1220 630 0 0 {name=l53 lab=tail}
C {lab_pin.sym} 1220 600 0 0 {name=l54 lab=vss}
C {sym/pfet.sym} 1600 600 0 0 {name=Ndio2 model=pmos_slvt l=21n nfin=64}
T {upper half of the mirror stack} 1640 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 570 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l56 lab=dio}
C {lab_pin.sym} 1620 630 0 0 {name=l57 lab=dio_high}
C {lab_pin.sym} 1620 600 0 0 {name=l58 lab=vdd}
C {sym/pfet.sym} 2000 600 0 0 {name=Nmir2 model=pmos_slvt l=21n nfin=64}
T {upper half of the mirror stack} 2040 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 570 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1980 600 0 0 {name=l60 lab=dio}
C {lab_pin.sym} 2020 630 0 0 {name=l61 lab=mir_high}
C {lab_pin.sym} 2020 600 0 0 {name=l62 lab=vdd}
C {sym/res.sym} 0 900 0 0 {name=Rret value=100}
T {degenerates the return source, bounds its current} 40 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 870 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 0 930 0 0 {name=l64 lab=ret_src}
C {ipin.sym} -400 0 0 0 {name=p1 lab=sig}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ref}
C {iopin.sym} -400 80 0 0 {name=p3 lab=iin}
C {ipin.sym} -400 120 0 0 {name=p4 lab=pbias}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
