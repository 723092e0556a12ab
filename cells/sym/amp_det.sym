v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=sig dir=in}
T {sig} -75 -56 0 0 0.15 0.15 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=dum dir=in}
T {dum} -75 -36 0 0 0.15 0.15 {}
L 4 100 -50 80 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=th0 dir=out}
T {th0} 75 -56 0 1 0.15 0.15 {}
L 4 100 -30 80 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=th1 dir=out}
T {th1} 75 -36 0 1 0.15 0.15 {}
L 4 100 -10 80 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=th2 dir=out}
T {th2} 75 -16 0 1 0.15 0.15 {}
L 4 100 10 80 10 {}
B 5 97.5 7.5 102.5 12.5 {name=th3 dir=out}
T {th3} 75 4 0 1 0.15 0.15 {}
L 4 100 30 80 30 {}
B 5 97.5 27.5 102.5 32.5 {name=rf dir=out}
T {rf} 75 24 0 1 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=ngm dir=in}
T {ngm} -75 -16 0 0 0.15 0.15 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=nbias dir=in}
T {nbias} -75 4 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vdd dir=inout}
T {vdd} -75 24 0 0 0.15 0.15 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=vss dir=inout}
T {vss} -75 44 0 0 0.15 0.15 {}
T {@symname} -40 -90 0 0 0.2 0.2 {}
T {@name} -40 75 0 0 0.2 0.2 {}
