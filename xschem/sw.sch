v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sw.sch : NMOS-only switch with half-size dummy} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=a}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=b}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=on}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=onb}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=on}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {sized at ss_cold for 12 pF to 0.01 % in 20 ns at 0.65 V} 70 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=b}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=onb}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=b}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {half-size dummy cancels the channel charge on b} 370 -10 0 0 0.15 0.15 {}
