v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 -400 100 -400 {}
N 100 -400 270 -400 {}
N 270 -400 440 -400 {}
N 440 -400 610 -400 {}
N 610 -400 780 -400 {}
N 780 -400 950 -400 {}
N 950 -400 1120 -400 {}
N 1120 -400 1290 -400 {}
N 1290 -400 1460 -400 {}
N 1460 -400 1630 -400 {}
N 1630 -400 1800 -400 {}
N 1800 -400 1970 -400 {}
N 1970 -400 2140 -400 {}
N -100 400 100 400 {}
N 100 400 270 400 {}
N 270 400 440 400 {}
N 440 400 610 400 {}
N 610 400 780 400 {}
N 780 400 950 400 {}
N 950 400 1120 400 {}
N 1120 400 1290 400 {}
N 1290 400 1460 400 {}
N 1460 400 1630 400 {}
N 1630 400 1800 400 {}
N 1800 400 1970 400 {}
N 1970 400 2140 400 {}
N 100 -260 120 -260 {}
N 120 -290 120 -260 {}
N 100 -290 120 -290 {}
N 100 -100 120 -100 {}
N 120 -100 120 -70 {}
N 100 -70 120 -70 {}
N 100 -400 100 -290 {}
N 100 -70 100 400 {}
N 100 -230 100 -180 {}
N 100 -180 100 -130 {}
N 60 -260 60 -180 {}
N 60 -180 60 -100 {}
N 20 -180 60 -180 {}
N 100 -180 130 -180 {}
N 130 -180 130 -120 {}
N 130 -120 130 70 {}
N 130 70 130 90 {}
N 190 70 190 90 {}
N 130 70 190 70 {}
N 160 80 160 90 {}
N 270 -260 290 -260 {}
N 290 -290 290 -260 {}
N 270 -290 290 -290 {}
N 270 -100 290 -100 {}
N 290 -100 290 -70 {}
N 270 -70 290 -70 {}
N 270 -400 270 -290 {}
N 270 -70 270 400 {}
N 270 -230 270 -180 {}
N 270 -180 270 -130 {}
N 230 -260 230 -180 {}
N 230 -180 230 -100 {}
N 190 -180 230 -180 {}
N 270 -180 300 -180 {}
N 300 -180 300 -120 {}
N 300 -120 300 70 {}
N 300 70 300 90 {}
N 360 70 360 90 {}
N 300 70 360 70 {}
N 330 80 330 90 {}
N 440 -260 460 -260 {}
N 460 -290 460 -260 {}
N 440 -290 460 -290 {}
N 440 -100 460 -100 {}
N 460 -100 460 -70 {}
N 440 -70 460 -70 {}
N 440 -400 440 -290 {}
N 440 -70 440 400 {}
N 440 -230 440 -180 {}
N 440 -180 440 -130 {}
N 400 -260 400 -180 {}
N 400 -180 400 -100 {}
N 360 -180 400 -180 {}
N 440 -180 470 -180 {}
N 470 -180 470 -120 {}
N 470 -120 470 70 {}
N 470 70 470 90 {}
N 530 70 530 90 {}
N 470 70 530 70 {}
N 500 80 500 90 {}
N 610 -260 630 -260 {}
N 630 -290 630 -260 {}
N 610 -290 630 -290 {}
N 610 -100 630 -100 {}
N 630 -100 630 -70 {}
N 610 -70 630 -70 {}
N 610 -400 610 -290 {}
N 610 -70 610 400 {}
N 610 -230 610 -180 {}
N 610 -180 610 -130 {}
N 570 -260 570 -180 {}
N 570 -180 570 -100 {}
N 530 -180 570 -180 {}
N 610 -180 640 -180 {}
N 640 -180 640 -120 {}
N 640 -120 640 70 {}
N 640 70 640 90 {}
N 700 70 700 90 {}
N 640 70 700 70 {}
N 670 80 670 90 {}
N 780 -260 800 -260 {}
N 800 -290 800 -260 {}
N 780 -290 800 -290 {}
N 780 -100 800 -100 {}
N 800 -100 800 -70 {}
N 780 -70 800 -70 {}
N 780 -400 780 -290 {}
N 780 -70 780 400 {}
N 780 -230 780 -180 {}
N 780 -180 780 -130 {}
N 740 -260 740 -180 {}
N 740 -180 740 -100 {}
N 700 -180 740 -180 {}
N 780 -180 810 -180 {}
N 810 -180 810 -120 {}
N 810 -120 810 70 {}
N 810 70 810 90 {}
N 870 70 870 90 {}
N 810 70 870 70 {}
N 840 80 840 90 {}
N 950 -260 970 -260 {}
N 970 -290 970 -260 {}
N 950 -290 970 -290 {}
N 950 -100 970 -100 {}
N 970 -100 970 -70 {}
N 950 -70 970 -70 {}
N 950 -400 950 -290 {}
N 950 -70 950 400 {}
N 950 -230 950 -180 {}
N 950 -180 950 -130 {}
N 910 -260 910 -180 {}
N 910 -180 910 -100 {}
N 890 -180 910 -180 {}
N 950 -180 980 -180 {}
N 980 -180 980 -120 {}
N 980 -120 980 70 {}
N 980 70 980 90 {}
N 1040 70 1040 90 {}
N 980 70 1040 70 {}
N 1010 80 1010 90 {}
N 1120 -260 1140 -260 {}
N 1140 -290 1140 -260 {}
N 1120 -290 1140 -290 {}
N 1120 -100 1140 -100 {}
N 1140 -100 1140 -70 {}
N 1120 -70 1140 -70 {}
N 1120 -400 1120 -290 {}
N 1120 -70 1120 400 {}
N 1120 -230 1120 -180 {}
N 1120 -180 1120 -130 {}
N 1080 -260 1080 -180 {}
N 1080 -180 1080 -100 {}
N 1040 -180 1080 -180 {}
N 1120 -180 1150 -180 {}
N 1150 -180 1150 -120 {}
N 1150 -120 1150 70 {}
N 1150 70 1150 90 {}
N 1210 70 1210 90 {}
N 1150 70 1210 70 {}
N 1180 80 1180 90 {}
N 1290 -260 1310 -260 {}
N 1310 -290 1310 -260 {}
N 1290 -290 1310 -290 {}
N 1290 -100 1310 -100 {}
N 1310 -100 1310 -70 {}
N 1290 -70 1310 -70 {}
N 1290 -400 1290 -290 {}
N 1290 -70 1290 400 {}
N 1290 -230 1290 -180 {}
N 1290 -180 1290 -130 {}
N 1250 -260 1250 -180 {}
N 1250 -180 1250 -100 {}
N 1230 -180 1250 -180 {}
N 1290 -180 1320 -180 {}
N 1320 -180 1320 -120 {}
N 1320 -120 1320 70 {}
N 1320 70 1320 90 {}
N 1380 70 1380 90 {}
N 1320 70 1380 70 {}
N 1350 80 1350 90 {}
N 1460 -260 1480 -260 {}
N 1480 -290 1480 -260 {}
N 1460 -290 1480 -290 {}
N 1460 -100 1480 -100 {}
N 1480 -100 1480 -70 {}
N 1460 -70 1480 -70 {}
N 1460 -400 1460 -290 {}
N 1460 -70 1460 400 {}
N 1460 -230 1460 -180 {}
N 1460 -180 1460 -130 {}
N 1420 -260 1420 -180 {}
N 1420 -180 1420 -100 {}
N 1400 -180 1420 -180 {}
N 1460 -180 1490 -180 {}
N 1490 -180 1490 -120 {}
N 1490 -120 1490 70 {}
N 1490 70 1490 90 {}
N 1550 70 1550 90 {}
N 1490 70 1550 70 {}
N 1520 80 1520 90 {}
N 1630 -260 1650 -260 {}
N 1650 -290 1650 -260 {}
N 1630 -290 1650 -290 {}
N 1630 -100 1650 -100 {}
N 1650 -100 1650 -70 {}
N 1630 -70 1650 -70 {}
N 1630 -400 1630 -290 {}
N 1630 -70 1630 400 {}
N 1630 -230 1630 -180 {}
N 1630 -180 1630 -130 {}
N 1590 -260 1590 -180 {}
N 1590 -180 1590 -100 {}
N 1570 -180 1590 -180 {}
N 1630 -180 1660 -180 {}
N 1660 -180 1660 -120 {}
N 1660 -120 1660 70 {}
N 1660 70 1660 90 {}
N 1720 70 1720 90 {}
N 1660 70 1720 70 {}
N 1690 80 1690 90 {}
N 1800 -260 1820 -260 {}
N 1820 -290 1820 -260 {}
N 1800 -290 1820 -290 {}
N 1800 -100 1820 -100 {}
N 1820 -100 1820 -70 {}
N 1800 -70 1820 -70 {}
N 1800 -400 1800 -290 {}
N 1800 -70 1800 400 {}
N 1800 -230 1800 -180 {}
N 1800 -180 1800 -130 {}
N 1760 -260 1760 -180 {}
N 1760 -180 1760 -100 {}
N 1740 -180 1760 -180 {}
N 1800 -180 1830 -180 {}
N 1830 -180 1830 -120 {}
N 1830 -120 1830 70 {}
N 1830 70 1830 90 {}
N 1890 70 1890 90 {}
N 1830 70 1890 70 {}
N 1860 80 1860 90 {}
N 1970 -260 1990 -260 {}
N 1990 -290 1990 -260 {}
N 1970 -290 1990 -290 {}
N 1970 -100 1990 -100 {}
N 1990 -100 1990 -70 {}
N 1970 -70 1990 -70 {}
N 1970 -400 1970 -290 {}
N 1970 -70 1970 400 {}
N 1970 -230 1970 -180 {}
N 1970 -180 1970 -130 {}
N 1930 -260 1930 -180 {}
N 1930 -180 1930 -100 {}
N 1910 -180 1930 -180 {}
N 1970 -180 2000 -180 {}
N 2000 -180 2000 -120 {}
N 2000 -120 2000 70 {}
N 2000 70 2000 90 {}
N 2060 70 2060 90 {}
N 2000 70 2060 70 {}
N 2030 80 2030 90 {}
N 160 130 160 150 {}
N 330 130 330 150 {}
N 500 130 500 150 {}
N 670 130 670 150 {}
N 840 130 840 150 {}
N 1010 130 1010 150 {}
N 60 150 160 150 {}
N 160 150 330 150 {}
N 330 150 500 150 {}
N 500 150 670 150 {}
N 670 150 840 150 {}
N 840 150 1010 150 {}
N 1180 130 1180 150 {}
N 1350 130 1350 150 {}
N 1520 130 1520 150 {}
N 1690 130 1690 150 {}
N 1860 130 1860 150 {}
N 2030 130 2030 150 {}
N 1180 150 1350 150 {}
N 1350 150 1520 150 {}
N 1520 150 1690 150 {}
N 1690 150 1860 150 {}
N 1860 150 2030 150 {}
N 2030 150 2130 150 {}
C {iopin.sym} 60 150 2 0 {name=p39 lab=midp}
C {iopin.sym} 2130 150 0 0 {name=p40 lab=midn}
C {ipin.sym} 20 -180 0 0 {name=p3 lab=t0}
C {ipin.sym} 190 -180 0 0 {name=p6 lab=t1}
C {ipin.sym} 360 -180 0 0 {name=p9 lab=t2}
C {ipin.sym} 530 -180 0 0 {name=p12 lab=t3}
C {ipin.sym} 700 -180 0 0 {name=p15 lab=t4}
C {ipin.sym} 1040 -180 0 0 {name=p21 lab=t5}
C {iopin.sym} -100 -400 2 0 {name=p1 lab=vdd}
C {iopin.sym} -100 400 2 0 {name=p2 lab=vss}
T {Offset trim: MOS capacitors on the StrongARM's first-stage nodes, two's complement} -100 -540 0 0 0.3 0.3 {}
T {A bit at 1 pulls its plate low, so the capacitor inverts and slows its node: t0 to t4 load midp,} -100 -495 0 0 0.2 0.2 {}
T {the sign bit t5 loads midn with 32 units. The dummy holds the sixth midp segment off.} -100 -470 0 0 0.2 0.2 {}
T {unit: 3 fins of slvt, which stays inverted over most of the node's fall;} -100 -445 0 0 0.2 0.2 {}
T {each plate driver has 6 fins a unit weight, so the plate holds while the node falls} -100 -420 0 0 0.2 0.2 {}
C {sym/pfet.sym} 80 -260 0 0 {name=N1 model=pmos_lvt l=21n nfin=6}
C {sym/nfet.sym} 80 -100 0 0 {name=N2 model=nmos_lvt l=21n nfin=6}
C {sym/nfet.sym} 160 110 3 0 {name=N3 model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 160 80 3 0 {name=l4 lab=vss}
C {lab_wire.sym} 130 -120 0 0 {name=l5 lab=platep0}
T {1 unit, driver 6} 140 180 0 0 0.17 0.17 {}
C {sym/pfet.sym} 250 -260 0 0 {name=N4 model=pmos_lvt l=21n nfin=6}
C {sym/nfet.sym} 250 -100 0 0 {name=N5 model=nmos_lvt l=21n nfin=6}
C {sym/nfet.sym} 330 110 3 0 {name=N6 model=nmos_slvt l=21n nfin=6}
C {lab_pin.sym} 330 80 3 0 {name=l7 lab=vss}
C {lab_wire.sym} 300 -120 0 0 {name=l8 lab=platep1}
T {2 units, driver 6} 310 180 0 0 0.17 0.17 {}
C {sym/pfet.sym} 420 -260 0 0 {name=N7 model=pmos_lvt l=21n nfin=6}
C {sym/nfet.sym} 420 -100 0 0 {name=N8 model=nmos_lvt l=21n nfin=6}
C {sym/nfet.sym} 500 110 3 0 {name=N9 model=nmos_slvt l=21n nfin=12}
C {lab_pin.sym} 500 80 3 0 {name=l10 lab=vss}
C {lab_wire.sym} 470 -120 0 0 {name=l11 lab=platep2}
T {4 units, driver 6} 480 180 0 0 0.17 0.17 {}
C {sym/pfet.sym} 590 -260 0 0 {name=N10 model=pmos_lvt l=21n nfin=12}
C {sym/nfet.sym} 590 -100 0 0 {name=N11 model=nmos_lvt l=21n nfin=12}
C {sym/nfet.sym} 670 110 3 0 {name=N12 model=nmos_slvt l=21n nfin=24}
C {lab_pin.sym} 670 80 3 0 {name=l13 lab=vss}
C {lab_wire.sym} 640 -120 0 0 {name=l14 lab=platep3}
T {8 units, driver 12} 650 180 0 0 0.17 0.17 {}
C {sym/pfet.sym} 760 -260 0 0 {name=N13 model=pmos_lvt l=21n nfin=24}
C {sym/nfet.sym} 760 -100 0 0 {name=N14 model=nmos_lvt l=21n nfin=24}
C {sym/nfet.sym} 840 110 3 0 {name=N15 model=nmos_slvt l=21n nfin=48}
C {lab_pin.sym} 840 80 3 0 {name=l16 lab=vss}
C {lab_wire.sym} 810 -120 0 0 {name=l17 lab=platep4}
T {16 units, driver 24} 820 180 0 0 0.17 0.17 {}
C {sym/pfet.sym} 930 -260 0 0 {name=N16 model=pmos_lvt l=21n nfin=6}
C {sym/nfet.sym} 930 -100 0 0 {name=N17 model=nmos_lvt l=21n nfin=6}
C {lab_pin.sym} 890 -180 2 0 {name=l18 lab=vss}
C {sym/nfet.sym} 1010 110 3 0 {name=N18 model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 1010 80 3 0 {name=l19 lab=vss}
C {lab_wire.sym} 980 -120 0 0 {name=l20 lab=platep5}
T {1 unit, driver 6} 990 180 0 0 0.17 0.17 {}
C {sym/pfet.sym} 1100 -260 0 0 {name=N19 model=pmos_lvt l=21n nfin=6}
C {sym/nfet.sym} 1100 -100 0 0 {name=N20 model=nmos_lvt l=21n nfin=6}
C {sym/nfet.sym} 1180 110 3 0 {name=N21 model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 1180 80 3 0 {name=l22 lab=vss}
C {lab_wire.sym} 1150 -120 0 0 {name=l23 lab=platen0}
T {1 unit, driver 6} 1160 180 0 0 0.17 0.17 {}
C {sym/pfet.sym} 1270 -260 0 0 {name=N22 model=pmos_lvt l=21n nfin=6}
C {sym/nfet.sym} 1270 -100 0 0 {name=N23 model=nmos_lvt l=21n nfin=6}
C {lab_pin.sym} 1230 -180 2 0 {name=l24 lab=t5}
C {sym/nfet.sym} 1350 110 3 0 {name=N24 model=nmos_slvt l=21n nfin=6}
C {lab_pin.sym} 1350 80 3 0 {name=l25 lab=vss}
C {lab_wire.sym} 1320 -120 0 0 {name=l26 lab=platen1}
T {2 units, driver 6} 1330 180 0 0 0.17 0.17 {}
C {sym/pfet.sym} 1440 -260 0 0 {name=N25 model=pmos_lvt l=21n nfin=6}
C {sym/nfet.sym} 1440 -100 0 0 {name=N26 model=nmos_lvt l=21n nfin=6}
C {lab_pin.sym} 1400 -180 2 0 {name=l27 lab=t5}
C {sym/nfet.sym} 1520 110 3 0 {name=N27 model=nmos_slvt l=21n nfin=12}
C {lab_pin.sym} 1520 80 3 0 {name=l28 lab=vss}
C {lab_wire.sym} 1490 -120 0 0 {name=l29 lab=platen2}
T {4 units, driver 6} 1500 180 0 0 0.17 0.17 {}
C {sym/pfet.sym} 1610 -260 0 0 {name=N28 model=pmos_lvt l=21n nfin=12}
C {sym/nfet.sym} 1610 -100 0 0 {name=N29 model=nmos_lvt l=21n nfin=12}
C {lab_pin.sym} 1570 -180 2 0 {name=l30 lab=t5}
C {sym/nfet.sym} 1690 110 3 0 {name=N30 model=nmos_slvt l=21n nfin=24}
C {lab_pin.sym} 1690 80 3 0 {name=l31 lab=vss}
C {lab_wire.sym} 1660 -120 0 0 {name=l32 lab=platen3}
T {8 units, driver 12} 1670 180 0 0 0.17 0.17 {}
C {sym/pfet.sym} 1780 -260 0 0 {name=N31 model=pmos_lvt l=21n nfin=24}
C {sym/nfet.sym} 1780 -100 0 0 {name=N32 model=nmos_lvt l=21n nfin=24}
C {lab_pin.sym} 1740 -180 2 0 {name=l33 lab=t5}
C {sym/nfet.sym} 1860 110 3 0 {name=N33 model=nmos_slvt l=21n nfin=48}
C {lab_pin.sym} 1860 80 3 0 {name=l34 lab=vss}
C {lab_wire.sym} 1830 -120 0 0 {name=l35 lab=platen4}
T {16 units, driver 24} 1840 180 0 0 0.17 0.17 {}
C {sym/pfet.sym} 1950 -260 0 0 {name=N34 model=pmos_lvt l=21n nfin=6}
C {sym/nfet.sym} 1950 -100 0 0 {name=N35 model=nmos_lvt l=21n nfin=6}
C {lab_pin.sym} 1910 -180 2 0 {name=l36 lab=t5}
C {sym/nfet.sym} 2030 110 3 0 {name=N36 model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 2030 80 3 0 {name=l37 lab=vss}
C {lab_wire.sym} 2000 -120 0 0 {name=l38 lab=platen5}
T {1 unit, driver 6} 2010 180 0 0 0.17 0.17 {}
