v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 -420 60 -420 {}
N 60 -420 200 -420 {}
N 200 -420 1040 -420 {}
N 1040 -420 1160 -420 {}
N 1160 -420 1300 -420 {}
N 1300 -420 1420 -420 {}
N 1420 -420 1550 -420 {}
N -100 420 60 420 {}
N 60 420 200 420 {}
N 200 420 1100 420 {}
N 1100 420 1300 420 {}
N 1300 420 1420 420 {}
N 1420 420 1550 420 {}
N 60 -420 60 120 {}
N 60 180 60 195 {}
N 60 195 60 210 {}
N 60 270 60 420 {}
N 20 150 20 195 {}
N 20 195 20 240 {}
N 200 -420 200 120 {}
N 200 180 200 195 {}
N 200 195 200 210 {}
N 200 270 200 420 {}
N 160 150 160 195 {}
N 160 195 160 240 {}
N 340 -340 340 -290 {}
N 340 -230 340 -200 {}
N 500 -340 500 -290 {}
N 500 -230 500 -200 {}
N 660 -340 660 -290 {}
N 660 -230 660 -200 {}
N 820 -340 820 -290 {}
N 820 -230 820 -200 {}
N 340 -200 420 -200 {}
N 420 -200 500 -200 {}
N 660 -200 740 -200 {}
N 740 -200 820 -200 {}
N 420 -200 420 -170 {}
N 420 -110 420 -80 {}
N 740 -200 740 -170 {}
N 740 -110 740 -80 {}
N 420 -80 580 -80 {}
N 580 -80 740 -80 {}
N 580 -80 580 100 {}
N 580 100 1000 100 {}
N 1040 130 1040 160 {}
N 1040 160 1100 160 {}
N 1100 160 1160 160 {}
N 1160 130 1160 160 {}
N 1100 160 1100 190 {}
N 1100 250 1100 420 {}
N 1040 -420 1040 -190 {}
N 1160 -420 1160 -190 {}
N 1040 -130 1040 -90 {}
N 1160 -130 1160 -90 {}
N 1080 -160 1100 -160 {}
N 1100 -160 1120 -160 {}
N 1080 -60 1100 -60 {}
N 1100 -60 1120 -60 {}
N 1100 -160 1100 -60 {}
N 1100 -60 1100 -10 {}
N 1040 -10 1100 -10 {}
N 1040 -30 1040 -10 {}
N 1040 -10 1040 70 {}
N 1160 -30 1160 10 {}
N 1160 10 1160 70 {}
N 1300 -420 1300 -190 {}
N 1300 -130 1300 -90 {}
N 1160 10 1240 10 {}
N 1240 -60 1240 10 {}
N 1240 -60 1260 -60 {}
N 1240 -160 1240 -60 {}
N 1240 -160 1260 -160 {}
N 1300 -30 1300 20 {}
N 1300 20 1300 70 {}
N 1300 130 1300 420 {}
N 1420 -420 1420 -90 {}
N 1420 130 1420 420 {}
N 1380 -60 1380 20 {}
N 1380 20 1380 100 {}
N 1300 20 1380 20 {}
N 1420 -30 1420 20 {}
N 1420 20 1420 70 {}
N 1420 20 1500 20 {}
C {sym/pfet.sym} 40 150 0 0 {name=Ni0p model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 60 150 0 1 {name=lbNi0p lab=vdd}
C {sym/nfet.sym} 40 240 0 0 {name=Ni0n model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 60 240 0 1 {name=lbNi0n lab=vss}
C {lab_pin.sym} 60 195 0 1 {name=l_s0b_60_195 lab=s0b}
C {lab_pin.sym} 20 195 0 0 {name=l_dsel0_20_195 lab=dsel0}
C {sym/pfet.sym} 180 150 0 0 {name=Ni1p model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 200 150 0 1 {name=lbNi1p lab=vdd}
C {sym/nfet.sym} 180 240 0 0 {name=Ni1n model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 200 240 0 1 {name=lbNi1n lab=vss}
C {lab_pin.sym} 200 195 0 1 {name=l_s1b_200_195 lab=s1b}
C {lab_pin.sym} 160 195 0 0 {name=l_dsel1_160_195 lab=dsel1}
C {sym/nfet.sym} 320 -260 0 0 {name=Nm00 model=nmos_slvt l=21n nfin=2}
C {lab_pin.sym} 340 -260 0 1 {name=lbNm00 lab=vss}
C {lab_pin.sym} 300 -260 0 0 {name=l_s0b_300_-260 lab=s0b}
C {sym/nfet.sym} 480 -260 0 0 {name=Nm01 model=nmos_slvt l=21n nfin=2}
C {lab_pin.sym} 500 -260 0 1 {name=lbNm01 lab=vss}
C {lab_pin.sym} 460 -260 0 0 {name=l_dsel0_460_-260 lab=dsel0}
C {sym/nfet.sym} 640 -260 0 0 {name=Nm02 model=nmos_slvt l=21n nfin=2}
C {lab_pin.sym} 660 -260 0 1 {name=lbNm02 lab=vss}
C {lab_pin.sym} 620 -260 0 0 {name=l_s0b_620_-260 lab=s0b}
C {sym/nfet.sym} 800 -260 0 0 {name=Nm03 model=nmos_slvt l=21n nfin=2}
C {lab_pin.sym} 820 -260 0 1 {name=lbNm03 lab=vss}
C {lab_pin.sym} 780 -260 0 0 {name=l_dsel0_780_-260 lab=dsel0}
C {sym/nfet.sym} 400 -140 0 0 {name=Nm10 model=nmos_slvt l=21n nfin=2}
C {lab_pin.sym} 420 -140 0 1 {name=lbNm10 lab=vss}
C {lab_pin.sym} 380 -140 0 0 {name=l_s1b_380_-140 lab=s1b}
C {sym/nfet.sym} 720 -140 0 0 {name=Nm11 model=nmos_slvt l=21n nfin=2}
C {lab_pin.sym} 740 -140 0 1 {name=lbNm11 lab=vss}
C {lab_pin.sym} 700 -140 0 0 {name=l_dsel1_700_-140 lab=dsel1}
C {lab_pin.sym} 580 -80 0 0 {name=l_sel_580_-80 lab=sel}
C {sym/nfet.sym} 1020 100 0 0 {name=Nc1 model=nmos_slvt l=21n nfin=64}
C {lab_pin.sym} 1040 100 0 1 {name=lbNc1 lab=vss}
C {sym/nfet.sym} 1180 100 0 1 {name=Nc2 model=nmos_slvt l=21n nfin=64}
C {lab_pin.sym} 1160 100 0 0 {name=lbNc2 lab=vss}
C {lab_pin.sym} 1200 100 0 1 {name=l_rf_1200_100 lab=rf}
C {sym/nfet.sym} 1080 220 0 0 {name=Nct model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1100 220 0 1 {name=lbNct lab=vss}
C {lab_pin.sym} 1060 220 0 0 {name=l_ngm_1060_220 lab=ngm}
C {sym/pfet.sym} 1060 -160 0 1 {name=Nl1t model=pmos_slvt l=21n nfin=16}
C {lab_pin.sym} 1040 -160 0 0 {name=lbNl1t lab=vdd}
C {sym/pfet.sym} 1140 -160 0 0 {name=Nl2t model=pmos_slvt l=21n nfin=16}
C {lab_pin.sym} 1160 -160 0 1 {name=lbNl2t lab=vdd}
C {sym/pfet.sym} 1060 -60 0 1 {name=Nl1 model=pmos_slvt l=21n nfin=16}
C {lab_pin.sym} 1040 -60 0 0 {name=lbNl1 lab=vdd}
C {sym/pfet.sym} 1140 -60 0 0 {name=Nl2 model=pmos_slvt l=21n nfin=16}
C {lab_pin.sym} 1160 -60 0 1 {name=lbNl2 lab=vdd}
C {sym/pfet.sym} 1280 -160 0 0 {name=Nl3t model=pmos_slvt l=21n nfin=32}
C {lab_pin.sym} 1300 -160 0 1 {name=lbNl3t lab=vdd}
C {sym/pfet.sym} 1280 -60 0 0 {name=Nl3 model=pmos_slvt l=21n nfin=32}
C {lab_pin.sym} 1300 -60 0 1 {name=lbNl3 lab=vdd}
C {sym/nfet.sym} 1280 100 0 0 {name=Nk2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1300 100 0 1 {name=lbNk2 lab=vss}
C {lab_pin.sym} 1260 100 0 0 {name=l_ngm_1260_100 lab=ngm}
C {sym/pfet.sym} 1400 -60 0 0 {name=Nb2p model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 1420 -60 0 1 {name=lbNb2p lab=vdd}
C {sym/nfet.sym} 1400 100 0 0 {name=Nb2n model=nmos_slvt l=21n nfin=2}
C {lab_pin.sym} 1420 100 0 1 {name=lbNb2n lab=vss}
T {AGC comparator: det is high while the selected tap of the held peak is above the replica level} -100 -540 0 0 0.3 0.3 {}
T {No clock and no hysteresis; the logic reads det through its synchroniser after each wait} -100 -500 0 0 0.2 0.2 {}
T {select inverter, minimum} -100 80 0 0 0.16 0.16 {}
T {minimum} 70 275 0 0 0.16 0.16 {}
T {minimum} -100 80 0 0 0.16 0.16 {}
T {minimum} 210 275 0 0 0.16 0.16 {}
T {tap pass, 2 fins: no DC current} 300 -380 0 0 0.16 0.16 {}
T {2 fins} 300 -380 0 0 0.16 0.16 {}
T {2 fins} 300 -380 0 0 0.16 0.16 {}
T {2 fins} 300 -380 0 0 0.16 0.16 {}
T {2 fins} 430 -105 0 0 0.16 0.16 {}
T {2 fins} 750 -105 0 0 0.16 0.16 {}
T {64 fins: offset well under a threshold step} 820 150 0 0 0.16 0.16 {}
T {matches Nc1} 1000 135 0 0 0.16 0.16 {}
T {ngm copy, about 6 uA} 1120 250 0 0 0.16 0.16 {}
T {stacked mirror, 16 fins: low gm, low offset} 820 -250 0 0 0.16 0.16 {}
T {matches Nl1t} 1170 -125 0 0 0.16 0.16 {}
T {diode} 880 -25 0 0 0.16 0.16 {}
T {matches Nl1} 1170 -25 0 0 0.16 0.16 {}
T {twice a load: balanced at the sink current} 1260 -260 0 0 0.16 0.16 {}
T {stack} 1310 -25 0 0 0.16 0.16 {}
T {ngm copy} 1320 140 0 0 0.16 0.16 {}
T {output inverter} 1440 -110 0 0 0.16 0.16 {}
T {2 fins: drives the logic input} 1430 135 0 0 0.16 0.16 {}
C {ipin.sym} 340 -340 0 0 {name=p_th0 lab=th0}
C {ipin.sym} 500 -340 0 0 {name=p_th1 lab=th1}
C {ipin.sym} 660 -340 0 0 {name=p_th2 lab=th2}
C {ipin.sym} 820 -340 0 0 {name=p_th3 lab=th3}
C {ipin.sym} -100 250 0 0 {name=p_rf lab=rf}
C {ipin.sym} -100 195 0 0 {name=p_dsel0 lab=dsel0}
C {ipin.sym} -100 300 0 0 {name=p_dsel1 lab=dsel1}
C {opin.sym} 1500 20 0 0 {name=p_det lab=det}
C {ipin.sym} -100 360 0 0 {name=p_ngm lab=ngm}
C {iopin.sym} -100 -420 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -100 420 0 1 {name=p_vss lab=vss}
