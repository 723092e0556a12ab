v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -60 -400 60 -400 {}
N 60 -400 330 -400 {}
N 330 -400 620 -400 {}
N 620 -400 780 -400 {}
N 780 -400 1120 -400 {}
N -60 400 60 400 {}
N 60 400 330 400 {}
N 330 400 620 400 {}
N 620 400 780 400 {}
N 780 400 1120 400 {}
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
N 60 -120 90 -120 {}
N 170 -140 170 -120 {}
N 170 -120 170 -100 {}
N 230 -140 230 -120 {}
N 230 -120 230 -100 {}
N 200 -140 200 -130 {}
N 200 -110 200 -100 {}
N 200 -200 200 -180 {}
N 200 -60 200 -40 {}
N 120 -330 140 -330 {}
N 140 -330 140 -120 {}
N 140 -120 170 -120 {}
N 330 -230 350 -230 {}
N 350 -260 350 -230 {}
N 330 -260 350 -260 {}
N 330 -10 350 -10 {}
N 350 -10 350 20 {}
N 330 20 350 20 {}
N 330 -400 330 -260 {}
N 330 20 330 400 {}
N 330 -200 330 -120 {}
N 330 -120 330 -40 {}
N 290 -230 290 -120 {}
N 290 -120 290 -10 {}
N 230 -120 240 -120 {}
N 240 -120 290 -120 {}
N 440 -140 440 -120 {}
N 440 -120 440 -100 {}
N 500 -140 500 -120 {}
N 500 -120 500 -100 {}
N 470 -140 470 -130 {}
N 470 -110 470 -100 {}
N 470 -200 470 -180 {}
N 470 -60 470 -40 {}
N 330 -120 400 -120 {}
N 400 -120 440 -120 {}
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
N 500 -120 530 -120 {}
N 530 -120 580 -120 {}
N 620 -120 700 -120 {}
N 780 -230 800 -230 {}
N 800 -260 800 -230 {}
N 780 -260 800 -260 {}
N 780 -10 800 -10 {}
N 800 -10 800 20 {}
N 780 20 800 20 {}
N 780 -400 780 -260 {}
N 780 20 780 400 {}
N 780 -200 780 -120 {}
N 780 -120 780 -40 {}
N 740 -230 740 -120 {}
N 740 -120 740 -10 {}
N 700 -120 740 -120 {}
N 700 -330 700 -120 {}
N 700 -330 1080 -330 {}
N 1080 -330 1080 -120 {}
N 530 220 530 240 {}
N 530 240 530 260 {}
N 590 220 590 240 {}
N 590 240 590 260 {}
N 560 220 560 230 {}
N 560 250 560 260 {}
N 560 160 560 180 {}
N 560 300 560 320 {}
N 780 -120 820 -120 {}
N 820 -120 860 -120 {}
N 860 -120 860 240 {}
N 590 240 860 240 {}
N 500 240 530 240 {}
N 500 -120 500 -100 {}
N 500 -100 500 240 {}
C {ipin.sym} 120 -330 0 0 {name=p4 lab=d}
C {ipin.sym} -40 -120 0 0 {name=p3 lab=clk}
C {opin.sym} 1080 -120 0 0 {name=p17 lab=q}
C {iopin.sym} -60 -400 2 0 {name=p1 lab=vdd}
C {iopin.sym} -60 400 2 0 {name=p2 lab=vss}
T {Master-slave flop on the rising clock edge: dynamic master, static slave} -60 -520 0 0 0.3 0.3 {}
T {The master holds m on its own capacitance while clk is high, for half a period at most;} -60 -480 0 0 0.2 0.2 {}
T {the slave keeps its state at DC, which the clocks reach low.} -60 -455 0 0 0.2 0.2 {}
C {sym/pfet.sym} 40 -230 0 0 {name=N1P model=pmos_lvt l=21n nfin=1}
C {sym/nfet.sym} 40 -10 0 0 {name=N1N model=nmos_lvt l=21n nfin=1}
T {local clock inverter, 1 fin} 80 20 0 0 0.17 0.17 {}
C {lab_pin.sym} 90 -120 0 1 {name=l5 lab=ckb}
C {sym/nfet.sym} 200 -160 3 1 {name=N2N model=nmos_lvt l=21n nfin=1}
C {sym/pfet.sym} 200 -80 3 0 {name=N2P model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 200 -130 1 0 {name=l6 lab=vss}
C {lab_pin.sym} 200 -110 3 0 {name=l7 lab=vdd}
C {lab_pin.sym} 200 -200 1 0 {name=l8 lab=ckb}
C {lab_pin.sym} 200 -40 3 0 {name=l9 lab=clk}
T {master: open while clk is low} 150 60 0 0 0.17 0.17 {}
C {lab_wire.sym} 240 -120 0 0 {name=l10 lab=m}
C {sym/pfet.sym} 310 -230 0 0 {name=N3P model=pmos_lvt l=21n nfin=1}
C {sym/nfet.sym} 310 -10 0 0 {name=N3N model=nmos_lvt l=21n nfin=1}
C {lab_wire.sym} 400 -120 0 0 {name=l11 lab=mb}
C {sym/nfet.sym} 470 -160 3 1 {name=N4N model=nmos_lvt l=21n nfin=1}
C {sym/pfet.sym} 470 -80 3 0 {name=N4P model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 470 -130 1 0 {name=l12 lab=vss}
C {lab_pin.sym} 470 -110 3 0 {name=l13 lab=vdd}
C {lab_pin.sym} 470 -200 1 0 {name=l14 lab=clk}
C {lab_pin.sym} 470 -40 3 0 {name=l15 lab=ckb}
T {slave: open while clk is high} 420 60 0 0 0.17 0.17 {}
C {sym/pfet.sym} 600 -230 0 0 {name=N5P model=pmos_lvt l=21n nfin=2}
C {sym/nfet.sym} 600 -10 0 0 {name=N5N model=nmos_lvt l=21n nfin=2}
C {lab_wire.sym} 530 -120 0 0 {name=l16 lab=sl}
T {output, 2 fins: the next flop and its wire} 630 35 0 0 0.17 0.17 {}
C {sym/pfet.sym} 760 -230 0 0 {name=N6P model=pmos_lvt l=21n nfin=1}
C {sym/nfet.sym} 760 -10 0 0 {name=N6N model=nmos_lvt l=21n nfin=1}
T {keeper, 1 fin} 790 70 0 0 0.17 0.17 {}
C {sym/nfet.sym} 560 200 1 0 {name=N7N model=nmos_lvt l=21n nfin=1}
C {sym/pfet.sym} 560 280 1 1 {name=N7P model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 560 230 1 0 {name=l18 lab=vss}
C {lab_pin.sym} 560 250 3 0 {name=l19 lab=vdd}
C {lab_pin.sym} 560 160 1 0 {name=l20 lab=ckb}
C {lab_pin.sym} 560 320 3 0 {name=l21 lab=clk}
C {lab_wire.sym} 820 -120 0 0 {name=l22 lab=sf}
T {keeper gate, 1 fin: closes the loop while the slave is shut} 590 165 0 0 0.17 0.17 {}
