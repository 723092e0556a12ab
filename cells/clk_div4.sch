v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 60 -230 80 -230 {}
N 80 -260 80 -230 {}
N 60 -260 80 -260 {}
N 60 -10 80 -10 {}
N 80 -10 80 20 {}
N 60 20 80 20 {}
N 60 -400 60 -260 {}
N 60 20 60 400 {}
N 60 -200 60 -120 {}
N 60 -120 60 -40 {}
N 20 -230 20 -120 {}
N 20 -120 20 -10 {}
N -40 -120 20 -120 {}
N 190 -230 210 -230 {}
N 210 -260 210 -230 {}
N 190 -260 210 -260 {}
N 190 -10 210 -10 {}
N 210 -10 210 20 {}
N 190 20 210 20 {}
N 190 -400 190 -260 {}
N 190 20 190 400 {}
N 190 -200 190 -120 {}
N 190 -120 190 -40 {}
N 150 -230 150 -120 {}
N 150 -120 150 -10 {}
N 60 -120 120 -120 {}
N 120 -120 150 -120 {}
N 190 -120 210 -120 {}
N 320 -140 320 -120 {}
N 320 -120 320 -100 {}
N 380 -140 380 -120 {}
N 380 -120 380 -100 {}
N 350 -140 350 -130 {}
N 350 -110 350 -100 {}
N 350 -200 350 -180 {}
N 350 -60 350 -40 {}
N 260 -120 320 -120 {}
N 490 -230 510 -230 {}
N 510 -260 510 -230 {}
N 490 -260 510 -260 {}
N 490 -10 510 -10 {}
N 510 -10 510 20 {}
N 490 20 510 20 {}
N 490 -400 490 -260 {}
N 490 20 490 400 {}
N 490 -200 490 -120 {}
N 490 -120 490 -40 {}
N 450 -230 450 -120 {}
N 450 -120 450 -10 {}
N 380 -120 400 -120 {}
N 400 -120 410 -120 {}
N 410 -120 450 -120 {}
N 620 -230 640 -230 {}
N 640 -260 640 -230 {}
N 620 -260 640 -260 {}
N 620 -10 640 -10 {}
N 640 -10 640 20 {}
N 620 20 640 20 {}
N 620 -400 620 -260 {}
N 620 20 620 400 {}
N 620 -200 620 -120 {}
N 620 -120 620 -40 {}
N 580 -230 580 -120 {}
N 580 -120 580 -10 {}
N 490 -120 530 -120 {}
N 530 -120 580 -120 {}
N 530 220 530 240 {}
N 530 240 530 260 {}
N 590 220 590 240 {}
N 590 240 590 260 {}
N 560 220 560 230 {}
N 560 250 560 260 {}
N 560 160 560 180 {}
N 560 300 560 320 {}
N 620 -120 640 -120 {}
N 640 -120 650 -120 {}
N 650 -120 650 240 {}
N 590 240 650 240 {}
N 410 240 530 240 {}
N 410 -120 410 240 {}
N 720 -140 720 -120 {}
N 720 -120 720 -100 {}
N 780 -140 780 -120 {}
N 780 -120 780 -100 {}
N 750 -140 750 -130 {}
N 750 -110 750 -100 {}
N 750 -200 750 -180 {}
N 750 -60 750 -40 {}
N 530 -330 530 -120 {}
N 530 -330 690 -330 {}
N 690 -330 690 -120 {}
N 690 -120 720 -120 {}
N 890 -230 910 -230 {}
N 910 -260 910 -230 {}
N 890 -260 910 -260 {}
N 890 -10 910 -10 {}
N 910 -10 910 20 {}
N 890 20 910 20 {}
N 890 -400 890 -260 {}
N 890 20 890 400 {}
N 890 -200 890 -120 {}
N 890 -120 890 -40 {}
N 850 -230 850 -120 {}
N 850 -120 850 -10 {}
N 780 -120 800 -120 {}
N 800 -120 810 -120 {}
N 810 -120 850 -120 {}
N 1020 -230 1040 -230 {}
N 1040 -260 1040 -230 {}
N 1020 -260 1040 -260 {}
N 1020 -10 1040 -10 {}
N 1040 -10 1040 20 {}
N 1020 20 1040 20 {}
N 1020 -400 1020 -260 {}
N 1020 20 1020 400 {}
N 1020 -200 1020 -120 {}
N 1020 -120 1020 -40 {}
N 980 -230 980 -120 {}
N 980 -120 980 -10 {}
N 890 -120 930 -120 {}
N 930 -120 980 -120 {}
N 930 220 930 240 {}
N 930 240 930 260 {}
N 990 220 990 240 {}
N 990 240 990 260 {}
N 960 220 960 230 {}
N 960 250 960 260 {}
N 960 160 960 180 {}
N 960 300 960 320 {}
N 1020 -120 1040 -120 {}
N 1040 -120 1050 -120 {}
N 1050 -120 1050 240 {}
N 990 240 1050 240 {}
N 810 240 930 240 {}
N 810 -120 810 240 {}
N 930 -350 930 -120 {}
N 930 -350 1070 -350 {}
N 1070 -350 1070 -230 {}
N 1070 -230 1070 -120 {}
N 1110 -230 1130 -230 {}
N 1130 -260 1130 -230 {}
N 1110 -260 1130 -260 {}
N 1110 -10 1130 -10 {}
N 1130 -10 1130 20 {}
N 1110 20 1130 20 {}
N 1110 -400 1110 -260 {}
N 1110 20 1110 400 {}
N 1110 -200 1110 -120 {}
N 1110 -120 1110 -40 {}
N 1070 -230 1070 -120 {}
N 1070 -120 1070 -10 {}
N 1110 -120 1130 -120 {}
N 1220 -230 1240 -230 {}
N 1240 -260 1240 -230 {}
N 1220 -260 1240 -260 {}
N 1220 -10 1240 -10 {}
N 1240 -10 1240 20 {}
N 1220 20 1240 20 {}
N 1220 -400 1220 -260 {}
N 1220 20 1220 400 {}
N 1220 -200 1220 -120 {}
N 1220 -120 1220 -40 {}
N 1180 -230 1180 -120 {}
N 1180 -120 1180 -10 {}
N 1130 -120 1180 -120 {}
N 1220 -120 1240 -120 {}
N 1330 -230 1350 -230 {}
N 1350 -260 1350 -230 {}
N 1330 -260 1350 -260 {}
N 1330 -10 1350 -10 {}
N 1350 -10 1350 20 {}
N 1330 20 1350 20 {}
N 1330 -400 1330 -260 {}
N 1330 20 1330 400 {}
N 1330 -200 1330 -120 {}
N 1330 -120 1330 -40 {}
N 1290 -230 1290 -120 {}
N 1290 -120 1290 -10 {}
N 1240 -120 1290 -120 {}
N 1330 -120 1350 -120 {}
N 1440 -230 1460 -230 {}
N 1460 -260 1460 -230 {}
N 1440 -260 1460 -260 {}
N 1440 -10 1460 -10 {}
N 1460 -10 1460 20 {}
N 1440 20 1460 20 {}
N 1440 -400 1440 -260 {}
N 1440 20 1440 400 {}
N 1440 -200 1440 -120 {}
N 1440 -120 1440 -40 {}
N 1400 -230 1400 -120 {}
N 1400 -120 1400 -10 {}
N 1350 -120 1400 -120 {}
N 1440 -120 1460 -120 {}
N 1580 -140 1580 -120 {}
N 1580 -120 1580 -100 {}
N 1640 -140 1640 -120 {}
N 1640 -120 1640 -100 {}
N 1610 -140 1610 -130 {}
N 1610 -110 1610 -100 {}
N 1610 -200 1610 -180 {}
N 1610 -60 1610 -40 {}
N 1460 -120 1580 -120 {}
N 1750 -230 1770 -230 {}
N 1770 -260 1770 -230 {}
N 1750 -260 1770 -260 {}
N 1750 -10 1770 -10 {}
N 1770 -10 1770 20 {}
N 1750 20 1770 20 {}
N 1750 -400 1750 -260 {}
N 1750 20 1750 400 {}
N 1750 -200 1750 -120 {}
N 1750 -120 1750 -40 {}
N 1710 -230 1710 -120 {}
N 1710 -120 1710 -10 {}
N 1640 -120 1660 -120 {}
N 1660 -120 1670 -120 {}
N 1670 -120 1710 -120 {}
N 1880 -230 1900 -230 {}
N 1900 -260 1900 -230 {}
N 1880 -260 1900 -260 {}
N 1880 -10 1900 -10 {}
N 1900 -10 1900 20 {}
N 1880 20 1900 20 {}
N 1880 -400 1880 -260 {}
N 1880 20 1880 400 {}
N 1880 -200 1880 -120 {}
N 1880 -120 1880 -40 {}
N 1840 -230 1840 -120 {}
N 1840 -120 1840 -10 {}
N 1750 -120 1790 -120 {}
N 1790 -120 1840 -120 {}
N 1790 220 1790 240 {}
N 1790 240 1790 260 {}
N 1850 220 1850 240 {}
N 1850 240 1850 260 {}
N 1820 220 1820 230 {}
N 1820 250 1820 260 {}
N 1820 160 1820 180 {}
N 1820 300 1820 320 {}
N 1880 -120 1900 -120 {}
N 1900 -120 1910 -120 {}
N 1910 -120 1910 240 {}
N 1850 240 1910 240 {}
N 1670 240 1790 240 {}
N 1670 -120 1670 240 {}
N 1980 -140 1980 -120 {}
N 1980 -120 1980 -100 {}
N 2040 -140 2040 -120 {}
N 2040 -120 2040 -100 {}
N 2010 -140 2010 -130 {}
N 2010 -110 2010 -100 {}
N 2010 -200 2010 -180 {}
N 2010 -60 2010 -40 {}
N 1790 -330 1790 -120 {}
N 1790 -330 1950 -330 {}
N 1950 -330 1950 -120 {}
N 1950 -120 1980 -120 {}
N 2150 -230 2170 -230 {}
N 2170 -260 2170 -230 {}
N 2150 -260 2170 -260 {}
N 2150 -10 2170 -10 {}
N 2170 -10 2170 20 {}
N 2150 20 2170 20 {}
N 2150 -400 2150 -260 {}
N 2150 20 2150 400 {}
N 2150 -200 2150 -120 {}
N 2150 -120 2150 -40 {}
N 2110 -230 2110 -120 {}
N 2110 -120 2110 -10 {}
N 2040 -120 2060 -120 {}
N 2060 -120 2070 -120 {}
N 2070 -120 2110 -120 {}
N 2280 -230 2300 -230 {}
N 2300 -260 2300 -230 {}
N 2280 -260 2300 -260 {}
N 2280 -10 2300 -10 {}
N 2300 -10 2300 20 {}
N 2280 20 2300 20 {}
N 2280 -400 2280 -260 {}
N 2280 20 2280 400 {}
N 2280 -200 2280 -120 {}
N 2280 -120 2280 -40 {}
N 2240 -230 2240 -120 {}
N 2240 -120 2240 -10 {}
N 2150 -120 2190 -120 {}
N 2190 -120 2240 -120 {}
N 2190 220 2190 240 {}
N 2190 240 2190 260 {}
N 2250 220 2250 240 {}
N 2250 240 2250 260 {}
N 2220 220 2220 230 {}
N 2220 250 2220 260 {}
N 2220 160 2220 180 {}
N 2220 300 2220 320 {}
N 2280 -120 2300 -120 {}
N 2300 -120 2310 -120 {}
N 2310 -120 2310 240 {}
N 2250 240 2310 240 {}
N 2070 240 2190 240 {}
N 2070 -120 2070 240 {}
N 2190 -350 2190 -120 {}
N 2190 -350 2330 -350 {}
N 2330 -350 2330 -230 {}
N 2330 -230 2330 -120 {}
N 2370 -230 2390 -230 {}
N 2390 -260 2390 -230 {}
N 2370 -260 2390 -260 {}
N 2370 -10 2390 -10 {}
N 2390 -10 2390 20 {}
N 2370 20 2390 20 {}
N 2370 -400 2370 -260 {}
N 2370 20 2370 400 {}
N 2370 -200 2370 -120 {}
N 2370 -120 2370 -40 {}
N 2330 -230 2330 -120 {}
N 2330 -120 2330 -10 {}
N 2370 -120 2390 -120 {}
N 2480 -230 2500 -230 {}
N 2500 -260 2500 -230 {}
N 2480 -260 2500 -260 {}
N 2480 -10 2500 -10 {}
N 2500 -10 2500 20 {}
N 2480 20 2500 20 {}
N 2480 -400 2480 -260 {}
N 2480 20 2480 400 {}
N 2480 -200 2480 -120 {}
N 2480 -120 2480 -40 {}
N 2440 -230 2440 -120 {}
N 2440 -120 2440 -10 {}
N 2390 -120 2440 -120 {}
N 2480 -120 2500 -120 {}
N 2590 -230 2610 -230 {}
N 2610 -260 2610 -230 {}
N 2590 -260 2610 -260 {}
N 2590 -10 2610 -10 {}
N 2610 -10 2610 20 {}
N 2590 20 2610 20 {}
N 2590 -400 2590 -260 {}
N 2590 20 2590 400 {}
N 2590 -200 2590 -120 {}
N 2590 -120 2590 -40 {}
N 2550 -230 2550 -120 {}
N 2550 -120 2550 -10 {}
N 2500 -120 2550 -120 {}
N 2590 -120 2610 -120 {}
N 2700 -230 2720 -230 {}
N 2720 -260 2720 -230 {}
N 2700 -260 2720 -260 {}
N 2700 -10 2720 -10 {}
N 2720 -10 2720 20 {}
N 2700 20 2720 20 {}
N 2700 -400 2700 -260 {}
N 2700 20 2700 400 {}
N 2700 -200 2700 -120 {}
N 2700 -120 2700 -40 {}
N 2660 -230 2660 -120 {}
N 2660 -120 2660 -10 {}
N 2610 -120 2660 -120 {}
N 2700 -120 2720 -120 {}
N 2810 -230 2830 -230 {}
N 2830 -260 2830 -230 {}
N 2810 -260 2830 -260 {}
N 2810 -10 2830 -10 {}
N 2830 -10 2830 20 {}
N 2810 20 2830 20 {}
N 2810 -400 2810 -260 {}
N 2810 20 2810 400 {}
N 2810 -200 2810 -120 {}
N 2810 -120 2810 -40 {}
N 2770 -230 2770 -120 {}
N 2770 -120 2770 -10 {}
N 2720 -120 2770 -120 {}
N 2810 -120 2830 -120 {}
N 2980 -230 3000 -230 {}
N 3000 -260 3000 -230 {}
N 2980 -260 3000 -260 {}
N 2980 -10 3000 -10 {}
N 3000 -10 3000 20 {}
N 2980 20 3000 20 {}
N 2980 -400 2980 -260 {}
N 2980 20 2980 400 {}
N 2980 -200 2980 -120 {}
N 2980 -120 2980 -40 {}
N 2940 -230 2940 -10 {}
N 3120 -230 3140 -230 {}
N 3140 -260 3140 -230 {}
N 3120 -260 3140 -260 {}
N 3120 -10 3140 -10 {}
N 3140 -10 3140 20 {}
N 3120 20 3140 20 {}
N 3120 -400 3120 -260 {}
N 3120 20 3120 400 {}
N 3120 -200 3120 -120 {}
N 3120 -120 3120 -40 {}
N 3080 -230 3080 -120 {}
N 3080 -120 3080 -10 {}
N 2980 -120 3000 -120 {}
N 3000 -120 3080 -120 {}
N 3120 -120 3220 -120 {}
N -100 -400 60 -400 {}
N 60 -400 190 -400 {}
N 190 -400 490 -400 {}
N 490 -400 620 -400 {}
N 620 -400 890 -400 {}
N 890 -400 1020 -400 {}
N 1020 -400 1110 -400 {}
N 1110 -400 1220 -400 {}
N 1220 -400 1330 -400 {}
N 1330 -400 1440 -400 {}
N 1440 -400 1750 -400 {}
N 1750 -400 1880 -400 {}
N 1880 -400 2150 -400 {}
N 2150 -400 2280 -400 {}
N 2280 -400 2370 -400 {}
N 2370 -400 2480 -400 {}
N 2480 -400 2590 -400 {}
N 2590 -400 2700 -400 {}
N 2700 -400 2810 -400 {}
N 2810 -400 2980 -400 {}
N 2980 -400 3120 -400 {}
N 3120 -400 3240 -400 {}
N -100 400 60 400 {}
N 60 400 190 400 {}
N 190 400 490 400 {}
N 490 400 620 400 {}
N 620 400 890 400 {}
N 890 400 1020 400 {}
N 1020 400 1110 400 {}
N 1110 400 1220 400 {}
N 1220 400 1330 400 {}
N 1330 400 1440 400 {}
N 1440 400 1750 400 {}
N 1750 400 1880 400 {}
N 1880 400 2150 400 {}
N 2150 400 2280 400 {}
N 2280 400 2370 400 {}
N 2370 400 2480 400 {}
N 2480 400 2590 400 {}
N 2590 400 2700 400 {}
N 2700 400 2810 400 {}
N 2810 400 2980 400 {}
N 2980 400 3120 400 {}
N 3120 400 3240 400 {}
C {ipin.sym} -40 -120 0 0 {name=p1 lab=clk}
C {opin.sym} 3220 -120 0 0 {name=p60 lab=out}
C {iopin.sym} -100 -400 2 0 {name=p61 lab=vdd}
C {iopin.sym} -100 400 2 0 {name=p62 lab=vss}
T {Divide by four: two falling-edge flops in a Johnson ring, static master and slave} -60 -560 0 0 0.3 0.3 {}
T {The ring runs a, then b = a delayed, then a = not b: four states, all in the cycle.} -60 -515 0 0 0.2 0.2 {}
T {Four inverters of hold delay on each flop input, since both flops share one edge.} -60 -490 0 0 0.2 0.2 {}
C {sym/pfet.sym} 40 -230 0 0 {name=N1P model=pmos_lvt l=21n nfin=2}
C {sym/nfet.sym} 40 -10 0 0 {name=N1N model=nmos_lvt l=21n nfin=2}
T {2 fins: one clock pair serves both flops} 20 40 0 0 0.17 0.17 {}
C {sym/pfet.sym} 170 -230 0 0 {name=N2P model=pmos_lvt l=21n nfin=2}
C {sym/nfet.sym} 170 -10 0 0 {name=N2N model=nmos_lvt l=21n nfin=2}
C {lab_wire.sym} 120 -120 0 0 {name=l2 lab=ckb}
C {lab_wire.sym} 210 -120 0 0 {name=l3 lab=cki}
C {sym/nfet.sym} 350 -160 3 1 {name=N11N model=nmos_lvt l=21n nfin=1}
C {sym/pfet.sym} 350 -80 3 0 {name=N11P model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 350 -130 1 0 {name=l4 lab=vss}
C {lab_pin.sym} 350 -110 3 0 {name=l5 lab=vdd}
C {lab_pin.sym} 350 -200 1 0 {name=l6 lab=cki}
C {lab_pin.sym} 350 -40 3 0 {name=l7 lab=ckb}
C {lab_wire.sym} 400 -120 0 0 {name=l8 lab=am}
C {sym/pfet.sym} 470 -230 0 0 {name=N12P model=pmos_lvt l=21n nfin=1}
C {sym/nfet.sym} 470 -10 0 0 {name=N12N model=nmos_lvt l=21n nfin=1}
C {sym/pfet.sym} 600 -230 0 0 {name=N13P model=pmos_lvt l=21n nfin=1}
C {sym/nfet.sym} 600 -10 0 0 {name=N13N model=nmos_lvt l=21n nfin=1}
C {lab_wire.sym} 530 -120 0 0 {name=l9 lab=amb}
C {sym/nfet.sym} 560 200 1 0 {name=N14N model=nmos_lvt l=21n nfin=1}
C {sym/pfet.sym} 560 280 1 1 {name=N14P model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 560 230 1 0 {name=l10 lab=vss}
C {lab_pin.sym} 560 250 3 0 {name=l11 lab=vdd}
C {lab_pin.sym} 560 160 1 0 {name=l12 lab=ckb}
C {lab_pin.sym} 560 320 3 0 {name=l13 lab=cki}
C {lab_wire.sym} 640 -120 0 0 {name=l14 lab=amf}
C {sym/nfet.sym} 750 -160 3 1 {name=N15N model=nmos_lvt l=21n nfin=1}
C {sym/pfet.sym} 750 -80 3 0 {name=N15P model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 750 -130 1 0 {name=l15 lab=vss}
C {lab_pin.sym} 750 -110 3 0 {name=l16 lab=vdd}
C {lab_pin.sym} 750 -200 1 0 {name=l17 lab=ckb}
C {lab_pin.sym} 750 -40 3 0 {name=l18 lab=cki}
C {lab_wire.sym} 800 -120 0 0 {name=l19 lab=as}
C {sym/pfet.sym} 870 -230 0 0 {name=N16P model=pmos_lvt l=21n nfin=2}
C {sym/nfet.sym} 870 -10 0 0 {name=N16N model=nmos_lvt l=21n nfin=2}
C {sym/pfet.sym} 1000 -230 0 0 {name=N17P model=pmos_lvt l=21n nfin=1}
C {sym/nfet.sym} 1000 -10 0 0 {name=N17N model=nmos_lvt l=21n nfin=1}
C {lab_wire.sym} 930 -120 0 0 {name=l20 lab=a}
C {sym/nfet.sym} 960 200 1 0 {name=N18N model=nmos_lvt l=21n nfin=1}
C {sym/pfet.sym} 960 280 1 1 {name=N18P model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 960 230 1 0 {name=l21 lab=vss}
C {lab_pin.sym} 960 250 3 0 {name=l22 lab=vdd}
C {lab_pin.sym} 960 160 1 0 {name=l23 lab=cki}
C {lab_pin.sym} 960 320 3 0 {name=l24 lab=ckb}
C {lab_wire.sym} 1040 -120 0 0 {name=l25 lab=asf}
T {flop a: its 2-fin output also drives the taper} 350 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 -120 2 0 {name=l26 lab=bd4}
C {sym/pfet.sym} 1090 -230 0 0 {name=N60P model=pmos_lvt l=21n nfin=1}
C {sym/nfet.sym} 1090 -10 0 0 {name=N60N model=nmos_lvt l=21n nfin=1}
C {lab_wire.sym} 1130 -120 0 0 {name=l27 lab=ad1}
C {sym/pfet.sym} 1200 -230 0 0 {name=N61P model=pmos_lvt l=21n nfin=1}
C {sym/nfet.sym} 1200 -10 0 0 {name=N61N model=nmos_lvt l=21n nfin=1}
C {lab_wire.sym} 1240 -120 0 0 {name=l28 lab=ad2}
C {sym/pfet.sym} 1310 -230 0 0 {name=N62P model=pmos_lvt l=21n nfin=1}
C {sym/nfet.sym} 1310 -10 0 0 {name=N62N model=nmos_lvt l=21n nfin=1}
C {lab_wire.sym} 1350 -120 0 0 {name=l29 lab=ad3}
C {sym/pfet.sym} 1420 -230 0 0 {name=N63P model=pmos_lvt l=21n nfin=1}
C {sym/nfet.sym} 1420 -10 0 0 {name=N63N model=nmos_lvt l=21n nfin=1}
C {lab_wire.sym} 1460 -120 0 0 {name=l30 lab=ad4}
T {hold delay, 1 fin each} 1130 40 0 0 0.17 0.17 {}
C {sym/nfet.sym} 1610 -160 3 1 {name=N31N model=nmos_lvt l=21n nfin=1}
C {sym/pfet.sym} 1610 -80 3 0 {name=N31P model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1610 -130 1 0 {name=l31 lab=vss}
C {lab_pin.sym} 1610 -110 3 0 {name=l32 lab=vdd}
C {lab_pin.sym} 1610 -200 1 0 {name=l33 lab=cki}
C {lab_pin.sym} 1610 -40 3 0 {name=l34 lab=ckb}
C {lab_wire.sym} 1660 -120 0 0 {name=l35 lab=bm}
C {sym/pfet.sym} 1730 -230 0 0 {name=N32P model=pmos_lvt l=21n nfin=1}
C {sym/nfet.sym} 1730 -10 0 0 {name=N32N model=nmos_lvt l=21n nfin=1}
C {sym/pfet.sym} 1860 -230 0 0 {name=N33P model=pmos_lvt l=21n nfin=1}
C {sym/nfet.sym} 1860 -10 0 0 {name=N33N model=nmos_lvt l=21n nfin=1}
C {lab_wire.sym} 1790 -120 0 0 {name=l36 lab=bmb}
C {sym/nfet.sym} 1820 200 1 0 {name=N34N model=nmos_lvt l=21n nfin=1}
C {sym/pfet.sym} 1820 280 1 1 {name=N34P model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1820 230 1 0 {name=l37 lab=vss}
C {lab_pin.sym} 1820 250 3 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1820 160 1 0 {name=l39 lab=ckb}
C {lab_pin.sym} 1820 320 3 0 {name=l40 lab=cki}
C {lab_wire.sym} 1900 -120 0 0 {name=l41 lab=bmf}
C {sym/nfet.sym} 2010 -160 3 1 {name=N35N model=nmos_lvt l=21n nfin=1}
C {sym/pfet.sym} 2010 -80 3 0 {name=N35P model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2010 -130 1 0 {name=l42 lab=vss}
C {lab_pin.sym} 2010 -110 3 0 {name=l43 lab=vdd}
C {lab_pin.sym} 2010 -200 1 0 {name=l44 lab=ckb}
C {lab_pin.sym} 2010 -40 3 0 {name=l45 lab=cki}
C {lab_wire.sym} 2060 -120 0 0 {name=l46 lab=bs}
C {sym/pfet.sym} 2130 -230 0 0 {name=N36P model=pmos_lvt l=21n nfin=1}
C {sym/nfet.sym} 2130 -10 0 0 {name=N36N model=nmos_lvt l=21n nfin=1}
C {sym/pfet.sym} 2260 -230 0 0 {name=N37P model=pmos_lvt l=21n nfin=1}
C {sym/nfet.sym} 2260 -10 0 0 {name=N37N model=nmos_lvt l=21n nfin=1}
C {lab_wire.sym} 2190 -120 0 0 {name=l47 lab=b}
C {sym/nfet.sym} 2220 200 1 0 {name=N38N model=nmos_lvt l=21n nfin=1}
C {sym/pfet.sym} 2220 280 1 1 {name=N38P model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2220 230 1 0 {name=l48 lab=vss}
C {lab_pin.sym} 2220 250 3 0 {name=l49 lab=vdd}
C {lab_pin.sym} 2220 160 1 0 {name=l50 lab=cki}
C {lab_pin.sym} 2220 320 3 0 {name=l51 lab=ckb}
C {lab_wire.sym} 2300 -120 0 0 {name=l52 lab=bsf}
T {flop b} 1610 370 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2350 -230 0 0 {name=N50P model=pmos_lvt l=21n nfin=1}
C {sym/nfet.sym} 2350 -10 0 0 {name=N50N model=nmos_lvt l=21n nfin=1}
C {lab_wire.sym} 2390 -120 0 0 {name=l53 lab=bn}
C {sym/pfet.sym} 2460 -230 0 0 {name=N64P model=pmos_lvt l=21n nfin=1}
C {sym/nfet.sym} 2460 -10 0 0 {name=N64N model=nmos_lvt l=21n nfin=1}
C {lab_wire.sym} 2500 -120 0 0 {name=l54 lab=bd1}
C {sym/pfet.sym} 2570 -230 0 0 {name=N65P model=pmos_lvt l=21n nfin=1}
C {sym/nfet.sym} 2570 -10 0 0 {name=N65N model=nmos_lvt l=21n nfin=1}
C {lab_wire.sym} 2610 -120 0 0 {name=l55 lab=bd2}
C {sym/pfet.sym} 2680 -230 0 0 {name=N66P model=pmos_lvt l=21n nfin=1}
C {sym/nfet.sym} 2680 -10 0 0 {name=N66N model=nmos_lvt l=21n nfin=1}
C {lab_wire.sym} 2720 -120 0 0 {name=l56 lab=bd3}
C {sym/pfet.sym} 2790 -230 0 0 {name=N67P model=pmos_lvt l=21n nfin=1}
C {sym/nfet.sym} 2790 -10 0 0 {name=N67N model=nmos_lvt l=21n nfin=1}
C {lab_wire.sym} 2830 -120 0 0 {name=l57 lab=bd4}
T {inversion and hold delay back to flop a} 2380 40 0 0 0.17 0.17 {}
C {sym/pfet.sym} 2960 -230 0 0 {name=N51P model=pmos_lvt l=21n nfin=6}
C {sym/nfet.sym} 2960 -10 0 0 {name=N51N model=nmos_lvt l=21n nfin=6}
C {lab_pin.sym} 2940 -120 2 0 {name=l58 lab=a}
C {sym/pfet.sym} 3100 -230 0 0 {name=N52P model=pmos_lvt l=21n nfin=24}
C {sym/nfet.sym} 3100 -10 0 0 {name=N52N model=nmos_lvt l=21n nfin=24}
C {lab_wire.sym} 3000 -120 0 0 {name=l59 lab=an}
T {6 and 24 fins: sixteen load flops and the logic} 2940 40 0 0 0.17 0.17 {}
