v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
amp.sch : two-stage Miller amplifier, gain 100 by ratios
------------------------------------------------------------} -400 -420 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -240 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=nbias}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=pbias}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=retbias}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=vss}
T {input stage} -400 30 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 140 0 0 {name=M1 L=1 W=125 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 110 0 1 {name=l1 lab=x1}
C {lab_pin.sym} -220 140 0 0 {name=l2 lab=inp}
C {lab_pin.sym} -180 170 0 1 {name=l3 lab=tail}
C {lab_pin.sym} -180 140 0 1 {name=l4 lab=tail}
T {pair at 2 uA/sq like M4, so
gm1/gm4 is a current ratio,
L=1 for low gds} -260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=M2 L=1 W=125 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 110 0 1 {name=l5 lab=x2}
C {lab_pin.sym} 180 140 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 220 170 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 220 140 0 1 {name=l8 lab=tail}
T {matches M1} 140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 140 0 0 {name=M3 L=2 W=560 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 110 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 580 140 0 0 {name=l10 lab=tbias}
C {lab_pin.sym} 620 170 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 140 0 1 {name=l12 lab=vss}
T {tail, 14 units of M17 (560 uA),
twice the bleed less the load} 540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 140 0 0 {name=M4 L=1 W=10.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 110 0 1 {name=l13 lab=x1}
C {lab_pin.sym} 980 140 0 0 {name=l14 lab=x1}
C {lab_pin.sym} 1020 170 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1020 140 0 1 {name=l16 lab=vss}
T {diode load and M5 mirror
input, 1/50 of M5 sets the
stage-1 gain} 940 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 140 0 0 {name=M6 L=0.5 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 110 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1380 140 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1420 170 0 1 {name=l19 lab=x2}
C {lab_pin.sym} 1420 140 0 1 {name=l20 lab=x2}
T {diode from vdd takes the whole
tail under overdrive, so M2 never
outruns a bleed, W/L 80 leaves M2
0.48 V at ss_cold, deep n-well} 1340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 140 0 0 {name=M7 L=2 W=310 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l21 lab=x1}
C {lab_pin.sym} 1780 140 0 0 {name=l22 lab=pbl}
C {lab_pin.sym} 1820 110 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1820 140 0 1 {name=l24 lab=vdd}
T {bleed feeds M1 and M4, L=2
keeps its gds at 1 percent of
gm4} 1740 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 520 0 0 {name=M16 L=2 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 550 0 1 {name=l25 lab=tbias}
C {lab_pin.sym} -220 520 0 0 {name=l26 lab=pbl}
C {lab_pin.sym} -180 490 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} -180 520 0 1 {name=l28 lab=vdd}
T {tail reference at the bleed
density, so the tail tracks the
bleeds through every pbl kick} -260 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=M17 L=2 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l66 lab=tbias}
C {lab_pin.sym} 180 520 0 0 {name=l67 lab=tbias}
C {lab_pin.sym} 220 550 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 220 520 0 1 {name=l69 lab=vss}
T {tail diode at 1 uA/um, 40 uA
settles the tail line in about
20 ns} 140 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 520 0 0 {name=R2 W=0.5 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 490 0 0 {name=l70 lab=pbias}
C {lab_pin.sym} 600 550 0 0 {name=l71 lab=pbl}
C {lab_pin.sym} 580 520 0 0 {name=l72 lab=vss}
T {about 20 kohm, keeps the M10
gate kick at a rail exit off the
shared pbias, 0.3 us at start-up} 540 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 520 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 490 0 0 {name=l73 lab=pbl}
C {lab_pin.sym} 1000 550 0 0 {name=l74 lab=vdd}
T {1.8 pF to vdd, trims that kick;
10 pF held start-up past 5 us} 940 570 0 0 0.2 0.2 {}
T {output stage} -400 910 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 1020 0 0 {name=M5 L=1 W=500 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 990 0 1 {name=l29 lab=out}
C {lab_pin.sym} -220 1020 0 0 {name=l30 lab=x1}
C {lab_pin.sym} -180 1050 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -180 1020 0 1 {name=l32 lab=vss}
T {output device, about 0.93 mA
at 2 uA/sq, L=1 for low gds} -260 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1020 0 0 {name=M9 L=1 W=11 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 990 0 1 {name=l33 lab=ret}
C {lab_pin.sym} 180 1020 0 0 {name=l34 lab=ret}
C {lab_pin.sym} 220 1050 0 1 {name=l35 lab=out}
C {lab_pin.sym} 220 1020 0 1 {name=l36 lab=out}
T {diode load at 8 uA/sq to the
return, sets the stage-2 gain,
deep n-well} 140 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1020 0 0 {name=M10 L=2 W=900 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1050 0 1 {name=l37 lab=out}
C {lab_pin.sym} 580 1020 0 0 {name=l38 lab=pbl}
C {lab_pin.sym} 620 990 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 620 1020 0 1 {name=l40 lab=vdd}
T {bleed, carries 90 percent of
the M5 current} 540 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1020 0 0 {name=C1 model=cap_mim_m3_1 W=41 L=41 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 990 0 0 {name=l41 lab=zero}
C {lab_pin.sym} 1000 1050 0 0 {name=l42 lab=out}
T {Miller capacitor 3.4 pF, sets
GBW} 940 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1020 0 0 {name=R1 W=4 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 990 0 0 {name=l43 lab=x1}
C {lab_pin.sym} 1400 1050 0 0 {name=l44 lab=zero}
C {lab_pin.sym} 1380 1020 0 0 {name=l45 lab=vss}
T {about 180 ohm, puts the Miller
zero in the left half plane} 1340 1070 0 0 0.2 0.2 {}
T {output return regulator} -400 1410 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 1520 0 0 {name=M11 L=0.5 W=200 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1550 0 1 {name=l46 lab=ret}
C {lab_pin.sym} -220 1520 0 0 {name=l47 lab=gate}
C {lab_pin.sym} -180 1490 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} -180 1520 0 1 {name=l49 lab=vdd}
T {pass device, wide for a low
drop at 4x load current} -260 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1520 0 0 {name=M12 L=0.35 W=70 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1550 0 1 {name=l50 lab=shift}
C {lab_pin.sym} 180 1520 0 0 {name=l51 lab=shift}
C {lab_pin.sym} 220 1490 0 1 {name=l52 lab=ret}
C {lab_pin.sym} 220 1520 0 1 {name=l53 lab=ret}
T {PMOS shifter brings ret down
to the error amplifier, own
n-well} 140 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1520 0 0 {name=M13 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1490 0 1 {name=l54 lab=gate}
C {lab_pin.sym} 580 1520 0 0 {name=l55 lab=retbias}
C {lab_pin.sym} 620 1550 0 1 {name=l56 lab=shift}
C {lab_pin.sym} 620 1520 0 1 {name=l57 lab=vss}
T {common-gate error amplifier,
75 uA for a fast loop} 540 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1520 0 0 {name=M14 L=2 W=80 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1550 0 1 {name=l58 lab=gate}
C {lab_pin.sym} 980 1520 0 0 {name=l59 lab=pbl}
C {lab_pin.sym} 1020 1490 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 1020 1520 0 1 {name=l61 lab=vdd}
T {error amplifier load} 940 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1520 0 0 {name=M15 L=2 W=150 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1490 0 1 {name=l62 lab=shift}
C {lab_pin.sym} 1380 1520 0 0 {name=l63 lab=nbias}
C {lab_pin.sym} 1420 1550 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1420 1520 0 1 {name=l65 lab=vss}
T {sink for M12 and M13} 1340 1570 0 0 0.2 0.2 {}
