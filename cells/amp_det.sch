v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -420 200 -420 {}
N 200 -420 400 -420 {}
N 400 -420 700 -420 {}
N 700 -420 900 -420 {}
N 900 -420 1200 -420 {}
N 1200 -420 1340 -420 {}
N 1340 -420 1700 -420 {}
N 1700 -420 1840 -420 {}
N 1840 -420 2000 -420 {}
N -150 700 0 700 {}
N 0 700 300 700 {}
N 300 700 800 700 {}
N 800 700 1120 700 {}
N 1120 700 1250 700 {}
N 1250 700 1750 700 {}
N 1750 700 1900 700 {}
N 1900 700 2000 700 {}
N 700 -420 700 -360 {}
N 900 -420 900 -360 {}
N 700 -300 700 -240 {}
N 700 -240 700 -190 {}
N 900 -300 900 -240 {}
N 900 -240 900 -190 {}
N 700 -130 700 -100 {}
N 700 -100 800 -100 {}
N 800 -100 900 -100 {}
N 900 -130 900 -100 {}
N 800 -100 800 -70 {}
N 800 -10 800 700 {}
N -150 170 -150 140 {}
N -150 230 -150 245 {}
N -150 245 -150 260 {}
N -150 320 -150 700 {}
N 200 -420 200 -360 {}
N 400 -420 400 -360 {}
N 200 -300 200 -240 {}
N 200 -240 200 -190 {}
N 400 -300 400 -240 {}
N 400 -240 400 -190 {}
N 80 -160 160 -160 {}
N 200 -130 200 -100 {}
N 200 -100 300 -100 {}
N 300 -100 400 -100 {}
N 400 -130 400 -100 {}
N 300 -100 300 -70 {}
N 300 -10 300 700 {}
N 1000 -240 1000 -225 {}
N 1000 -225 1000 -210 {}
N 1200 -420 1200 -190 {}
N 1340 -420 1340 -190 {}
N 1200 -130 1200 -100 {}
N 1200 -100 1250 -100 {}
N 1250 -100 1340 -100 {}
N 1340 -130 1340 -100 {}
N 1120 -100 1200 -100 {}
N 1120 -40 1120 700 {}
N 1250 -100 1250 -40 {}
N 1250 20 1250 35 {}
N 1250 35 1500 35 {}
N 1250 35 1250 50 {}
N 1250 110 1250 125 {}
N 1250 125 1500 125 {}
N 1250 125 1250 140 {}
N 1250 200 1250 215 {}
N 1250 215 1500 215 {}
N 1250 215 1250 230 {}
N 1250 290 1250 305 {}
N 1250 305 1500 305 {}
N 1250 305 1250 320 {}
N 1250 380 1250 410 {}
N 1250 470 1250 500 {}
N 1250 560 1250 590 {}
N 1250 650 1250 700 {}
N 1700 -420 1700 -190 {}
N 1840 -420 1840 -190 {}
N 1700 -130 1700 -100 {}
N 1700 -100 1750 -100 {}
N 1750 -100 1840 -100 {}
N 1840 -100 1900 -100 {}
N 1900 -100 2000 -100 {}
N 1840 -130 1840 -100 {}
N 1900 -40 1900 700 {}
N 1750 -100 1750 -40 {}
N 1750 20 1750 320 {}
N 1750 380 1750 410 {}
N 1750 470 1750 500 {}
N 1750 560 1750 590 {}
N 1750 650 1750 700 {}
N 480 230 480 245 {}
N 480 245 480 260 {}
N 600 230 600 245 {}
N 600 245 600 260 {}
N 720 230 720 245 {}
N 720 245 720 260 {}
C {sym/res.sym} 200 -330 0 0 {name=Rla value=6.2k}
C {sym/res.sym} 400 -330 0 0 {name=Rlb value=6.2k}
C {sym/nfet.sym} 180 -160 0 0 {name=Npa model=nmos_slvt l=21n nfin=16}
C {lab_pin.sym} 200 -160 0 1 {name=lbNpa lab=vss}
C {sym/nfet.sym} 420 -160 0 1 {name=Npb model=nmos_slvt l=21n nfin=16}
C {lab_pin.sym} 400 -160 0 0 {name=lbNpb lab=vss}
C {lab_pin.sym} 440 -160 0 1 {name=l_mean_440_-160 lab=mean}
C {sym/nfet.sym} 280 -40 0 0 {name=Ntail model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 300 -40 0 1 {name=lbNtail lab=vss}
C {lab_pin.sym} 260 -40 0 0 {name=l_ngm_260_-40 lab=ngm}
C {lab_pin.sym} 200 -240 0 0 {name=l_an_200_-240 lab=an}
C {lab_pin.sym} 400 -240 0 1 {name=l_ap_400_-240 lab=ap}
C {sym/res.sym} 1000 -270 0 0 {name=Rca value=200k}
C {sym/res.sym} 1000 -180 0 0 {name=Rcb value=200k}
C {lab_pin.sym} 1000 -300 0 1 {name=l_bn_1000_-300 lab=bn}
C {lab_pin.sym} 1000 -150 0 1 {name=l_bp_1000_-150 lab=bp}
C {lab_pin.sym} 1000 -225 0 0 {name=l_cm_1000_-225 lab=cm}
C {sym/nfet.sym} 1180 -160 0 0 {name=Nfa model=nmos_slvt l=21n nfin=16}
C {lab_pin.sym} 1200 -160 0 1 {name=lbNfa lab=vss}
C {sym/nfet.sym} 1320 -160 0 0 {name=Nfb model=nmos_slvt l=21n nfin=16}
C {lab_pin.sym} 1340 -160 0 1 {name=lbNfb lab=vss}
C {lab_pin.sym} 1160 -160 0 0 {name=l_bn_1160_-160 lab=bn}
C {lab_pin.sym} 1300 -160 0 0 {name=l_bp_1300_-160 lab=bp}
C {sym/cap.sym} 1120 -70 0 0 {name=Chold value=2.2p}
C {lab_pin.sym} 1250 -100 0 0 {name=l_pk_1250_-100 lab=pk}
C {sym/res.sym} 1250 -10 0 0 {name=R0 value=1.8k}
C {sym/res.sym} 1250 80 0 0 {name=R1 value=2.5k}
C {sym/res.sym} 1250 170 0 0 {name=R2 value=3.9k}
C {sym/res.sym} 1250 260 0 0 {name=R3 value=4.9k}
C {sym/nfet.sym} 1230 350 0 0 {name=Nsa model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1250 350 0 1 {name=lbNsa lab=vss}
C {lab_pin.sym} 1210 350 0 0 {name=l_nbias_1210_350 lab=nbias}
C {sym/nfet.sym} 1230 440 0 0 {name=Nsb model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1250 440 0 1 {name=lbNsb lab=vss}
C {lab_pin.sym} 1210 440 0 0 {name=l_nbias_1210_440 lab=nbias}
C {sym/nfet.sym} 1230 530 0 0 {name=Nsc model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1250 530 0 1 {name=lbNsc lab=vss}
C {lab_pin.sym} 1210 530 0 0 {name=l_nbias_1210_530 lab=nbias}
C {sym/nfet.sym} 1230 620 0 0 {name=Nsd model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1250 620 0 1 {name=lbNsd lab=vss}
C {lab_pin.sym} 1210 620 0 0 {name=l_nbias_1210_620 lab=nbias}
C {sym/nfet.sym} 1680 -160 0 0 {name=Nra model=nmos_slvt l=21n nfin=16}
C {lab_pin.sym} 1700 -160 0 1 {name=lbNra lab=vss}
C {sym/nfet.sym} 1820 -160 0 0 {name=Nrb model=nmos_slvt l=21n nfin=16}
C {lab_pin.sym} 1840 -160 0 1 {name=lbNrb lab=vss}
C {lab_pin.sym} 1660 -160 0 0 {name=l_cm_1660_-160 lab=cm}
C {lab_pin.sym} 1800 -160 0 0 {name=l_cm_1800_-160 lab=cm}
C {sym/cap.sym} 1900 -70 0 0 {name=Cref value=0.5p}
C {sym/res.sym} 1750 -10 0 0 {name=Rrep value=13.1k}
C {sym/nfet.sym} 1730 350 0 0 {name=Nta model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1750 350 0 1 {name=lbNta lab=vss}
C {lab_pin.sym} 1710 350 0 0 {name=l_nbias_1710_350 lab=nbias}
C {sym/nfet.sym} 1730 440 0 0 {name=Ntb model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1750 440 0 1 {name=lbNtb lab=vss}
C {lab_pin.sym} 1710 440 0 0 {name=l_nbias_1710_440 lab=nbias}
C {sym/nfet.sym} 1730 530 0 0 {name=Ntc model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1750 530 0 1 {name=lbNtc lab=vss}
C {lab_pin.sym} 1710 530 0 0 {name=l_nbias_1710_530 lab=nbias}
C {sym/nfet.sym} 1730 620 0 0 {name=Ntd model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1750 620 0 1 {name=lbNtd lab=vss}
C {lab_pin.sym} 1710 620 0 0 {name=l_nbias_1710_620 lab=nbias}
T {Full-wave amplitude detector on the signal TIA output against its own mean} 0 -520 0 0 0.3 0.3 {}
T {th0..th3 sit below the held peak by the string drops; the comparator picks one against the replica level rf} 0 -480 0 0 0.2 0.2 {}
T {load: 0.18 V of IR, gain 3.6 a stage} 60 -350 0 0 0.16 0.16 {}
T {matches Rla} 415 -316 0 0 0.16 0.16 {}
T {16 fins: low offset, a light load on sig} 20 -110 0 0 0.16 0.16 {}
T {matches Npa} 430 -110 0 0 0.16 0.16 {}
T {ngm copy, about 50 uA: 12 GHz at the loads} 120 20 0 0 0.16 0.16 {}
T {common mode, 3 % gain loss} 960 -380 0 0 0.16 0.16 {}
T {matches Rca} 1015 -166 0 0 0.16 0.16 {}
T {one follower a side: full-wave, no droop in a run} 1120 -320 0 0 0.16 0.16 {}
T {16 fins for offset} 1350 -125 0 0 0.16 0.16 {}
T {hold: about 12 ns at typical} 960 40 0 0 0.16 0.16 {}
T {dsel 0 drop, 10 mV} 1265 4 0 0 0.16 0.16 {}
T {dsel 1 drop, 25 mV} 1265 94 0 0 0.16 0.16 {}
T {dsel 2 drop, 47 mV} 1265 184 0 0 0.16 0.16 {}
T {dsel 3 drop, 75 mV} 1265 274 0 0 0.16 0.16 {}
T {nbias copy, about 6 uA} 1280 380 0 0 0.16 0.16 {}
T {stacked: 8 fins of area} 1280 470 0 0 0.16 0.16 {}
T {for matching} 1280 560 0 0 0.16 0.16 {}
T {at a small current} 1280 650 0 0 0.16 0.16 {}
T {replica at the common mode} 1620 -320 0 0 0.16 0.16 {}
T {both conduct, as the pair at rest} 1850 -125 0 0 0.16 0.16 {}
T {filter for the comparator input} 1915 -56 0 0 0.16 0.16 {}
T {whole string, so both sinks see one drain level} 1770 20 0 0 0.16 0.16 {}
T {matches the sink} 1780 380 0 0 0.16 0.16 {}
T {stack} 1780 470 0 0 0.16 0.16 {}
T {stack} 1780 560 0 0 0.16 0.16 {}
T {stack} 1780 650 0 0 0.16 0.16 {}
C {ipin.sym} 80 -160 0 0 {name=p_sig lab=sig}
C {ipin.sym} 80 -60 0 0 {name=p_dum lab=dum}
C {opin.sym} 1500 35 0 0 {name=p_th0 lab=th0}
C {opin.sym} 1500 125 0 0 {name=p_th1 lab=th1}
C {opin.sym} 1500 215 0 0 {name=p_th2 lab=th2}
C {opin.sym} 1500 305 0 0 {name=p_th3 lab=th3}
C {opin.sym} 2000 -100 0 0 {name=p_rf lab=rf}
C {ipin.sym} 80 20 0 0 {name=p_ngm lab=ngm}
C {ipin.sym} 80 100 0 0 {name=p_nbias lab=nbias}
C {iopin.sym} 0 -420 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} 0 700 0 1 {name=p_vss lab=vss}

C {sym/res.sym} 700 -330 0 0 {name=Rqa value=6.2k}
C {sym/res.sym} 900 -330 0 0 {name=Rqb value=6.2k}
C {sym/nfet.sym} 680 -160 0 0 {name=Nqa model=nmos_slvt l=21n nfin=16}
C {lab_pin.sym} 700 -160 0 1 {name=lbNqa lab=vss}
C {lab_pin.sym} 660 -160 0 0 {name=l_gn_660_-160 lab=gn}
C {sym/nfet.sym} 920 -160 0 1 {name=Nqb model=nmos_slvt l=21n nfin=16}
C {lab_pin.sym} 900 -160 0 0 {name=lbNqb lab=vss}
C {lab_pin.sym} 940 -160 0 1 {name=l_gp_940_-160 lab=gp}
C {sym/nfet.sym} 780 -40 0 0 {name=Nt2 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 800 -40 0 1 {name=lbNt2 lab=vss}
C {lab_pin.sym} 760 -40 0 0 {name=l_ngm_760_-40 lab=ngm}
C {lab_pin.sym} 700 -240 0 0 {name=l_bn_700_-240 lab=bn}
C {lab_pin.sym} 900 -240 0 1 {name=l_bp_900_-240 lab=bp}
C {sym/res.sym} -150 200 0 0 {name=Rm value=200k}
C {sym/cap.sym} -150 290 0 0 {name=Cm value=0.2p}
C {lab_pin.sym} -150 140 0 0 {name=l_sig_-150_140 lab=sig}
C {lab_pin.sym} -150 245 0 0 {name=l_mean_-150_245 lab=mean}
T {second stage, a copy of the first: the gain of 13 shrinks the followers' dead zone at the input} 560 -460 0 0 0.16 0.16 {}
T {matches Rqa} 915 -316 0 0 0.16 0.16 {}
T {as Npa} 560 -110 0 0 0.16 0.16 {}
T {matches Nqa} 930 -110 0 0 0.16 0.16 {}
T {as Ntail} 620 20 0 0 0.16 0.16 {}
T {mean of sig, 40 ns: the reference} -280 100 0 0 0.16 0.16 {}
T {holds through a PRBS31 run} -280 330 0 0 0.16 0.16 {}
T {unused: the reference is the mean of sig} 100 -75 0 0 0.16 0.16 {}
C {sym/cap.sym} 480 200 0 0 {name=Cca value=0.2p}
C {sym/res.sym} 480 290 0 0 {name=Rba value=200k}
C {lab_pin.sym} 480 170 0 0 {name=l_an_480_170 lab=an}
C {lab_pin.sym} 480 245 0 0 {name=l_gn_480_245 lab=gn}
C {lab_pin.sym} 480 320 0 0 {name=l_cma_480_320 lab=cma}
C {sym/cap.sym} 600 200 0 0 {name=Ccb value=0.2p}
C {sym/res.sym} 600 290 0 0 {name=Rbb value=200k}
C {lab_pin.sym} 600 170 0 0 {name=l_ap_600_170 lab=ap}
C {lab_pin.sym} 600 245 0 0 {name=l_gp_600_245 lab=gp}
C {lab_pin.sym} 600 320 0 0 {name=l_cma_600_320 lab=cma}
C {sym/res.sym} 720 200 0 0 {name=Rda value=200k}
C {sym/res.sym} 720 290 0 0 {name=Rdb value=200k}
C {lab_pin.sym} 720 170 0 1 {name=l_an_720_170 lab=an}
C {lab_pin.sym} 720 245 0 1 {name=l_cma_720_245 lab=cma}
C {lab_pin.sym} 720 320 0 1 {name=l_ap_720_320 lab=ap}
T {AC coupling, 40 ns: the first stage's offset stays out of the second} 440 110 0 0 0.16 0.16 {}
T {first stage's common mode} 740 350 0 0 0.16 0.16 {}
