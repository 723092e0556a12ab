v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 -80 110 80 110 {}
L 4 -80 -110 -80 110 {}
L 4 80 -110 80 110 {}
L 4 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=th0 dir=in}
T {th0} -75 -96 0 0 0.15 0.15 {}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=th1 dir=in}
T {th1} -75 -76 0 0 0.15 0.15 {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=th2 dir=in}
T {th2} -75 -56 0 0 0.15 0.15 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=th3 dir=in}
T {th3} -75 -36 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=rf dir=in}
T {rf} -75 -16 0 0 0.15 0.15 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=dsel0 dir=in}
T {dsel0} -75 4 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=dsel1 dir=in}
T {dsel1} -75 24 0 0 0.15 0.15 {}
L 4 100 -90 80 -90 {}
B 5 97.5 -92.5 102.5 -87.5 {name=det dir=out}
T {det} 75 -96 0 1 0.15 0.15 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=ngm dir=in}
T {ngm} -75 44 0 0 0.15 0.15 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=vdd dir=inout}
T {vdd} -75 64 0 0 0.15 0.15 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=vss dir=inout}
T {vss} -75 84 0 0 0.15 0.15 {}
T {@symname} -40 -130 0 0 0.2 0.2 {}
T {@name} -40 115 0 0 0.2 0.2 {}
