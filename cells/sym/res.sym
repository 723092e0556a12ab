v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=resistor
format="@name @pinlist \{ @value *res_scale\}"
template="name=R1 value=1k"}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
P 4 8 0 -20 7.5 -16.25 -7.5 -8.75 7.5 -1.25 -7.5 6.25 7.5 13.75 -7.5 20 0 20 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=m dir=inout}
T {@value} 15 -6.25 0 0 0.2 0.2 {}
T {@name} 15 -18.75 0 0 0.2 0.2 {}
