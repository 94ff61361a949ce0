v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -42.5 -42.5 -37.5 -37.5 {name=a dir=inout}
L 4 -40 -40 -30 -40 {}
T {a} -28 -44 0 0 0.08 0.08 {}
B 5 -42.5 -32.5 -37.5 -27.5 {name=b dir=inout}
L 4 -40 -30 -30 -30 {}
T {b} -28 -34 0 0 0.08 0.08 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=on dir=in}
L 4 -40 -20 -30 -20 {}
T {on} -28 -24 0 0 0.08 0.08 {}
B 5 -42.5 -12.5 -37.5 -7.5 {name=onb dir=in}
L 4 -40 -10 -30 -10 {}
T {onb} -28 -14 0 0 0.08 0.08 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=vdd dir=inout}
L 4 -40 0 -30 0 {}
T {vdd} -28 -4 0 0 0.08 0.08 {}
B 5 -42.5 7.5 -37.5 12.5 {name=vss dir=inout}
L 4 -40 10 -30 10 {}
T {vss} -28 6 0 0 0.08 0.08 {}
P 4 5 -30 -50 40 -50 40 30 -30 30 -30 -50 {}
T {@symname} -25 -65 0 0 0.2 0.2 {}
T {@name} -25 35 0 0 0.2 0.2 {}
