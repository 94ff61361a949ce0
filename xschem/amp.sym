v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=inp dir=in}
L 4 -60 -60 -40 -60 {}
T {inp} -36 -66 0 0 0.2 0.2 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=inn dir=in}
L 4 -60 -40 -40 -40 {}
T {inn} -36 -46 0 0 0.2 0.2 {}
B 5 57.5 -62.5 62.5 -57.5 {name=out dir=out}
L 4 40 -60 60 -60 {}
T {out} 36 -66 0 1 0.2 0.2 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=nbias dir=in}
L 4 -60 -20 -40 -20 {}
T {nbias} -36 -26 0 0 0.2 0.2 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=pbias dir=in}
L 4 -60 0 -40 0 {}
T {pbias} -36 -6 0 0 0.2 0.2 {}
B 5 -62.5 17.5 -57.5 22.5 {name=retbias dir=in}
L 4 -60 20 -40 20 {}
T {retbias} -36 14 0 0 0.2 0.2 {}
B 5 -62.5 37.5 -57.5 42.5 {name=vdd dir=inout}
L 4 -60 40 -40 40 {}
T {vdd} -36 34 0 0 0.2 0.2 {}
B 5 -62.5 57.5 -57.5 62.5 {name=vss dir=inout}
L 4 -60 60 -40 60 {}
T {vss} -36 54 0 0 0.2 0.2 {}
P 4 5 -40 -80 40 -80 40 80 -40 80 -40 -80 {}
T {@symname} -30 -100 0 0 0.2 0.2 {}
T {@name} -30 85 0 0 0.2 0.2 {}
