v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sym/res.sym} 0 0 0 0 {name=Rlp value=20k}
T {dummy low-pass} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=dum}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=ref}
C {sym/cap.sym} 400 0 0 0 {name=Clp value=1p}
T {corner near 8 MHz} 440 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=ref}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=vss}
C {sym/pfet.sym} 800 0 0 0 {name=Npref model=pmos_lvt l=21n nfin=4}
T {pbias copy} 840 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 820 30 0 0 {name=l7 lab=vtn}
C {lab_pin.sym} 820 0 0 0 {name=l8 lab=vdd}
C {sym/nfet.sym} 1200 0 0 0 {name=Nnref model=nmos_slvt l=21n nfin=8}
T {slvt diode, 5 uA a fin} 1240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 lab=vtn}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=vtn}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=vss}
C {sym/pfet.sym} 1600 0 0 0 {name=Ncalp model=pmos_lvt l=21n nfin=2}
T {cal inverter} 1640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l14 lab=cal}
C {lab_pin.sym} 1620 30 0 0 {name=l15 lab=calb}
C {lab_pin.sym} 1620 0 0 0 {name=l16 lab=vdd}
C {sym/nfet.sym} 2000 0 0 0 {name=Ncaln model=nmos_lvt l=21n nfin=2}
T {cal inverter} 2040 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=calb}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=cal}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=vss}
C {sym/nfet.sym} 0 300 0 0 {name=Nmpass model=nmos_slvt l=21n nfin=2}
T {main tail on when cal low} 40 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=vtm}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=calb}
C {lab_pin.sym} 20 330 0 0 {name=l23 lab=vtn}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=vss}
C {sym/nfet.sym} 400 300 0 0 {name=Nmoff model=nmos_slvt l=21n nfin=2}
T {main tail off in cal} 440 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 0 {name=l25 lab=vtm}
C {lab_pin.sym} 380 300 0 0 {name=l26 lab=cal}
C {lab_pin.sym} 420 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l28 lab=vss}
C {sym/nfet.sym} 800 300 0 0 {name=Ncpass model=nmos_slvt l=21n nfin=2}
T {cal tail on in cal} 840 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 0 {name=l29 lab=vtc}
C {lab_pin.sym} 780 300 0 0 {name=l30 lab=cal}
C {lab_pin.sym} 820 330 0 0 {name=l31 lab=vtn}
C {lab_pin.sym} 820 300 0 0 {name=l32 lab=vss}
C {sym/nfet.sym} 1200 300 0 0 {name=Ncoff model=nmos_slvt l=21n nfin=2}
T {cal tail off when cal low} 1240 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 0 {name=l33 lab=vtc}
C {lab_pin.sym} 1180 300 0 0 {name=l34 lab=calb}
C {lab_pin.sym} 1220 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l36 lab=vss}
C {sym/nfet.sym} 1600 300 0 0 {name=Nmtail model=nmos_slvt l=21n nfin=200}
T {main tail} 1640 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 270 0 0 {name=l37 lab=tm}
C {lab_pin.sym} 1580 300 0 0 {name=l38 lab=vtm}
C {lab_pin.sym} 1620 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l40 lab=vss}
C {sym/nfet.sym} 2000 300 0 0 {name=Nmp model=nmos_slvt l=21n nfin=160}
T {main pair, low density for gm and headroom} 2040 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 270 0 0 {name=l41 lab=outn}
C {lab_pin.sym} 1980 300 0 0 {name=l42 lab=inp}
C {lab_pin.sym} 2020 330 0 0 {name=l43 lab=tm}
C {lab_pin.sym} 2020 300 0 0 {name=l44 lab=vss}
C {sym/nfet.sym} 0 600 0 0 {name=Nmn model=nmos_slvt l=21n nfin=160}
T {main pair, dummy side} 40 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l45 lab=outp}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=ref}
C {lab_pin.sym} 20 630 0 0 {name=l47 lab=tm}
C {lab_pin.sym} 20 600 0 0 {name=l48 lab=vss}
C {sym/nfet.sym} 400 600 0 0 {name=Nctail model=nmos_slvt l=21n nfin=200}
T {cal tail, same current as main} 440 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 570 0 0 {name=l49 lab=tc}
C {lab_pin.sym} 380 600 0 0 {name=l50 lab=vtc}
C {lab_pin.sym} 420 630 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l52 lab=vss}
C {sym/nfet.sym} 800 600 0 0 {name=Ncp model=nmos_slvt l=21n nfin=80}
T {cal pair, both gates on the dummy level} 840 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 570 0 0 {name=l53 lab=outn}
C {lab_pin.sym} 780 600 0 0 {name=l54 lab=ref}
C {lab_pin.sym} 820 630 0 0 {name=l55 lab=tc}
C {lab_pin.sym} 820 600 0 0 {name=l56 lab=vss}
C {sym/nfet.sym} 1200 600 0 0 {name=Ncn model=nmos_slvt l=21n nfin=80}
T {cal pair} 1240 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 0 {name=l57 lab=outp}
C {lab_pin.sym} 1180 600 0 0 {name=l58 lab=ref}
C {lab_pin.sym} 1220 630 0 0 {name=l59 lab=tc}
C {lab_pin.sym} 1220 600 0 0 {name=l60 lab=vss}
C {sym/nfet.sym} 1600 600 0 0 {name=Notail model=nmos_slvt l=21n nfin=40}
T {offset tail sets the DCOC range, about 60 mV} 1640 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 570 0 0 {name=l61 lab=to}
C {lab_pin.sym} 1580 600 0 0 {name=l62 lab=vtn}
C {lab_pin.sym} 1620 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l64 lab=vss}
C {sym/nfet.sym} 2000 600 0 0 {name=Nop model=nmos_slvt l=21n nfin=40}
T {offset pair} 2040 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 570 0 0 {name=l65 lab=outn}
C {lab_pin.sym} 1980 600 0 0 {name=l66 lab=offp}
C {lab_pin.sym} 2020 630 0 0 {name=l67 lab=to}
C {lab_pin.sym} 2020 600 0 0 {name=l68 lab=vss}
C {sym/nfet.sym} 0 900 0 0 {name=Non model=nmos_slvt l=21n nfin=40}
T {offset pair} 40 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 0 {name=l69 lab=outp}
C {lab_pin.sym} -20 900 0 0 {name=l70 lab=offn}
C {lab_pin.sym} 20 930 0 0 {name=l71 lab=to}
C {lab_pin.sym} 20 900 0 0 {name=l72 lab=vss}
C {sym/res.sym} 400 900 0 0 {name=Rlp_p value=330}
T {load, output near 0.5 V} 440 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 870 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 400 930 0 0 {name=l74 lab=outp}
C {sym/res.sym} 800 900 0 0 {name=Rlp_n value=330}
T {load} 840 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 870 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 800 930 0 0 {name=l76 lab=outn}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=dum}
C {opin.sym} -400 80 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 120 0 0 {name=p4 lab=cal}
C {ipin.sym} -400 160 0 0 {name=p5 lab=offp}
C {ipin.sym} -400 200 0 0 {name=p6 lab=offn}
C {opin.sym} -400 240 0 0 {name=p7 lab=outp}
C {opin.sym} -400 280 0 0 {name=p8 lab=outn}
C {ipin.sym} -400 320 0 0 {name=p9 lab=pbias}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vss}
