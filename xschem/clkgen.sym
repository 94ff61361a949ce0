v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -42.5 -42.5 -37.5 -37.5 {name=clk dir=in}
L 4 -40 -40 -30 -40 {}
T {clk} -28 -44 0 0 0.08 0.08 {}
B 5 -42.5 -32.5 -37.5 -27.5 {name=p1 dir=out}
L 4 -40 -30 -30 -30 {}
T {p1} -28 -34 0 0 0.08 0.08 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=p1b dir=out}
L 4 -40 -20 -30 -20 {}
T {p1b} -28 -24 0 0 0.08 0.08 {}
B 5 -42.5 -12.5 -37.5 -7.5 {name=p1d dir=out}
L 4 -40 -10 -30 -10 {}
T {p1d} -28 -14 0 0 0.08 0.08 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=p1db dir=out}
L 4 -40 0 -30 0 {}
T {p1db} -28 -4 0 0 0.08 0.08 {}
B 5 -42.5 7.5 -37.5 12.5 {name=p2 dir=out}
L 4 -40 10 -30 10 {}
T {p2} -28 6 0 0 0.08 0.08 {}
B 5 -42.5 17.5 -37.5 22.5 {name=p2b dir=out}
L 4 -40 20 -30 20 {}
T {p2b} -28 16 0 0 0.08 0.08 {}
B 5 -42.5 27.5 -37.5 32.5 {name=p2d dir=out}
L 4 -40 30 -30 30 {}
T {p2d} -28 26 0 0 0.08 0.08 {}
B 5 -42.5 37.5 -37.5 42.5 {name=p2db dir=out}
L 4 -40 40 -30 40 {}
T {p2db} -28 36 0 0 0.08 0.08 {}
B 5 -42.5 47.5 -37.5 52.5 {name=vdd dir=inout}
L 4 -40 50 -30 50 {}
T {vdd} -28 46 0 0 0.08 0.08 {}
B 5 -42.5 57.5 -37.5 62.5 {name=vss dir=inout}
L 4 -40 60 -30 60 {}
T {vss} -28 56 0 0 0.08 0.08 {}
P 4 5 -30 -50 40 -50 40 80 -30 80 -30 -50 {}
T {@symname} -25 -65 0 0 0.2 0.2 {}
T {@name} -25 85 0 0 0.2 0.2 {}
