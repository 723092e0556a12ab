v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -360 0 0 {name=p1 lab=clk}
C {opin.sym} -400 -320 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -280 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vss}
C {sym/pfet.sym} 0 0 0 0 {name=N1P model=pmos_lvt l=21n nfin=2}
T {two fins: one clock pair serves both flops} 40 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sym/nfet.sym} 0 100 0 0 {name=N1N model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} 20 130 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {sym/pfet.sym} 200 0 0 0 {name=N2P model=pmos_lvt l=21n nfin=2}
T {two fins: sixteen one-fin gates on each clock} 240 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=l10 lab=cki}
C {lab_pin.sym} 180 0 0 0 {name=l11 lab=ckb}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vdd}
C {sym/nfet.sym} 200 100 0 0 {name=N2N model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 220 70 0 0 {name=l13 lab=cki}
C {lab_pin.sym} 220 130 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 180 100 0 0 {name=l15 lab=ckb}
C {lab_pin.sym} 220 100 0 0 {name=l16 lab=vss}
C {sym/nfet.sym} 400 100 0 0 {name=N11N model=nmos_lvt l=21n nfin=1}
T {master open while clk high: falling-edge flop} 440 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 70 0 0 {name=l17 lab=bd4}
C {lab_pin.sym} 420 130 0 0 {name=l18 lab=am}
C {lab_pin.sym} 380 100 0 0 {name=l19 lab=cki}
C {lab_pin.sym} 420 100 0 0 {name=l20 lab=vss}
C {sym/pfet.sym} 400 0 0 0 {name=N11P model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 -30 0 0 {name=l21 lab=bd4}
C {lab_pin.sym} 420 30 0 0 {name=l22 lab=am}
C {lab_pin.sym} 380 0 0 0 {name=l23 lab=ckb}
C {lab_pin.sym} 420 0 0 0 {name=l24 lab=vdd}
C {sym/pfet.sym} 600 0 0 0 {name=N12P model=pmos_lvt l=21n nfin=1}
T {minimum: slave gate and keeper only} 640 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l26 lab=amb}
C {lab_pin.sym} 580 0 0 0 {name=l27 lab=am}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vdd}
C {sym/nfet.sym} 600 100 0 0 {name=N12N model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 620 70 0 0 {name=l29 lab=amb}
C {lab_pin.sym} 620 130 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 580 100 0 0 {name=l31 lab=am}
C {lab_pin.sym} 620 100 0 0 {name=l32 lab=vss}
C {sym/pfet.sym} 800 0 0 0 {name=N13P model=pmos_lvt l=21n nfin=1}
T {master keeper, minimum} 840 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l34 lab=amf}
C {lab_pin.sym} 780 0 0 0 {name=l35 lab=amb}
C {lab_pin.sym} 820 0 0 0 {name=l36 lab=vdd}
C {sym/nfet.sym} 800 100 0 0 {name=N13N model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 820 70 0 0 {name=l37 lab=amf}
C {lab_pin.sym} 820 130 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 780 100 0 0 {name=l39 lab=amb}
C {lab_pin.sym} 820 100 0 0 {name=l40 lab=vss}
C {sym/nfet.sym} 1000 100 0 0 {name=N14N model=nmos_lvt l=21n nfin=1}
T {keeper closes while clk low} 1040 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 70 0 0 {name=l41 lab=amf}
C {lab_pin.sym} 1020 130 0 0 {name=l42 lab=am}
C {lab_pin.sym} 980 100 0 0 {name=l43 lab=ckb}
C {lab_pin.sym} 1020 100 0 0 {name=l44 lab=vss}
C {sym/pfet.sym} 1000 0 0 0 {name=N14P model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l45 lab=amf}
C {lab_pin.sym} 1020 30 0 0 {name=l46 lab=am}
C {lab_pin.sym} 980 0 0 0 {name=l47 lab=cki}
C {lab_pin.sym} 1020 0 0 0 {name=l48 lab=vdd}
C {sym/nfet.sym} 400 400 0 0 {name=N15N model=nmos_lvt l=21n nfin=1}
T {slave open while clk low} 440 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 370 0 0 {name=l49 lab=amb}
C {lab_pin.sym} 420 430 0 0 {name=l50 lab=as}
C {lab_pin.sym} 380 400 0 0 {name=l51 lab=ckb}
C {lab_pin.sym} 420 400 0 0 {name=l52 lab=vss}
C {sym/pfet.sym} 400 300 0 0 {name=N15P model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 270 0 0 {name=l53 lab=amb}
C {lab_pin.sym} 420 330 0 0 {name=l54 lab=as}
C {lab_pin.sym} 380 300 0 0 {name=l55 lab=cki}
C {lab_pin.sym} 420 300 0 0 {name=l56 lab=vdd}
C {sym/pfet.sym} 600 300 0 0 {name=N16P model=pmos_lvt l=21n nfin=1}
T {minimum: two small gates} 640 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 620 330 0 0 {name=l58 lab=a}
C {lab_pin.sym} 580 300 0 0 {name=l59 lab=as}
C {lab_pin.sym} 620 300 0 0 {name=l60 lab=vdd}
C {sym/nfet.sym} 600 400 0 0 {name=N16N model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 620 370 0 0 {name=l61 lab=a}
C {lab_pin.sym} 620 430 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l63 lab=as}
C {lab_pin.sym} 620 400 0 0 {name=l64 lab=vss}
C {sym/pfet.sym} 800 300 0 0 {name=N17P model=pmos_lvt l=21n nfin=1}
T {slave keeper, minimum} 840 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 820 330 0 0 {name=l66 lab=asf}
C {lab_pin.sym} 780 300 0 0 {name=l67 lab=a}
C {lab_pin.sym} 820 300 0 0 {name=l68 lab=vdd}
C {sym/nfet.sym} 800 400 0 0 {name=N17N model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 820 370 0 0 {name=l69 lab=asf}
C {lab_pin.sym} 820 430 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 780 400 0 0 {name=l71 lab=a}
C {lab_pin.sym} 820 400 0 0 {name=l72 lab=vss}
C {sym/nfet.sym} 1000 400 0 0 {name=N18N model=nmos_lvt l=21n nfin=1}
T {keeper closes while clk high} 1040 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 370 0 0 {name=l73 lab=asf}
C {lab_pin.sym} 1020 430 0 0 {name=l74 lab=as}
C {lab_pin.sym} 980 400 0 0 {name=l75 lab=cki}
C {lab_pin.sym} 1020 400 0 0 {name=l76 lab=vss}
C {sym/pfet.sym} 1000 300 0 0 {name=N18P model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1020 270 0 0 {name=l77 lab=asf}
C {lab_pin.sym} 1020 330 0 0 {name=l78 lab=as}
C {lab_pin.sym} 980 300 0 0 {name=l79 lab=ckb}
C {lab_pin.sym} 1020 300 0 0 {name=l80 lab=vdd}
C {sym/nfet.sym} 1400 100 0 0 {name=N31N model=nmos_lvt l=21n nfin=1}
T {master open while clk high: falling-edge flop} 1440 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 70 0 0 {name=l81 lab=ad4}
C {lab_pin.sym} 1420 130 0 0 {name=l82 lab=bm}
C {lab_pin.sym} 1380 100 0 0 {name=l83 lab=cki}
C {lab_pin.sym} 1420 100 0 0 {name=l84 lab=vss}
C {sym/pfet.sym} 1400 0 0 0 {name=N31P model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1420 -30 0 0 {name=l85 lab=ad4}
C {lab_pin.sym} 1420 30 0 0 {name=l86 lab=bm}
C {lab_pin.sym} 1380 0 0 0 {name=l87 lab=ckb}
C {lab_pin.sym} 1420 0 0 0 {name=l88 lab=vdd}
C {sym/pfet.sym} 1600 0 0 0 {name=N32P model=pmos_lvt l=21n nfin=1}
T {minimum: slave gate and keeper only} 1640 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1620 30 0 0 {name=l90 lab=bmb}
C {lab_pin.sym} 1580 0 0 0 {name=l91 lab=bm}
C {lab_pin.sym} 1620 0 0 0 {name=l92 lab=vdd}
C {sym/nfet.sym} 1600 100 0 0 {name=N32N model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1620 70 0 0 {name=l93 lab=bmb}
C {lab_pin.sym} 1620 130 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1580 100 0 0 {name=l95 lab=bm}
C {lab_pin.sym} 1620 100 0 0 {name=l96 lab=vss}
C {sym/pfet.sym} 1800 0 0 0 {name=N33P model=pmos_lvt l=21n nfin=1}
T {master keeper, minimum} 1840 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1820 30 0 0 {name=l98 lab=bmf}
C {lab_pin.sym} 1780 0 0 0 {name=l99 lab=bmb}
C {lab_pin.sym} 1820 0 0 0 {name=l100 lab=vdd}
C {sym/nfet.sym} 1800 100 0 0 {name=N33N model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1820 70 0 0 {name=l101 lab=bmf}
C {lab_pin.sym} 1820 130 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 1780 100 0 0 {name=l103 lab=bmb}
C {lab_pin.sym} 1820 100 0 0 {name=l104 lab=vss}
C {sym/nfet.sym} 2000 100 0 0 {name=N34N model=nmos_lvt l=21n nfin=1}
T {keeper closes while clk low} 2040 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 70 0 0 {name=l105 lab=bmf}
C {lab_pin.sym} 2020 130 0 0 {name=l106 lab=bm}
C {lab_pin.sym} 1980 100 0 0 {name=l107 lab=ckb}
C {lab_pin.sym} 2020 100 0 0 {name=l108 lab=vss}
C {sym/pfet.sym} 2000 0 0 0 {name=N34P model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2020 -30 0 0 {name=l109 lab=bmf}
C {lab_pin.sym} 2020 30 0 0 {name=l110 lab=bm}
C {lab_pin.sym} 1980 0 0 0 {name=l111 lab=cki}
C {lab_pin.sym} 2020 0 0 0 {name=l112 lab=vdd}
C {sym/nfet.sym} 1400 400 0 0 {name=N35N model=nmos_lvt l=21n nfin=1}
T {slave open while clk low} 1440 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 370 0 0 {name=l113 lab=bmb}
C {lab_pin.sym} 1420 430 0 0 {name=l114 lab=bs}
C {lab_pin.sym} 1380 400 0 0 {name=l115 lab=ckb}
C {lab_pin.sym} 1420 400 0 0 {name=l116 lab=vss}
C {sym/pfet.sym} 1400 300 0 0 {name=N35P model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1420 270 0 0 {name=l117 lab=bmb}
C {lab_pin.sym} 1420 330 0 0 {name=l118 lab=bs}
C {lab_pin.sym} 1380 300 0 0 {name=l119 lab=cki}
C {lab_pin.sym} 1420 300 0 0 {name=l120 lab=vdd}
C {sym/pfet.sym} 1600 300 0 0 {name=N36P model=pmos_lvt l=21n nfin=1}
T {minimum: two small gates} 1640 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 270 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1620 330 0 0 {name=l122 lab=b}
C {lab_pin.sym} 1580 300 0 0 {name=l123 lab=bs}
C {lab_pin.sym} 1620 300 0 0 {name=l124 lab=vdd}
C {sym/nfet.sym} 1600 400 0 0 {name=N36N model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1620 370 0 0 {name=l125 lab=b}
C {lab_pin.sym} 1620 430 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 1580 400 0 0 {name=l127 lab=bs}
C {lab_pin.sym} 1620 400 0 0 {name=l128 lab=vss}
C {sym/pfet.sym} 1800 300 0 0 {name=N37P model=pmos_lvt l=21n nfin=1}
T {slave keeper, minimum} 1840 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 270 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 1820 330 0 0 {name=l130 lab=bsf}
C {lab_pin.sym} 1780 300 0 0 {name=l131 lab=b}
C {lab_pin.sym} 1820 300 0 0 {name=l132 lab=vdd}
C {sym/nfet.sym} 1800 400 0 0 {name=N37N model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1820 370 0 0 {name=l133 lab=bsf}
C {lab_pin.sym} 1820 430 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 1780 400 0 0 {name=l135 lab=b}
C {lab_pin.sym} 1820 400 0 0 {name=l136 lab=vss}
C {sym/nfet.sym} 2000 400 0 0 {name=N38N model=nmos_lvt l=21n nfin=1}
T {keeper closes while clk high} 2040 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 370 0 0 {name=l137 lab=bsf}
C {lab_pin.sym} 2020 430 0 0 {name=l138 lab=bs}
C {lab_pin.sym} 1980 400 0 0 {name=l139 lab=cki}
C {lab_pin.sym} 2020 400 0 0 {name=l140 lab=vss}
C {sym/pfet.sym} 2000 300 0 0 {name=N38P model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2020 270 0 0 {name=l141 lab=bsf}
C {lab_pin.sym} 2020 330 0 0 {name=l142 lab=bs}
C {lab_pin.sym} 1980 300 0 0 {name=l143 lab=ckb}
C {lab_pin.sym} 2020 300 0 0 {name=l144 lab=vdd}
C {sym/pfet.sym} 0 600 0 0 {name=N50P model=pmos_lvt l=21n nfin=1}
T {Johnson feedback: four states, all in the cycle} 40 620 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l146 lab=bn}
C {lab_pin.sym} -20 600 0 0 {name=l147 lab=b}
C {lab_pin.sym} 20 600 0 0 {name=l148 lab=vdd}
C {sym/nfet.sym} 0 700 0 0 {name=N50N model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 670 0 0 {name=l149 lab=bn}
C {lab_pin.sym} 20 730 0 0 {name=l150 lab=vss}
C {lab_pin.sym} -20 700 0 0 {name=l151 lab=b}
C {lab_pin.sym} 20 700 0 0 {name=l152 lab=vss}
C {sym/pfet.sym} 0 900 0 0 {name=N60P model=pmos_lvt l=21n nfin=1}
T {hold delay: both flops share one clock edge} 40 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 20 930 0 0 {name=l154 lab=ad1}
C {lab_pin.sym} -20 900 0 0 {name=l155 lab=a}
C {lab_pin.sym} 20 900 0 0 {name=l156 lab=vdd}
C {sym/nfet.sym} 0 1000 0 0 {name=N60N model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 970 0 0 {name=l157 lab=ad1}
C {lab_pin.sym} 20 1030 0 0 {name=l158 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l159 lab=a}
C {lab_pin.sym} 20 1000 0 0 {name=l160 lab=vss}
C {sym/pfet.sym} 200 900 0 0 {name=N61P model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 220 870 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 220 930 0 0 {name=l162 lab=ad2}
C {lab_pin.sym} 180 900 0 0 {name=l163 lab=ad1}
C {lab_pin.sym} 220 900 0 0 {name=l164 lab=vdd}
C {sym/nfet.sym} 200 1000 0 0 {name=N61N model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 220 970 0 0 {name=l165 lab=ad2}
C {lab_pin.sym} 220 1030 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 180 1000 0 0 {name=l167 lab=ad1}
C {lab_pin.sym} 220 1000 0 0 {name=l168 lab=vss}
C {sym/pfet.sym} 400 900 0 0 {name=N62P model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 870 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 420 930 0 0 {name=l170 lab=ad3}
C {lab_pin.sym} 380 900 0 0 {name=l171 lab=ad2}
C {lab_pin.sym} 420 900 0 0 {name=l172 lab=vdd}
C {sym/nfet.sym} 400 1000 0 0 {name=N62N model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 420 970 0 0 {name=l173 lab=ad3}
C {lab_pin.sym} 420 1030 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 380 1000 0 0 {name=l175 lab=ad2}
C {lab_pin.sym} 420 1000 0 0 {name=l176 lab=vss}
C {sym/pfet.sym} 600 900 0 0 {name=N63P model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 620 870 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 620 930 0 0 {name=l178 lab=ad4}
C {lab_pin.sym} 580 900 0 0 {name=l179 lab=ad3}
C {lab_pin.sym} 620 900 0 0 {name=l180 lab=vdd}
C {sym/nfet.sym} 600 1000 0 0 {name=N63N model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 620 970 0 0 {name=l181 lab=ad4}
C {lab_pin.sym} 620 1030 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 580 1000 0 0 {name=l183 lab=ad3}
C {lab_pin.sym} 620 1000 0 0 {name=l184 lab=vss}
C {sym/pfet.sym} 800 900 0 0 {name=N64P model=pmos_lvt l=21n nfin=1}
T {hold delay: both flops share one clock edge} 840 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 870 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 820 930 0 0 {name=l186 lab=bd1}
C {lab_pin.sym} 780 900 0 0 {name=l187 lab=bn}
C {lab_pin.sym} 820 900 0 0 {name=l188 lab=vdd}
C {sym/nfet.sym} 800 1000 0 0 {name=N64N model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 820 970 0 0 {name=l189 lab=bd1}
C {lab_pin.sym} 820 1030 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 780 1000 0 0 {name=l191 lab=bn}
C {lab_pin.sym} 820 1000 0 0 {name=l192 lab=vss}
C {sym/pfet.sym} 1000 900 0 0 {name=N65P model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1020 870 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 1020 930 0 0 {name=l194 lab=bd2}
C {lab_pin.sym} 980 900 0 0 {name=l195 lab=bd1}
C {lab_pin.sym} 1020 900 0 0 {name=l196 lab=vdd}
C {sym/nfet.sym} 1000 1000 0 0 {name=N65N model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1020 970 0 0 {name=l197 lab=bd2}
C {lab_pin.sym} 1020 1030 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 980 1000 0 0 {name=l199 lab=bd1}
C {lab_pin.sym} 1020 1000 0 0 {name=l200 lab=vss}
C {sym/pfet.sym} 1200 900 0 0 {name=N66P model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1220 870 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 1220 930 0 0 {name=l202 lab=bd3}
C {lab_pin.sym} 1180 900 0 0 {name=l203 lab=bd2}
C {lab_pin.sym} 1220 900 0 0 {name=l204 lab=vdd}
C {sym/nfet.sym} 1200 1000 0 0 {name=N66N model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1220 970 0 0 {name=l205 lab=bd3}
C {lab_pin.sym} 1220 1030 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 1180 1000 0 0 {name=l207 lab=bd2}
C {lab_pin.sym} 1220 1000 0 0 {name=l208 lab=vss}
C {sym/pfet.sym} 1400 900 0 0 {name=N67P model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1420 870 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 1420 930 0 0 {name=l210 lab=bd4}
C {lab_pin.sym} 1380 900 0 0 {name=l211 lab=bd3}
C {lab_pin.sym} 1420 900 0 0 {name=l212 lab=vdd}
C {sym/nfet.sym} 1400 1000 0 0 {name=N67N model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1420 970 0 0 {name=l213 lab=bd4}
C {lab_pin.sym} 1420 1030 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 1380 1000 0 0 {name=l215 lab=bd3}
C {lab_pin.sym} 1420 1000 0 0 {name=l216 lab=vss}
C {sym/pfet.sym} 200 600 0 0 {name=N51P model=pmos_lvt l=21n nfin=2}
T {two fins: taper into the output stage} 240 620 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 570 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 220 630 0 0 {name=l218 lab=an}
C {lab_pin.sym} 180 600 0 0 {name=l219 lab=a}
C {lab_pin.sym} 220 600 0 0 {name=l220 lab=vdd}
C {sym/nfet.sym} 200 700 0 0 {name=N51N model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 220 670 0 0 {name=l221 lab=an}
C {lab_pin.sym} 220 730 0 0 {name=l222 lab=vss}
C {lab_pin.sym} 180 700 0 0 {name=l223 lab=a}
C {lab_pin.sym} 220 700 0 0 {name=l224 lab=vss}
C {sym/pfet.sym} 400 600 0 0 {name=N52P model=pmos_lvt l=21n nfin=8}
T {eight fins: sixteen load flops and the logic, about 8 fF} 440 620 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 570 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 420 630 0 0 {name=l226 lab=out}
C {lab_pin.sym} 380 600 0 0 {name=l227 lab=an}
C {lab_pin.sym} 420 600 0 0 {name=l228 lab=vdd}
C {sym/nfet.sym} 400 700 0 0 {name=N52N model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 420 670 0 0 {name=l229 lab=out}
C {lab_pin.sym} 420 730 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 380 700 0 0 {name=l231 lab=an}
C {lab_pin.sym} 420 700 0 0 {name=l232 lab=vss}
