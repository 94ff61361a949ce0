v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
levels.sch : vcmi replica and amplifier bias lines
------------------------------------------------------------} -400 -420 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=vcm}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=ibias}
C {opin.sym} -400 -240 0 0 {name=p3 lab=vcmi}
C {opin.sym} -400 -210 0 0 {name=p4 lab=nbias}
C {opin.sym} -400 -180 0 0 {name=p5 lab=pbias}
C {opin.sym} -400 -150 0 0 {name=p6 lab=retbias}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=vss}
T {bias} -400 30 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 140 0 0 {name=M1 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 110 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -220 140 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -180 170 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -180 140 0 1 {name=l4 lab=vss}
T {bias diode, 1 uA per um of W
for every NMOS source} -260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=M2 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 110 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} 180 140 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 220 170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 140 0 1 {name=l8 lab=vss}
T {20 uA into the PMOS diode} 140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 140 0 0 {name=M3 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l9 lab=pbias}
C {lab_pin.sym} 580 140 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 620 110 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 140 0 1 {name=l12 lab=vdd}
T {PMOS bias diode, 1 uA per um
of W for every PMOS source} 540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 140 0 0 {name=R3 W=1 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 110 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 1000 170 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 980 140 0 0 {name=l15 lab=vss}
T {about 2 kohm, with C6 filters
the ibias pin, carries no DC} 940 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 140 0 0 {name=C5 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 110 0 0 {name=l16 lab=pbias}
C {lab_pin.sym} 1400 170 0 0 {name=l17 lab=vdd}
T {5 pF, holds pbias against the
bleed Cgd} 1340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 140 0 0 {name=C6 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 110 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 1800 170 0 0 {name=l19 lab=vss}
T {5 pF, holds nbias against the
tail Cgd} 1740 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 140 0 0 {name=M20 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 110 0 1 {name=l103 lab=pbias_local}
C {lab_pin.sym} 2180 140 0 0 {name=l104 lab=ibias}
C {lab_pin.sym} 2220 170 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 2220 140 0 1 {name=l106 lab=vss}
T {20 uA into a PMOS diode of
the vcmi loop's own, as M2} 2140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 140 0 0 {name=M21 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 170 0 1 {name=l107 lab=pbias_local}
C {lab_pin.sym} 2580 140 0 0 {name=l108 lab=pbias_local}
C {lab_pin.sym} 2620 110 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 2620 140 0 1 {name=l110 lab=vdd}
T {copy of M3 for M6 and M10. pbias
dips for 1 us when the amplifiers
leave the rail, and M10 would pass
that into M9 and starve M8, sagging
vcmi. W 10 moved the vcmi loop gain} 2540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 140 0 0 {name=C8 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 110 0 0 {name=l111 lab=pbias_local}
C {lab_pin.sym} 3000 170 0 0 {name=l112 lab=vdd}
T {20 pF, makes pbias_local as stiff
as pbias at the vcmi crossover,
where 5 pF cost 0.1 deg at ff_hot} 2940 190 0 0 0.2 0.2 {}
T {vcmi} -400 530 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} -200 640 0 0 {name=R1 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 610 0 0 {name=l20 lab=vcm}
C {lab_pin.sym} -200 670 0 0 {name=l21 lab=tail}
C {lab_pin.sym} -220 640 0 0 {name=l22 lab=vss}
T {about 10 kohm, sets the tail
level 0.18 V below vcm} -260 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=M4 L=2 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 610 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 180 640 0 0 {name=l24 lab=nbias}
C {lab_pin.sym} 220 670 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 220 640 0 1 {name=l26 lab=vss}
T {sinks the resistor and M5
currents} 140 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 640 0 0 {name=M5 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 610 0 1 {name=l27 lab=vcgbias}
C {lab_pin.sym} 580 640 0 0 {name=l28 lab=vcgbias}
C {lab_pin.sym} 620 670 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 620 640 0 1 {name=l30 lab=vss}
T {replica of M9 at 1/4 current} 540 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 640 0 0 {name=M6 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l31 lab=vcgbias}
C {lab_pin.sym} 980 640 0 0 {name=l32 lab=pbias_local}
C {lab_pin.sym} 1020 610 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1020 640 0 1 {name=l34 lab=vdd}
T {feeds M5} 940 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 640 0 0 {name=M7 L=0.5 W=120 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l35 lab=vcmi}
C {lab_pin.sym} 1380 640 0 0 {name=l36 lab=vgate}
C {lab_pin.sym} 1420 610 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1420 640 0 1 {name=l38 lab=vdd}
T {vcmi pass device, wide so M9
keeps its headroom at ss_cold} 1340 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 640 0 0 {name=M8 L=1 W=27 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 610 0 1 {name=l39 lab=vcmi}
C {lab_pin.sym} 1780 640 0 0 {name=l40 lab=vcmi}
C {lab_pin.sym} 1820 670 0 1 {name=l41 lab=vshift}
C {lab_pin.sym} 1820 640 0 1 {name=l42 lab=vshift}
T {replica of the input pair at 2
uA/sq, vcmi sits one pair Vgs
above the tail level} 1740 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 1020 0 0 {name=M9 L=0.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 990 0 1 {name=l43 lab=vgate}
C {lab_pin.sym} -220 1020 0 0 {name=l44 lab=vcgbias}
C {lab_pin.sym} -180 1050 0 1 {name=l45 lab=vshift}
C {lab_pin.sym} -180 1020 0 1 {name=l46 lab=vss}
T {error amplifier at 80 uA, holds
vshift at the tail level} -260 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1020 0 0 {name=M10 L=2 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1050 0 1 {name=l47 lab=vgate}
C {lab_pin.sym} 180 1020 0 0 {name=l48 lab=pbias_local}
C {lab_pin.sym} 220 990 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 220 1020 0 1 {name=l50 lab=vdd}
T {error amplifier load, 80 uA} 140 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1020 0 0 {name=M11 L=2 W=140 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 990 0 1 {name=l51 lab=vshift}
C {lab_pin.sym} 580 1020 0 0 {name=l52 lab=nbias}
C {lab_pin.sym} 620 1050 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 620 1020 0 1 {name=l54 lab=vss}
T {sink for M8 and M9, 140 uA} 540 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1020 0 0 {name=C1 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 990 0 0 {name=l55 lab=vcmi}
C {lab_pin.sym} 1000 1050 0 0 {name=l56 lab=vss}
T {10 pF reservoir for switch
charge} 940 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1020 0 0 {name=R2 W=6 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 990 0 0 {name=l57 lab=vcmi}
C {lab_pin.sym} 1400 1050 0 0 {name=l58 lab=snubber}
C {lab_pin.sym} 1380 1020 0 0 {name=l59 lab=vss}
T {about 150 ohm, damps the
regulator against C1} 1340 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1020 0 0 {name=C3 model=cap_mim_m3_1 W=141.3 L=141.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 990 0 0 {name=l60 lab=snubber}
C {lab_pin.sym} 1800 1050 0 0 {name=l61 lab=vss}
T {40 pF damping capacitor} 1740 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 1400 0 0 {name=C4 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 1370 0 0 {name=l62 lab=tail}
C {lab_pin.sym} -200 1430 0 0 {name=l63 lab=vss}
T {5 pF, keeps vcm noise out of
vcmi} -260 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1400 0 0 {name=R4 W=1 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1370 0 0 {name=l90 lab=vgate}
C {lab_pin.sym} 200 1430 0 0 {name=l91 lab=lead}
C {lab_pin.sym} 180 1400 0 0 {name=l92 lab=vss}
T {about 30 kohm, with C7 caps the
error amplifier gain above 2.7 MHz} 140 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1400 0 0 {name=C7 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1370 0 0 {name=l93 lab=lead}
C {lab_pin.sym} 600 1430 0 0 {name=l94 lab=vdd}
T {2 pF, blocks DC so that
vcmi keeps its level} 540 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1400 0 0 {name=M18 L=2 W=200 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 1 {name=l95 lab=vcmi}
C {lab_pin.sym} 980 1400 0 0 {name=l96 lab=nbias}
C {lab_pin.sym} 1020 1430 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1020 1400 0 1 {name=l98 lab=vss}
T {200 uA standing load, so M7 runs at
four times its gm and the loop holds
vcmi against the plates' charge from
0.5 to 2 MHz} 940 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1400 0 0 {name=M19 L=10 W=20 nf=1 mult=600 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1380 1400 0 0 {name=l100 lab=vcmi}
C {lab_pin.sym} 1420 1430 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1420 1400 0 1 {name=l102 lab=vss}
T {about 1 nF of gate on vcmi (0.12 mm2,
under the MiM). A phase's 1 to 3 pC
then kicks vcmi by 1 to 3 mV, where C1
alone let it ring by 20 to 50 mV} 1340 1450 0 0 0.2 0.2 {}
T {output return reference} -400 1790 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 1900 0 0 {name=M12 L=2 W=42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1930 0 1 {name=l64 lab=retref}
C {lab_pin.sym} -220 1900 0 0 {name=l65 lab=pbias}
C {lab_pin.sym} -180 1870 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} -180 1900 0 1 {name=l67 lab=vdd}
T {feeds M13 and M14} -260 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1900 0 0 {name=M13 L=1 W=2.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1870 0 1 {name=l68 lab=retref}
C {lab_pin.sym} 180 1900 0 0 {name=l69 lab=retref}
C {lab_pin.sym} 220 1930 0 1 {name=l70 lab=vcm}
C {lab_pin.sym} 220 1900 0 1 {name=l71 lab=vcm}
T {replica of the output load at
1/4 current} 140 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1900 0 0 {name=M14 L=0.35 W=17.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1930 0 1 {name=l72 lab=rshift}
C {lab_pin.sym} 580 1900 0 0 {name=l73 lab=rshift}
C {lab_pin.sym} 620 1870 0 1 {name=l74 lab=retref}
C {lab_pin.sym} 620 1900 0 1 {name=l75 lab=retref}
T {replica of the amplifier
shifter at 1/4} 540 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1900 0 0 {name=M15 L=2 W=37.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1870 0 1 {name=l76 lab=rshift}
C {lab_pin.sym} 980 1900 0 0 {name=l77 lab=nbias}
C {lab_pin.sym} 1020 1930 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1020 1900 0 1 {name=l79 lab=vss}
T {sink, 1/4 of the amplifier
sink} 940 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1900 0 0 {name=M16 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1870 0 1 {name=l80 lab=retbias}
C {lab_pin.sym} 1380 1900 0 0 {name=l81 lab=retbias}
C {lab_pin.sym} 1420 1930 0 1 {name=l82 lab=rshift}
C {lab_pin.sym} 1420 1900 0 1 {name=l83 lab=vss}
T {replica of the error amplifier
at 1/4} 1340 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1900 0 0 {name=M17 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1930 0 1 {name=l84 lab=retbias}
C {lab_pin.sym} 1780 1900 0 0 {name=l85 lab=pbias}
C {lab_pin.sym} 1820 1870 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1820 1900 0 1 {name=l87 lab=vdd}
T {feeds M16} 1740 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 2280 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 2250 0 0 {name=l88 lab=retbias}
C {lab_pin.sym} -200 2310 0 0 {name=l89 lab=vss}
T {0.8 pF decoupling of the two
CG gates} -260 2330 0 0 0.2 0.2 {}
