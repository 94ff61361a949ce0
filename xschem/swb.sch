v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {swb.sch : bootstrapped NMOS switch for vcmi-level nodes} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -500 -200 0 0 {name=p1 lab=a}
C {iopin.sym} -500 -160 0 0 {name=p2 lab=b}
C {ipin.sym} -500 -120 0 0 {name=p3 lab=on}
C {ipin.sym} -500 -80 0 0 {name=p4 lab=onb}
C {iopin.sym} -500 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -500 0 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {main switch, Ron below 300 ohm at 0.93 V, ss_cold} 70 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=top}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=bottom}
T {boot capacitor, about 12 times the gate load} 330 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=release}
C {lab_pin.sym} -20 200 0 0 {name=l8 lab=onb}
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l10 lab=vss}
T {bottom plate to vss while off, small: 45 ns to settle} 70 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l11 lab=bottom}
C {lab_pin.sym} -20 800 0 0 {name=l12 lab=lift}
C {lab_pin.sym} 20 830 0 1 {name=l13 lab=release}
C {lab_pin.sym} 20 800 0 1 {name=l14 lab=vss}
T {waits for lift, so the bottom plate is not pulled down while the gate is still high} 70 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l16 lab=gate}
C {lab_pin.sym} 320 230 0 1 {name=l17 lab=top}
C {lab_pin.sym} 320 200 0 1 {name=l18 lab=top}
T {recharges the boot capacitor to vdd while off} 370 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l19 lab=a}
C {lab_pin.sym} -20 400 0 0 {name=l20 lab=gate}
C {lab_pin.sym} 20 430 0 1 {name=l21 lab=bottom}
C {lab_pin.sym} 20 400 0 1 {name=l22 lab=vss}
T {bottom plate follows a while on} 70 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l23 lab=top}
C {lab_pin.sym} 280 400 0 0 {name=l24 lab=lift}
C {lab_pin.sym} 320 430 0 1 {name=l25 lab=gate}
C {lab_pin.sym} 320 400 0 1 {name=l26 lab=top}
T {boot capacitor onto the gate, body on top} 370 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l28 lab=on}
C {lab_pin.sym} 620 230 0 1 {name=l29 lab=lift}
C {lab_pin.sym} 620 200 0 1 {name=l30 lab=vdd}
T {holds M5 off while off} 670 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l31 lab=lift}
C {lab_pin.sym} 580 400 0 0 {name=l32 lab=on}
C {lab_pin.sym} 620 430 0 1 {name=l33 lab=bottom}
C {lab_pin.sym} 620 400 0 1 {name=l34 lab=vss}
T {starts M5 at the rising edge} 670 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l35 lab=lift}
C {lab_pin.sym} 580 600 0 0 {name=l36 lab=gate}
C {lab_pin.sym} 620 630 0 1 {name=l37 lab=bottom}
C {lab_pin.sym} 620 600 0 1 {name=l38 lab=vss}
T {keeps M5 at exactly vdd of Vgs while on} 670 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M9 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l39 lab=gate}
C {lab_pin.sym} -20 600 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l41 lab=on}
C {lab_pin.sym} 20 600 0 1 {name=l42 lab=vss}
T {returns gate to on, so its Vds stays at the node level while on} 70 590 0 0 0.15 0.15 {}
