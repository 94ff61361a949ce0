v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=vcm dir=in}
L 4 -60 -30 -40 -30 {}
T {vcm} -36 -36 0 0 0.2 0.2 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=ibias dir=in}
L 4 -60 -10 -40 -10 {}
T {ibias} -36 -16 0 0 0.2 0.2 {}
B 5 57.5 -32.5 62.5 -27.5 {name=vcmi dir=out}
L 4 40 -30 60 -30 {}
T {vcmi} 36 -36 0 1 0.2 0.2 {}
B 5 57.5 -12.5 62.5 -7.5 {name=nbias dir=out}
L 4 40 -10 60 -10 {}
T {nbias} 36 -16 0 1 0.2 0.2 {}
B 5 57.5 7.5 62.5 12.5 {name=pbias dir=out}
L 4 40 10 60 10 {}
T {pbias} 36 4 0 1 0.2 0.2 {}
B 5 57.5 27.5 62.5 32.5 {name=retbias dir=out}
L 4 40 30 60 30 {}
T {retbias} 36 24 0 1 0.2 0.2 {}
B 5 -62.5 7.5 -57.5 12.5 {name=vdd dir=inout}
L 4 -60 10 -40 10 {}
T {vdd} -36 4 0 0 0.2 0.2 {}
B 5 -62.5 27.5 -57.5 32.5 {name=vss dir=inout}
L 4 -60 30 -40 30 {}
T {vss} -36 24 0 0 0.2 0.2 {}
P 4 5 -40 -50 40 -50 40 50 -40 50 -40 -50 {}
T {@symname} -30 -70 0 0 0.2 0.2 {}
T {@name} -30 55 0 0 0.2 0.2 {}
