v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 -80 90 80 90 {}
L 4 -80 -90 -80 90 {}
L 4 80 -90 80 90 {}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=thr0 dir=in}
T {thr0} -75 -76 0 0 0.15 0.15 {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=thr1 dir=in}
T {thr1} -75 -56 0 0 0.15 0.15 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=thr2 dir=in}
T {thr2} -75 -36 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=thr3 dir=in}
T {thr3} -75 -16 0 0 0.15 0.15 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=thr4 dir=in}
T {thr4} -75 4 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=thr5 dir=in}
T {thr5} -75 24 0 0 0.15 0.15 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=thr6 dir=in}
T {thr6} -75 44 0 0 0.15 0.15 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=thr7 dir=in}
T {thr7} -75 64 0 0 0.15 0.15 {}
L 4 100 -70 80 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=refp dir=out}
T {refp} 75 -76 0 1 0.15 0.15 {}
L 4 100 -50 80 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=refn dir=out}
T {refn} 75 -56 0 1 0.15 0.15 {}
L 4 0 -110 0 -90 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
L 4 0 90 0 110 {}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
T {@symname} -70 70 0 0 0.2 0.2 {}
T {@name} 85 -110 0 0 0.2 0.2 {}
