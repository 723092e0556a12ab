v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 1260 0 0 0 {name=p1 lab=in}
C {opin.sym} 2820 0 0 0 {name=p2 lab=out}
C {ipin.sym} 0 -140 0 0 {name=p3 lab=d0}
C {ipin.sym} 300 -140 0 0 {name=p4 lab=d1}
C {ipin.sym} 600 -140 0 0 {name=p5 lab=d2}
C {ipin.sym} 900 -140 0 0 {name=p6 lab=d3}
C {iopin.sym} -40 -340 0 0 {name=p7 lab=vdd}
C {iopin.sym} -40 340 0 0 {name=p8 lab=vss}
T {Fine steps: code bit j switches 2^j steps, one step being a fin on two nodes} -40 -440 0 0 0.3 0.3 {}
C {sym/pfet.sym} 60 -60 0 0 {name=NB0P model=pmos_lvt l=21n nfin=1}
T {1 and 1 fins: half a fin of line driver per capacitor fin, as in dly_cell} 30 160 0 0 0.2 0.2 {}
C {sym/nfet.sym} 60 60 0 0 {name=NB0N model=nmos_lvt l=21n nfin=1}
N 40 -60 40 0 {}
N 40 0 40 60 {}
N 80 -30 80 0 {lab=enb0}
N 80 0 80 30 {lab=enb0}
N 80 -90 80 -340 {}
N 80 90 80 340 {}
C {lab_pin.sym} 80 -60 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 60 0 1 {name=l2 lab=vss}
N 0 -140 20 -140 {}
N 20 -140 20 0 {}
N 20 0 40 0 {}
C {sym/pfet.sym} 180 -60 0 0 {name=NC0P model=pmos_lvt l=21n nfin=1}
C {sym/nfet.sym} 180 60 0 0 {name=NC0N model=nmos_lvt l=21n nfin=1}
N 160 -60 160 0 {}
N 160 0 160 60 {}
N 200 -30 200 0 {lab=en0}
N 200 0 200 30 {lab=en0}
N 200 -90 200 -340 {}
N 200 90 200 340 {}
C {lab_pin.sym} 200 -60 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 200 60 0 1 {name=l4 lab=vss}
N 80 0 120 0 {lab=enb0}
N 120 0 160 0 {lab=enb0}
N 120 0 120 180 {lab=enb0}
N 200 0 220 0 {lab=en0}
N 220 0 220 -180 {lab=en0}
C {sym/pfet.sym} 360 -60 0 0 {name=NB1P model=pmos_lvt l=21n nfin=1}
T {2 and 1 fins} 330 130 0 0 0.2 0.2 {}
C {sym/nfet.sym} 360 60 0 0 {name=NB1N model=nmos_lvt l=21n nfin=2}
N 340 -60 340 0 {}
N 340 0 340 60 {}
N 380 -30 380 0 {lab=enb1}
N 380 0 380 30 {lab=enb1}
N 380 -90 380 -340 {}
N 380 90 380 340 {}
C {lab_pin.sym} 380 -60 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 380 60 0 1 {name=l6 lab=vss}
N 300 -140 320 -140 {}
N 320 -140 320 0 {}
N 320 0 340 0 {}
C {sym/pfet.sym} 480 -60 0 0 {name=NC1P model=pmos_lvt l=21n nfin=2}
C {sym/nfet.sym} 480 60 0 0 {name=NC1N model=nmos_lvt l=21n nfin=1}
N 460 -60 460 0 {}
N 460 0 460 60 {}
N 500 -30 500 0 {lab=en1}
N 500 0 500 30 {lab=en1}
N 500 -90 500 -340 {}
N 500 90 500 340 {}
C {lab_pin.sym} 500 -60 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 500 60 0 1 {name=l8 lab=vss}
N 380 0 420 0 {lab=enb1}
N 420 0 460 0 {lab=enb1}
N 420 0 420 200 {lab=enb1}
N 500 0 520 0 {lab=en1}
N 520 0 520 -200 {lab=en1}
C {sym/pfet.sym} 660 -60 0 0 {name=NB2P model=pmos_lvt l=21n nfin=2}
T {4 and 2 fins} 630 130 0 0 0.2 0.2 {}
C {sym/nfet.sym} 660 60 0 0 {name=NB2N model=nmos_lvt l=21n nfin=4}
N 640 -60 640 0 {}
N 640 0 640 60 {}
N 680 -30 680 0 {lab=enb2}
N 680 0 680 30 {lab=enb2}
N 680 -90 680 -340 {}
N 680 90 680 340 {}
C {lab_pin.sym} 680 -60 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 680 60 0 1 {name=l10 lab=vss}
N 600 -140 620 -140 {}
N 620 -140 620 0 {}
N 620 0 640 0 {}
C {sym/pfet.sym} 780 -60 0 0 {name=NC2P model=pmos_lvt l=21n nfin=4}
C {sym/nfet.sym} 780 60 0 0 {name=NC2N model=nmos_lvt l=21n nfin=2}
N 760 -60 760 0 {}
N 760 0 760 60 {}
N 800 -30 800 0 {lab=en2}
N 800 0 800 30 {lab=en2}
N 800 -90 800 -340 {}
N 800 90 800 340 {}
C {lab_pin.sym} 800 -60 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 800 60 0 1 {name=l12 lab=vss}
N 680 0 720 0 {lab=enb2}
N 720 0 760 0 {lab=enb2}
N 720 0 720 220 {lab=enb2}
N 800 0 820 0 {lab=en2}
N 820 0 820 -220 {lab=en2}
C {sym/pfet.sym} 960 -60 0 0 {name=NB3P model=pmos_lvt l=21n nfin=4}
T {8 and 4 fins} 930 130 0 0 0.2 0.2 {}
C {sym/nfet.sym} 960 60 0 0 {name=NB3N model=nmos_lvt l=21n nfin=8}
N 940 -60 940 0 {}
N 940 0 940 60 {}
N 980 -30 980 0 {lab=enb3}
N 980 0 980 30 {lab=enb3}
N 980 -90 980 -340 {}
N 980 90 980 340 {}
C {lab_pin.sym} 980 -60 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 980 60 0 1 {name=l14 lab=vss}
N 900 -140 920 -140 {}
N 920 -140 920 0 {}
N 920 0 940 0 {}
C {sym/pfet.sym} 1080 -60 0 0 {name=NC3P model=pmos_lvt l=21n nfin=8}
C {sym/nfet.sym} 1080 60 0 0 {name=NC3N model=nmos_lvt l=21n nfin=4}
N 1060 -60 1060 0 {}
N 1060 0 1060 60 {}
N 1100 -30 1100 0 {lab=en3}
N 1100 0 1100 30 {lab=en3}
N 1100 -90 1100 -340 {}
N 1100 90 1100 340 {}
C {lab_pin.sym} 1100 -60 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1100 60 0 1 {name=l16 lab=vss}
N 980 0 1020 0 {lab=enb3}
N 1020 0 1060 0 {lab=enb3}
N 1020 0 1020 240 {lab=enb3}
N 1100 0 1120 0 {lab=en3}
N 1120 0 1120 -240 {lab=en3}
N 1260 0 1340 0 {}
C {sym/pfet.sym} 1360 -60 0 0 {name=ND1P model=pmos_lvt l=21n nfin=2}
T {2 fins, as in dly_cell} 1330 130 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1360 60 0 0 {name=ND1N model=nmos_lvt l=21n nfin=2}
N 1340 -60 1340 0 {}
N 1340 0 1340 60 {}
N 1380 -30 1380 0 {}
N 1380 0 1380 30 {}
N 1380 -90 1380 -340 {}
N 1380 90 1380 340 {}
C {lab_pin.sym} 1380 -60 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1380 60 0 1 {name=l18 lab=vss}
C {sym/pfet.sym} 1470 -100 0 0 {name=NL01P model=pmos_lvt l=21n nfin=1}
T {1} 1520 -140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1470 100 0 0 {name=NL01N model=nmos_lvt l=21n nfin=1}
N 1380 0 1450 0 {lab=n1}
N 1450 0 1450 -100 {}
N 1450 0 1450 100 {}
N 1490 -130 1510 -130 {}
N 1510 -130 1510 -70 {}
N 1510 -70 1490 -70 {}
N 1510 -130 1510 -180 {lab=en0}
N 1490 70 1510 70 {}
N 1510 70 1510 130 {}
N 1510 130 1490 130 {}
N 1510 130 1510 180 {lab=enb0}
C {lab_pin.sym} 1490 -100 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1490 100 0 1 {name=l20 lab=vss}
C {sym/pfet.sym} 1560 -100 0 0 {name=NL11P model=pmos_lvt l=21n nfin=2}
T {2} 1610 -140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1560 100 0 0 {name=NL11N model=nmos_lvt l=21n nfin=2}
N 1450 0 1540 0 {lab=n1}
N 1540 0 1540 -100 {}
N 1540 0 1540 100 {}
N 1580 -130 1600 -130 {}
N 1600 -130 1600 -70 {}
N 1600 -70 1580 -70 {}
N 1600 -130 1600 -200 {lab=en1}
N 1580 70 1600 70 {}
N 1600 70 1600 130 {}
N 1600 130 1580 130 {}
N 1600 130 1600 200 {lab=enb1}
C {lab_pin.sym} 1580 -100 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1580 100 0 1 {name=l22 lab=vss}
C {sym/pfet.sym} 1650 -100 0 0 {name=NL21P model=pmos_lvt l=21n nfin=3}
T {3} 1700 -140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1650 100 0 0 {name=NL21N model=nmos_lvt l=21n nfin=3}
N 1540 0 1630 0 {lab=n1}
N 1630 0 1630 -100 {}
N 1630 0 1630 100 {}
N 1670 -130 1690 -130 {}
N 1690 -130 1690 -70 {}
N 1690 -70 1670 -70 {}
N 1690 -130 1690 -220 {lab=en2}
N 1670 70 1690 70 {}
N 1690 70 1690 130 {}
N 1690 130 1670 130 {}
N 1690 130 1690 220 {lab=enb2}
C {lab_pin.sym} 1670 -100 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1670 100 0 1 {name=l24 lab=vss}
C {sym/pfet.sym} 1740 -100 0 0 {name=NL31P model=pmos_lvt l=21n nfin=6}
T {6} 1790 -140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1740 100 0 0 {name=NL31N model=nmos_lvt l=21n nfin=6}
N 1630 0 1720 0 {lab=n1}
N 1720 0 1720 -100 {}
N 1720 0 1720 100 {}
N 1760 -130 1780 -130 {}
N 1780 -130 1780 -70 {}
N 1780 -70 1760 -70 {}
N 1780 -130 1780 -240 {lab=en3}
N 1760 70 1780 70 {}
N 1780 70 1780 130 {}
N 1780 130 1760 130 {}
N 1780 130 1780 240 {lab=enb3}
C {lab_pin.sym} 1760 -100 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1760 100 0 1 {name=l26 lab=vss}
N 1720 0 1870 0 {lab=n1}
C {sym/pfet.sym} 1890 -60 0 0 {name=ND2P model=pmos_lvt l=21n nfin=2}
C {sym/nfet.sym} 1890 60 0 0 {name=ND2N model=nmos_lvt l=21n nfin=2}
N 1870 -60 1870 0 {}
N 1870 0 1870 60 {}
N 1910 -30 1910 0 {}
N 1910 0 1910 30 {}
N 1910 -90 1910 -340 {}
N 1910 90 1910 340 {}
C {lab_pin.sym} 1910 -60 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1910 60 0 1 {name=l28 lab=vss}
C {sym/pfet.sym} 2000 -100 0 0 {name=NL02P model=pmos_lvt l=21n nfin=1}
T {1} 2050 -140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2000 100 0 0 {name=NL02N model=nmos_lvt l=21n nfin=1}
N 1910 0 1980 0 {lab=n2}
N 1980 0 1980 -100 {}
N 1980 0 1980 100 {}
N 2020 -130 2040 -130 {}
N 2040 -130 2040 -70 {}
N 2040 -70 2020 -70 {}
N 2040 -130 2040 -180 {lab=en0}
N 2020 70 2040 70 {}
N 2040 70 2040 130 {}
N 2040 130 2020 130 {}
N 2040 130 2040 180 {lab=enb0}
C {lab_pin.sym} 2020 -100 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 2020 100 0 1 {name=l30 lab=vss}
C {sym/pfet.sym} 2090 -100 0 0 {name=NL12P model=pmos_lvt l=21n nfin=1}
T {1} 2140 -140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2090 100 0 0 {name=NL12N model=nmos_lvt l=21n nfin=1}
N 1980 0 2070 0 {lab=n2}
N 2070 0 2070 -100 {}
N 2070 0 2070 100 {}
N 2110 -130 2130 -130 {}
N 2130 -130 2130 -70 {}
N 2130 -70 2110 -70 {}
N 2130 -130 2130 -200 {lab=en1}
N 2110 70 2130 70 {}
N 2130 70 2130 130 {}
N 2130 130 2110 130 {}
N 2130 130 2130 200 {lab=enb1}
C {lab_pin.sym} 2110 -100 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2110 100 0 1 {name=l32 lab=vss}
C {sym/pfet.sym} 2180 -100 0 0 {name=NL22P model=pmos_lvt l=21n nfin=3}
T {3} 2230 -140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2180 100 0 0 {name=NL22N model=nmos_lvt l=21n nfin=3}
N 2070 0 2160 0 {lab=n2}
N 2160 0 2160 -100 {}
N 2160 0 2160 100 {}
N 2200 -130 2220 -130 {}
N 2220 -130 2220 -70 {}
N 2220 -70 2200 -70 {}
N 2220 -130 2220 -220 {lab=en2}
N 2200 70 2220 70 {}
N 2220 70 2220 130 {}
N 2220 130 2200 130 {}
N 2220 130 2220 220 {lab=enb2}
C {lab_pin.sym} 2200 -100 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 2200 100 0 1 {name=l34 lab=vss}
C {sym/pfet.sym} 2270 -100 0 0 {name=NL32P model=pmos_lvt l=21n nfin=5}
T {5} 2320 -140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2270 100 0 0 {name=NL32N model=nmos_lvt l=21n nfin=5}
N 2160 0 2250 0 {lab=n2}
N 2250 0 2250 -100 {}
N 2250 0 2250 100 {}
N 2290 -130 2310 -130 {}
N 2310 -130 2310 -70 {}
N 2310 -70 2290 -70 {}
N 2310 -130 2310 -240 {lab=en3}
N 2290 70 2310 70 {}
N 2310 70 2310 130 {}
N 2310 130 2290 130 {}
N 2310 130 2310 240 {lab=enb3}
C {lab_pin.sym} 2290 -100 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 2290 100 0 1 {name=l36 lab=vss}
N 2250 0 2400 0 {lab=n2}
C {sym/pfet.sym} 2420 -60 0 0 {name=ND3P model=pmos_lvt l=21n nfin=2}
C {sym/nfet.sym} 2420 60 0 0 {name=ND3N model=nmos_lvt l=21n nfin=2}
N 2400 -60 2400 0 {}
N 2400 0 2400 60 {}
N 2440 -30 2440 0 {}
N 2440 0 2440 30 {}
N 2440 -90 2440 -340 {}
N 2440 90 2440 340 {}
C {lab_pin.sym} 2440 -60 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 2440 60 0 1 {name=l38 lab=vss}
C {sym/pfet.sym} 2530 -100 0 0 {name=NL13P model=pmos_lvt l=21n nfin=1}
T {1} 2580 -140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2530 100 0 0 {name=NL13N model=nmos_lvt l=21n nfin=1}
N 2440 0 2510 0 {}
N 2510 0 2510 -100 {}
N 2510 0 2510 100 {}
N 2550 -130 2570 -130 {}
N 2570 -130 2570 -70 {}
N 2570 -70 2550 -70 {}
N 2570 -130 2570 -200 {lab=en1}
N 2550 70 2570 70 {}
N 2570 70 2570 130 {}
N 2570 130 2550 130 {}
N 2570 130 2570 200 {lab=enb1}
C {lab_pin.sym} 2550 -100 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 2550 100 0 1 {name=l40 lab=vss}
C {sym/pfet.sym} 2620 -100 0 0 {name=NL23P model=pmos_lvt l=21n nfin=2}
T {2} 2670 -140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2620 100 0 0 {name=NL23N model=nmos_lvt l=21n nfin=2}
N 2510 0 2600 0 {}
N 2600 0 2600 -100 {}
N 2600 0 2600 100 {}
N 2640 -130 2660 -130 {}
N 2660 -130 2660 -70 {}
N 2660 -70 2640 -70 {}
N 2660 -130 2660 -220 {lab=en2}
N 2640 70 2660 70 {}
N 2660 70 2660 130 {}
N 2660 130 2640 130 {}
N 2660 130 2660 220 {lab=enb2}
C {lab_pin.sym} 2640 -100 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 2640 100 0 1 {name=l42 lab=vss}
C {sym/pfet.sym} 2710 -100 0 0 {name=NL33P model=pmos_lvt l=21n nfin=5}
T {5} 2760 -140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2710 100 0 0 {name=NL33N model=nmos_lvt l=21n nfin=5}
N 2600 0 2690 0 {}
N 2690 0 2690 -100 {}
N 2690 0 2690 100 {}
N 2730 -130 2750 -130 {}
N 2750 -130 2750 -70 {}
N 2750 -70 2730 -70 {}
N 2750 -130 2750 -240 {lab=en3}
N 2730 70 2750 70 {}
N 2750 70 2750 130 {}
N 2750 130 2730 130 {}
N 2750 130 2750 240 {lab=enb3}
C {lab_pin.sym} 2730 -100 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2730 100 0 1 {name=l44 lab=vss}
N 2690 0 2820 0 {}
N 220 -180 1510 -180 {lab=en0}
N 1510 -180 2040 -180 {lab=en0}
N 120 180 1510 180 {lab=enb0}
N 1510 180 2040 180 {lab=enb0}
N 520 -200 1600 -200 {lab=en1}
N 1600 -200 2130 -200 {lab=en1}
N 2130 -200 2570 -200 {lab=en1}
N 420 200 1600 200 {lab=enb1}
N 1600 200 2130 200 {lab=enb1}
N 2130 200 2570 200 {lab=enb1}
N 820 -220 1690 -220 {lab=en2}
N 1690 -220 2220 -220 {lab=en2}
N 2220 -220 2660 -220 {lab=en2}
N 720 220 1690 220 {lab=enb2}
N 1690 220 2220 220 {lab=enb2}
N 2220 220 2660 220 {lab=enb2}
N 1120 -240 1780 -240 {lab=en3}
N 1780 -240 2310 -240 {lab=en3}
N 2310 -240 2750 -240 {lab=en3}
N 1020 240 1780 240 {lab=enb3}
N 1780 240 2310 240 {lab=enb3}
N 2310 240 2750 240 {lab=enb3}
N -40 -340 80 -340 {}
N 80 -340 200 -340 {}
N 200 -340 380 -340 {}
N 380 -340 500 -340 {}
N 500 -340 680 -340 {}
N 680 -340 800 -340 {}
N 800 -340 980 -340 {}
N 980 -340 1100 -340 {}
N 1100 -340 1380 -340 {}
N 1380 -340 1910 -340 {}
N 1910 -340 2440 -340 {}
N -40 340 80 340 {}
N 80 340 200 340 {}
N 200 340 380 340 {}
N 380 340 500 340 {}
N 500 340 680 340 {}
N 680 340 800 340 {}
N 800 340 980 340 {}
N 980 340 1100 340 {}
N 1100 340 1380 340 {}
N 1380 340 1910 340 {}
N 1910 340 2440 340 {}
