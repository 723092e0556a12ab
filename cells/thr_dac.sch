v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -700 -400 5300 -400 {}
N -700 700 5300 700 {}
N -700 0 4800 0 {}
N -700 0 -700 700 {}
N -760 -400 -700 -400 {}
N -760 700 -700 700 {}
N 220 -400 220 -290 {}
N 220 -260 240 -260 {}
N 240 -290 240 -260 {}
N 220 -290 240 -290 {}
N 220 -100 240 -100 {}
N 240 -100 240 -70 {}
N 220 -70 240 -70 {}
N 220 -70 220 0 {}
N 220 -230 220 -180 {}
N 220 -180 220 -130 {}
N 180 -260 180 -180 {}
N 180 -180 180 -100 {}
N 520 -400 520 -290 {}
N 520 -260 540 -260 {}
N 540 -290 540 -260 {}
N 520 -290 540 -290 {}
N 520 -100 540 -100 {}
N 540 -100 540 -70 {}
N 520 -70 540 -70 {}
N 520 -70 520 0 {}
N 520 -230 520 -180 {}
N 520 -180 520 -130 {}
N 480 -260 480 -180 {}
N 480 -180 480 -100 {}
N 100 -180 180 -180 {}
N 220 -180 280 -180 {}
N 280 -180 480 -180 {}
N 280 -180 280 380 {}
N 280 440 280 500 {}
N 520 -180 580 -180 {}
N 580 -180 580 180 {}
N 580 240 580 300 {}
N 820 -400 820 -290 {}
N 820 -260 840 -260 {}
N 840 -290 840 -260 {}
N 820 -290 840 -290 {}
N 820 -100 840 -100 {}
N 840 -100 840 -70 {}
N 820 -70 840 -70 {}
N 820 -70 820 0 {}
N 820 -230 820 -180 {}
N 820 -180 820 -130 {}
N 780 -260 780 -180 {}
N 780 -180 780 -100 {}
N 1120 -400 1120 -290 {}
N 1120 -260 1140 -260 {}
N 1140 -290 1140 -260 {}
N 1120 -290 1140 -290 {}
N 1120 -100 1140 -100 {}
N 1140 -100 1140 -70 {}
N 1120 -70 1140 -70 {}
N 1120 -70 1120 0 {}
N 1120 -230 1120 -180 {}
N 1120 -180 1120 -130 {}
N 1080 -260 1080 -180 {}
N 1080 -180 1080 -100 {}
N 700 -180 780 -180 {}
N 820 -180 880 -180 {}
N 880 -180 1080 -180 {}
N 880 -180 880 380 {}
N 880 440 880 500 {}
N 1120 -180 1180 -180 {}
N 1180 -180 1180 180 {}
N 1180 240 1180 300 {}
N 1420 -400 1420 -290 {}
N 1420 -260 1440 -260 {}
N 1440 -290 1440 -260 {}
N 1420 -290 1440 -290 {}
N 1420 -100 1440 -100 {}
N 1440 -100 1440 -70 {}
N 1420 -70 1440 -70 {}
N 1420 -70 1420 0 {}
N 1420 -230 1420 -180 {}
N 1420 -180 1420 -130 {}
N 1380 -260 1380 -180 {}
N 1380 -180 1380 -100 {}
N 1720 -400 1720 -290 {}
N 1720 -260 1740 -260 {}
N 1740 -290 1740 -260 {}
N 1720 -290 1740 -290 {}
N 1720 -100 1740 -100 {}
N 1740 -100 1740 -70 {}
N 1720 -70 1740 -70 {}
N 1720 -70 1720 0 {}
N 1720 -230 1720 -180 {}
N 1720 -180 1720 -130 {}
N 1680 -260 1680 -180 {}
N 1680 -180 1680 -100 {}
N 1300 -180 1380 -180 {}
N 1420 -180 1480 -180 {}
N 1480 -180 1680 -180 {}
N 1480 -180 1480 380 {}
N 1480 440 1480 500 {}
N 1720 -180 1780 -180 {}
N 1780 -180 1780 180 {}
N 1780 240 1780 300 {}
N 2020 -400 2020 -290 {}
N 2020 -260 2040 -260 {}
N 2040 -290 2040 -260 {}
N 2020 -290 2040 -290 {}
N 2020 -100 2040 -100 {}
N 2040 -100 2040 -70 {}
N 2020 -70 2040 -70 {}
N 2020 -70 2020 0 {}
N 2020 -230 2020 -180 {}
N 2020 -180 2020 -130 {}
N 1980 -260 1980 -180 {}
N 1980 -180 1980 -100 {}
N 2320 -400 2320 -290 {}
N 2320 -260 2340 -260 {}
N 2340 -290 2340 -260 {}
N 2320 -290 2340 -290 {}
N 2320 -100 2340 -100 {}
N 2340 -100 2340 -70 {}
N 2320 -70 2340 -70 {}
N 2320 -70 2320 0 {}
N 2320 -230 2320 -180 {}
N 2320 -180 2320 -130 {}
N 2280 -260 2280 -180 {}
N 2280 -180 2280 -100 {}
N 1900 -180 1980 -180 {}
N 2020 -180 2080 -180 {}
N 2080 -180 2280 -180 {}
N 2080 -180 2080 380 {}
N 2080 440 2080 500 {}
N 2320 -180 2380 -180 {}
N 2380 -180 2380 180 {}
N 2380 240 2380 300 {}
N 2620 -400 2620 -290 {}
N 2620 -260 2640 -260 {}
N 2640 -290 2640 -260 {}
N 2620 -290 2640 -290 {}
N 2620 -100 2640 -100 {}
N 2640 -100 2640 -70 {}
N 2620 -70 2640 -70 {}
N 2620 -70 2620 0 {}
N 2620 -230 2620 -180 {}
N 2620 -180 2620 -130 {}
N 2580 -260 2580 -180 {}
N 2580 -180 2580 -100 {}
N 2920 -400 2920 -290 {}
N 2920 -260 2940 -260 {}
N 2940 -290 2940 -260 {}
N 2920 -290 2940 -290 {}
N 2920 -100 2940 -100 {}
N 2940 -100 2940 -70 {}
N 2920 -70 2940 -70 {}
N 2920 -70 2920 0 {}
N 2920 -230 2920 -180 {}
N 2920 -180 2920 -130 {}
N 2880 -260 2880 -180 {}
N 2880 -180 2880 -100 {}
N 2500 -180 2580 -180 {}
N 2620 -180 2680 -180 {}
N 2680 -180 2880 -180 {}
N 2680 -180 2680 380 {}
N 2680 440 2680 500 {}
N 2920 -180 2980 -180 {}
N 2980 -180 2980 180 {}
N 2980 240 2980 300 {}
N 3220 -400 3220 -290 {}
N 3220 -260 3240 -260 {}
N 3240 -290 3240 -260 {}
N 3220 -290 3240 -290 {}
N 3220 -100 3240 -100 {}
N 3240 -100 3240 -70 {}
N 3220 -70 3240 -70 {}
N 3220 -70 3220 0 {}
N 3220 -230 3220 -180 {}
N 3220 -180 3220 -130 {}
N 3180 -260 3180 -180 {}
N 3180 -180 3180 -100 {}
N 3520 -400 3520 -290 {}
N 3520 -260 3540 -260 {}
N 3540 -290 3540 -260 {}
N 3520 -290 3540 -290 {}
N 3520 -100 3540 -100 {}
N 3540 -100 3540 -70 {}
N 3520 -70 3540 -70 {}
N 3520 -70 3520 0 {}
N 3520 -230 3520 -180 {}
N 3520 -180 3520 -130 {}
N 3480 -260 3480 -180 {}
N 3480 -180 3480 -100 {}
N 3100 -180 3180 -180 {}
N 3220 -180 3280 -180 {}
N 3280 -180 3480 -180 {}
N 3280 -180 3280 380 {}
N 3280 440 3280 500 {}
N 3520 -180 3580 -180 {}
N 3580 -180 3580 180 {}
N 3580 240 3580 300 {}
N 3820 -400 3820 -290 {}
N 3820 -260 3840 -260 {}
N 3840 -290 3840 -260 {}
N 3820 -290 3840 -290 {}
N 3820 -100 3840 -100 {}
N 3840 -100 3840 -70 {}
N 3820 -70 3840 -70 {}
N 3820 -70 3820 0 {}
N 3820 -230 3820 -180 {}
N 3820 -180 3820 -130 {}
N 3780 -260 3780 -180 {}
N 3780 -180 3780 -100 {}
N 4120 -400 4120 -290 {}
N 4120 -260 4140 -260 {}
N 4140 -290 4140 -260 {}
N 4120 -290 4140 -290 {}
N 4120 -100 4140 -100 {}
N 4140 -100 4140 -70 {}
N 4120 -70 4140 -70 {}
N 4120 -70 4120 0 {}
N 4120 -230 4120 -180 {}
N 4120 -180 4120 -130 {}
N 4080 -260 4080 -180 {}
N 4080 -180 4080 -100 {}
N 3700 -180 3780 -180 {}
N 3820 -180 3880 -180 {}
N 3880 -180 4080 -180 {}
N 3880 -180 3880 380 {}
N 3880 440 3880 500 {}
N 4120 -180 4180 -180 {}
N 4180 -180 4180 180 {}
N 4180 240 4180 300 {}
N 4420 -400 4420 -290 {}
N 4420 -260 4440 -260 {}
N 4440 -290 4440 -260 {}
N 4420 -290 4440 -290 {}
N 4420 -100 4440 -100 {}
N 4440 -100 4440 -70 {}
N 4420 -70 4440 -70 {}
N 4420 -70 4420 0 {}
N 4420 -230 4420 -180 {}
N 4420 -180 4420 -130 {}
N 4380 -260 4380 -180 {}
N 4380 -180 4380 -100 {}
N 4720 -400 4720 -290 {}
N 4720 -260 4740 -260 {}
N 4740 -290 4740 -260 {}
N 4720 -290 4740 -290 {}
N 4720 -100 4740 -100 {}
N 4740 -100 4740 -70 {}
N 4720 -70 4740 -70 {}
N 4720 -70 4720 0 {}
N 4720 -230 4720 -180 {}
N 4720 -180 4720 -130 {}
N 4680 -260 4680 -180 {}
N 4680 -180 4680 -100 {}
N 4300 -180 4380 -180 {}
N 4420 -180 4480 -180 {}
N 4480 -180 4680 -180 {}
N 4480 -180 4480 380 {}
N 4480 440 4480 500 {}
N 4720 -180 4780 -180 {}
N 4780 -180 4780 180 {}
N 4780 240 4780 300 {}
N 580 300 850 300 {}
N 910 300 1180 300 {}
N 280 500 550 500 {}
N 610 500 880 500 {}
N 1180 300 1450 300 {}
N 1510 300 1780 300 {}
N 880 500 1150 500 {}
N 1210 500 1480 500 {}
N 1780 300 2050 300 {}
N 2110 300 2380 300 {}
N 1480 500 1750 500 {}
N 1810 500 2080 500 {}
N 2380 300 2650 300 {}
N 2710 300 2980 300 {}
N 2080 500 2350 500 {}
N 2410 500 2680 500 {}
N 2980 300 3250 300 {}
N 3310 300 3580 300 {}
N 2680 500 2950 500 {}
N 3010 500 3280 500 {}
N 3580 300 3850 300 {}
N 3910 300 4180 300 {}
N 3280 500 3550 500 {}
N 3610 500 3880 500 {}
N 4180 300 4450 300 {}
N 4510 300 4780 300 {}
N 3880 500 4150 500 {}
N 4210 500 4480 500 {}
N -680 -400 -680 -290 {}
N -680 -260 -660 -260 {}
N -660 -290 -660 -260 {}
N -680 -290 -660 -290 {}
N -680 -100 -660 -100 {}
N -660 -100 -660 -70 {}
N -680 -70 -660 -70 {}
N -680 -70 -680 0 {}
N -680 -230 -680 -180 {}
N -680 -180 -680 -130 {}
N -720 -260 -720 -180 {}
N -720 -180 -720 -100 {}
N -760 -180 -720 -180 {}
N -680 -180 -620 -180 {}
N -620 -180 -620 180 {}
N -620 240 -620 300 {}
N -620 300 580 300 {}
N -380 -400 -380 -290 {}
N -380 -260 -360 -260 {}
N -360 -290 -360 -260 {}
N -380 -290 -360 -290 {}
N -380 -100 -360 -100 {}
N -360 -100 -360 -70 {}
N -380 -70 -360 -70 {}
N -380 -70 -380 0 {}
N -380 -230 -380 -180 {}
N -380 -180 -380 -130 {}
N -420 -260 -420 -180 {}
N -420 -180 -420 -100 {}
N -460 -180 -420 -180 {}
N -380 -180 -320 -180 {}
N -320 -180 -320 380 {}
N -320 440 -320 500 {}
N -320 500 280 500 {}
N 4780 300 5000 300 {}
N 5000 200 5000 300 {}
N 5000 300 5000 340 {}
N 5000 400 5000 700 {}
N 5000 320 5080 320 {}
N 5080 320 5080 340 {}
N 5080 400 5080 700 {}
N 5000 300 5160 300 {}
N 4480 500 5150 500 {}
N 5150 400 5150 500 {}
N 5150 500 5150 540 {}
N 5150 600 5150 700 {}
N 5150 520 5230 520 {}
N 5230 520 5230 540 {}
N 5230 600 5230 700 {}
N 5150 500 5310 500 {}
C {ipin.sym} 100 -180 0 0 {name=p3 lab=thr0}
C {ipin.sym} 700 -180 0 0 {name=p4 lab=thr1}
C {ipin.sym} 1300 -180 0 0 {name=p5 lab=thr2}
C {ipin.sym} 1900 -180 0 0 {name=p6 lab=thr3}
C {ipin.sym} 2500 -180 0 0 {name=p7 lab=thr4}
C {ipin.sym} 3100 -180 0 0 {name=p8 lab=thr5}
C {ipin.sym} 3700 -180 0 0 {name=p9 lab=thr6}
C {ipin.sym} 4300 -180 0 0 {name=p10 lab=thr7}
C {opin.sym} 5160 300 0 0 {name=p11 lab=refp}
C {opin.sym} 5310 500 0 0 {name=p12 lab=refn}
C {iopin.sym} -760 -400 2 0 {name=p1 lab=vdd}
C {iopin.sym} -760 700 2 0 {name=p2 lab=vss}
C {sym/pfet.sym} 200 -260 0 0 {name=N1 model=pmos_lvt l=21n nfin=8}
C {sym/nfet.sym} 200 -100 0 0 {name=N2 model=nmos_lvt l=21n nfin=6}
C {sym/pfet.sym} 500 -260 0 0 {name=N3 model=pmos_lvt l=21n nfin=8}
C {sym/nfet.sym} 500 -100 0 0 {name=N4 model=nmos_lvt l=21n nfin=6}
C {lab_wire.sym} 320 -180 0 0 {name=l1 lab=legn0}
C {sym/res.sym} 280 410 0 0 {name=R1 value=80k}
C {lab_wire.sym} 560 -180 0 0 {name=l2 lab=legp0}
C {sym/res.sym} 580 210 0 0 {name=R2 value=80k}
C {sym/pfet.sym} 800 -260 0 0 {name=N5 model=pmos_lvt l=21n nfin=8}
C {sym/nfet.sym} 800 -100 0 0 {name=N6 model=nmos_lvt l=21n nfin=6}
C {sym/pfet.sym} 1100 -260 0 0 {name=N7 model=pmos_lvt l=21n nfin=8}
C {sym/nfet.sym} 1100 -100 0 0 {name=N8 model=nmos_lvt l=21n nfin=6}
C {lab_wire.sym} 920 -180 0 0 {name=l3 lab=legn1}
C {sym/res.sym} 880 410 0 0 {name=R3 value=80k}
C {lab_wire.sym} 1160 -180 0 0 {name=l4 lab=legp1}
C {sym/res.sym} 1180 210 0 0 {name=R4 value=80k}
C {sym/pfet.sym} 1400 -260 0 0 {name=N9 model=pmos_lvt l=21n nfin=8}
C {sym/nfet.sym} 1400 -100 0 0 {name=N10 model=nmos_lvt l=21n nfin=6}
C {sym/pfet.sym} 1700 -260 0 0 {name=N11 model=pmos_lvt l=21n nfin=8}
C {sym/nfet.sym} 1700 -100 0 0 {name=N12 model=nmos_lvt l=21n nfin=6}
C {lab_wire.sym} 1520 -180 0 0 {name=l5 lab=legn2}
C {sym/res.sym} 1480 410 0 0 {name=R5 value=80k}
C {lab_wire.sym} 1760 -180 0 0 {name=l6 lab=legp2}
C {sym/res.sym} 1780 210 0 0 {name=R6 value=80k}
C {sym/pfet.sym} 2000 -260 0 0 {name=N13 model=pmos_lvt l=21n nfin=8}
C {sym/nfet.sym} 2000 -100 0 0 {name=N14 model=nmos_lvt l=21n nfin=6}
C {sym/pfet.sym} 2300 -260 0 0 {name=N15 model=pmos_lvt l=21n nfin=8}
C {sym/nfet.sym} 2300 -100 0 0 {name=N16 model=nmos_lvt l=21n nfin=6}
C {lab_wire.sym} 2120 -180 0 0 {name=l7 lab=legn3}
C {sym/res.sym} 2080 410 0 0 {name=R7 value=80k}
C {lab_wire.sym} 2360 -180 0 0 {name=l8 lab=legp3}
C {sym/res.sym} 2380 210 0 0 {name=R8 value=80k}
C {sym/pfet.sym} 2600 -260 0 0 {name=N17 model=pmos_lvt l=21n nfin=8}
C {sym/nfet.sym} 2600 -100 0 0 {name=N18 model=nmos_lvt l=21n nfin=6}
C {sym/pfet.sym} 2900 -260 0 0 {name=N19 model=pmos_lvt l=21n nfin=8}
C {sym/nfet.sym} 2900 -100 0 0 {name=N20 model=nmos_lvt l=21n nfin=6}
C {lab_wire.sym} 2720 -180 0 0 {name=l9 lab=legn4}
C {sym/res.sym} 2680 410 0 0 {name=R9 value=80k}
C {lab_wire.sym} 2960 -180 0 0 {name=l10 lab=legp4}
C {sym/res.sym} 2980 210 0 0 {name=R10 value=80k}
C {sym/pfet.sym} 3200 -260 0 0 {name=N21 model=pmos_lvt l=21n nfin=8}
C {sym/nfet.sym} 3200 -100 0 0 {name=N22 model=nmos_lvt l=21n nfin=6}
C {sym/pfet.sym} 3500 -260 0 0 {name=N23 model=pmos_lvt l=21n nfin=8}
C {sym/nfet.sym} 3500 -100 0 0 {name=N24 model=nmos_lvt l=21n nfin=6}
C {lab_wire.sym} 3320 -180 0 0 {name=l11 lab=legn5}
C {sym/res.sym} 3280 410 0 0 {name=R11 value=80k}
C {lab_wire.sym} 3560 -180 0 0 {name=l12 lab=legp5}
C {sym/res.sym} 3580 210 0 0 {name=R12 value=80k}
C {sym/pfet.sym} 3800 -260 0 0 {name=N25 model=pmos_lvt l=21n nfin=8}
C {sym/nfet.sym} 3800 -100 0 0 {name=N26 model=nmos_lvt l=21n nfin=6}
C {sym/pfet.sym} 4100 -260 0 0 {name=N27 model=pmos_lvt l=21n nfin=8}
C {sym/nfet.sym} 4100 -100 0 0 {name=N28 model=nmos_lvt l=21n nfin=6}
C {lab_wire.sym} 3920 -180 0 0 {name=l13 lab=legn6}
C {sym/res.sym} 3880 410 0 0 {name=R13 value=80k}
C {lab_wire.sym} 4160 -180 0 0 {name=l14 lab=legp6}
C {sym/res.sym} 4180 210 0 0 {name=R14 value=80k}
C {sym/pfet.sym} 4400 -260 0 0 {name=N29 model=pmos_lvt l=21n nfin=8}
C {sym/nfet.sym} 4400 -100 0 0 {name=N30 model=nmos_lvt l=21n nfin=6}
C {sym/pfet.sym} 4700 -260 0 0 {name=N31 model=pmos_lvt l=21n nfin=8}
C {sym/nfet.sym} 4700 -100 0 0 {name=N32 model=nmos_lvt l=21n nfin=6}
C {lab_wire.sym} 4520 -180 0 0 {name=l15 lab=legn7}
C {sym/res.sym} 4480 410 0 0 {name=R15 value=80k}
C {lab_wire.sym} 4760 -180 0 0 {name=l16 lab=legp7}
C {sym/res.sym} 4780 210 0 0 {name=R16 value=80k}
C {sym/res.sym} 880 300 1 0 {name=R17 value=40.45k}
C {sym/res.sym} 580 500 1 0 {name=R18 value=40.45k}
C {sym/res.sym} 1480 300 1 0 {name=R19 value=40.45k}
C {lab_wire.sym} 1220 300 0 0 {name=l17 lab=ap1}
C {sym/res.sym} 1180 500 1 0 {name=R20 value=40.45k}
C {lab_wire.sym} 920 500 0 0 {name=l18 lab=an1}
C {sym/res.sym} 2080 300 1 0 {name=R21 value=40.45k}
C {lab_wire.sym} 1820 300 0 0 {name=l19 lab=ap2}
C {sym/res.sym} 1780 500 1 0 {name=R22 value=40.45k}
C {lab_wire.sym} 1520 500 0 0 {name=l20 lab=an2}
C {sym/res.sym} 2680 300 1 0 {name=R23 value=40.45k}
C {lab_wire.sym} 2420 300 0 0 {name=l21 lab=ap3}
C {sym/res.sym} 2380 500 1 0 {name=R24 value=40.45k}
C {lab_wire.sym} 2120 500 0 0 {name=l22 lab=an3}
C {sym/res.sym} 3280 300 1 0 {name=R25 value=40.45k}
C {lab_wire.sym} 3020 300 0 0 {name=l23 lab=ap4}
C {sym/res.sym} 2980 500 1 0 {name=R26 value=40.45k}
C {lab_wire.sym} 2720 500 0 0 {name=l24 lab=an4}
C {sym/res.sym} 3880 300 1 0 {name=R27 value=40.45k}
C {lab_wire.sym} 3620 300 0 0 {name=l25 lab=ap5}
C {sym/res.sym} 3580 500 1 0 {name=R28 value=40.45k}
C {lab_wire.sym} 3320 500 0 0 {name=l26 lab=an5}
C {sym/res.sym} 4480 300 1 0 {name=R29 value=40.45k}
C {lab_wire.sym} 4220 300 0 0 {name=l27 lab=ap6}
C {sym/res.sym} 4180 500 1 0 {name=R30 value=40.45k}
C {lab_wire.sym} 3920 500 0 0 {name=l28 lab=an6}
C {lab_wire.sym} 620 300 0 0 {name=l29 lab=ap0}
C {lab_wire.sym} 4720 300 0 0 {name=l30 lab=refp}
C {lab_wire.sym} 320 500 0 0 {name=l31 lab=an0}
C {lab_wire.sym} 4420 500 0 0 {name=l32 lab=refn}
C {sym/pfet.sym} -700 -260 0 0 {name=N33 model=pmos_lvt l=21n nfin=8}
C {sym/nfet.sym} -700 -100 0 0 {name=N34 model=nmos_lvt l=21n nfin=6}
C {lab_pin.sym} -760 -180 0 0 {name=l33 lab=vdd}
C {lab_wire.sym} -640 -180 0 0 {name=l34 lab=termp}
C {sym/res.sym} -620 210 0 0 {name=R31 value=80k}
C {sym/pfet.sym} -400 -260 0 0 {name=N35 model=pmos_lvt l=21n nfin=8}
C {sym/nfet.sym} -400 -100 0 0 {name=N36 model=nmos_lvt l=21n nfin=6}
C {lab_pin.sym} -460 -180 0 0 {name=l35 lab=vss}
C {lab_wire.sym} -340 -180 0 0 {name=l36 lab=termn}
C {sym/res.sym} -320 410 0 0 {name=R32 value=80k}
C {sym/res.sym} 5000 170 0 0 {name=R33 value=49.1k}
C {lab_pin.sym} 5000 140 1 0 {name=l37 lab=vdd}
C {sym/res.sym} 5000 370 0 0 {name=R34 value=603k}
C {sym/cap.sym} 5080 370 0 0 {name=C1 value=200f}
C {sym/res.sym} 5150 370 0 0 {name=R35 value=49.1k}
C {lab_pin.sym} 5150 340 0 1 {name=l38 lab=vdd}
C {sym/res.sym} 5150 570 0 0 {name=R36 value=603k}
C {sym/cap.sym} 5230 570 0 0 {name=C2 value=200f}
T {bit 0} 240 -420 0 0 0.2 0.2 {}
T {bit 1} 840 -420 0 0 0.2 0.2 {}
T {bit 2} 1440 -420 0 0 0.2 0.2 {}
T {bit 3} 2040 -420 0 0 0.2 0.2 {}
T {bit 4} 2640 -420 0 0 0.2 0.2 {}
T {bit 5} 3240 -420 0 0 0.2 0.2 {}
T {bit 6} 3840 -420 0 0 0.2 0.2 {}
T {bit 7} 4440 -420 0 0 0.2 0.2 {}
T {Monitor threshold DAC: two complementary R-2R ladders into resistive level shifts} -700 -620 0 0 0.3 0.3 {}
T {Each bit drives the N ladder through an inverter, whose output drives the P ladder's inverter, so the} -700 -570 0 0 0.2 0.2 {}
T {P ladder holds the code and the N ladder its complement. refp - refn = 2 k vdd (code - 128)/256 with k = 0.53;} -700 -545 0 0 0.2 0.2 {}
T {code 128 gives zero because the N ladder ends on vdd and the P ladder on vss.} -700 -520 0 0 0.2 0.2 {}
T {legs 80k: each leg's switch resistance, about 0.9k at typical, is added to the series resistors (40.45k),} -700 -490 0 0 0.2 0.2 {}
T {so the ladder stays binary; the switches' spread over the corners moves a step by under 0.25 of a code.} -700 -465 0 0 0.2 0.2 {}
T {drivers 6 fins N, 8 fins P: equal on-resistance} 160 40 0 0 0.17 0.17 {}
T {Rb and Rc: common mode at 0.70 vdd, as the chain's output at typical} 4900 70 0 0 0.17 0.17 {}
T {200f: holds the reference through the reference pair's kick-back} 5100 630 0 0 0.17 0.17 {}
T {terminations: the P ladder ends on vss, the N ladder on vdd} -740 40 0 0 0.17 0.17 {}
