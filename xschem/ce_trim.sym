v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -42.5 -42.5 -37.5 -37.5 {name=v2 dir=inout}
L 4 -40 -40 -30 -40 {}
T {v2} -28 -44 0 0 0.08 0.08 {}
B 5 -42.5 -32.5 -37.5 -27.5 {name=s1 dir=inout}
L 4 -40 -30 -30 -30 {}
T {s1} -28 -34 0 0 0.08 0.08 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=vcmi dir=inout}
L 4 -40 -20 -30 -20 {}
T {vcmi} -28 -24 0 0 0.08 0.08 {}
B 5 -42.5 -12.5 -37.5 -7.5 {name=trim0 dir=in}
L 4 -40 -10 -30 -10 {}
T {trim0} -28 -14 0 0 0.08 0.08 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=trim1 dir=in}
L 4 -40 0 -30 0 {}
T {trim1} -28 -4 0 0 0.08 0.08 {}
B 5 -42.5 7.5 -37.5 12.5 {name=trim2 dir=in}
L 4 -40 10 -30 10 {}
T {trim2} -28 6 0 0 0.08 0.08 {}
B 5 -42.5 17.5 -37.5 22.5 {name=trim3 dir=in}
L 4 -40 20 -30 20 {}
T {trim3} -28 16 0 0 0.08 0.08 {}
B 5 -42.5 27.5 -37.5 32.5 {name=trim4 dir=in}
L 4 -40 30 -30 30 {}
T {trim4} -28 26 0 0 0.08 0.08 {}
B 5 -42.5 37.5 -37.5 42.5 {name=join dir=in}
L 4 -40 40 -30 40 {}
T {join} -28 36 0 0 0.08 0.08 {}
B 5 -42.5 47.5 -37.5 52.5 {name=joinb dir=in}
L 4 -40 50 -30 50 {}
T {joinb} -28 46 0 0 0.08 0.08 {}
B 5 -42.5 57.5 -37.5 62.5 {name=park dir=in}
L 4 -40 60 -30 60 {}
T {park} -28 56 0 0 0.08 0.08 {}
B 5 -42.5 67.5 -37.5 72.5 {name=parkb dir=in}
L 4 -40 70 -30 70 {}
T {parkb} -28 66 0 0 0.08 0.08 {}
B 5 -42.5 77.5 -37.5 82.5 {name=p2d dir=in}
L 4 -40 80 -30 80 {}
T {p2d} -28 76 0 0 0.08 0.08 {}
B 5 -42.5 87.5 -37.5 92.5 {name=p2db dir=in}
L 4 -40 90 -30 90 {}
T {p2db} -28 86 0 0 0.08 0.08 {}
B 5 -42.5 97.5 -37.5 102.5 {name=vcm dir=inout}
L 4 -40 100 -30 100 {}
T {vcm} -28 96 0 0 0.08 0.08 {}
B 5 -42.5 107.5 -37.5 112.5 {name=vdd dir=inout}
L 4 -40 110 -30 110 {}
T {vdd} -28 106 0 0 0.08 0.08 {}
B 5 -42.5 117.5 -37.5 122.5 {name=vss dir=inout}
L 4 -40 120 -30 120 {}
T {vss} -28 116 0 0 0.08 0.08 {}
P 4 5 -30 -50 40 -50 40 130 -30 130 -30 -50 {}
T {@symname} -25 -65 0 0 0.2 0.2 {}
T {@name} -25 135 0 0 0.2 0.2 {}
