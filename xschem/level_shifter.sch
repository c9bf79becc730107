v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {edges cross through the two coupling capacitors; each holds about vd, so neither sees more than 1.95 V} -40 -530 0 0 0.25 0.25 {}
T {dc restore: a bridge nfet with gate and p-well at vd passes the low of a weak lower inverter to the latch node,} -40 -500 0 0 0.25 0.25 {}
T {so the latch follows a static in from power-up on. It never pulls a node below vd, because the latch nfet clamps it there.} -40 -475 0 0 0.25 0.25 {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=in}
C {opin.sym} -500 -270 0 0 {name=p2 lab=out}
C {opin.sym} -500 -240 0 0 {name=p3 lab=outb}
C {iopin.sym} -500 -210 0 0 {name=p4 lab=vin}
C {iopin.sym} -500 -180 0 0 {name=p5 lab=vd}
C {iopin.sym} -500 -150 0 0 {name=p6 lab=gnd}
T {capacitor drivers} -40 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=ML2 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=inb}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=ML1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l5 lab=inb}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -120 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 20 -150 0 1 {name=l8 lab=gnd}
T {2/4 um drivers for the 208 fF capacitors} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=ML4 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l9 lab=vd}
C {lab_pin.sym} 180 -300 0 0 {name=l10 lab=inb}
C {lab_pin.sym} 220 -270 0 1 {name=l11 lab=inbuf}
C {lab_pin.sym} 220 -300 0 1 {name=l12 lab=vd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=ML3 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=l13 lab=inbuf}
C {lab_pin.sym} 180 -150 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 220 -120 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 220 -150 0 1 {name=l16 lab=gnd}
T {coupling capacitors} 400 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -300 0 0 {name=C1 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 -330 0 1 {name=l17 lab=x}
C {lab_pin.sym} 450 -270 0 1 {name=l18 lab=inbuf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -150 0 0 {name=C2 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 -180 0 1 {name=l19 lab=xb}
C {lab_pin.sym} 450 -120 0 1 {name=l20 lab=inb}
T {10 x 10 um, 208 fF: against about 20 fF on each latch node the kick is 0.9 vd} 480 -360 0 0 0.2 0.2 {}
C {capa.sym} 600 -300 0 0 {name=Cw_x m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 -330 0 1 {name=l21 lab=x}
C {lab_pin.sym} 600 -270 0 1 {name=l22 lab=vd}
C {capa.sym} 600 -150 0 0 {name=Cw_xb m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 -180 0 1 {name=l23 lab=xb}
C {lab_pin.sym} 600 -120 0 1 {name=l24 lab=vd}
T {latch, upper domain} 800 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MU2 L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l25 lab=vin}
C {lab_pin.sym} 780 -300 0 0 {name=l26 lab=xb}
C {lab_pin.sym} 820 -270 0 1 {name=l27 lab=x}
C {lab_pin.sym} 820 -300 0 1 {name=l28 lab=vin}
T {pull-ups 0.5/20: hold a high but lose to the restore (0.42/20 has no valid ss model). A series stack of them stopped the whole-circuit transient at the first clock edge} 840 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=MU1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=l29 lab=x}
C {lab_pin.sym} 780 -150 0 0 {name=l30 lab=xb}
C {lab_pin.sym} 820 -120 0 1 {name=l31 lab=vd}
C {lab_pin.sym} 820 -150 0 1 {name=l32 lab=vd}
T {isolated p-well at vd} 840 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MU4 L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l33 lab=vin}
C {lab_pin.sym} 980 -300 0 0 {name=l34 lab=x}
C {lab_pin.sym} 1020 -270 0 1 {name=l35 lab=xb}
C {lab_pin.sym} 1020 -300 0 1 {name=l36 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=MU3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 1 {name=l37 lab=xb}
C {lab_pin.sym} 980 -150 0 0 {name=l38 lab=x}
C {lab_pin.sym} 1020 -120 0 1 {name=l39 lab=vd}
C {lab_pin.sym} 1020 -150 0 1 {name=l40 lab=vd}
T {dc restore} 0 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MR1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l41 lab=x}
C {lab_pin.sym} -20 150 0 0 {name=l42 lab=vd}
C {lab_pin.sym} 20 180 0 1 {name=l43 lab=f1}
C {lab_pin.sym} 20 150 0 1 {name=l44 lab=vd}
T {bridge: gate and isolated p-well at vd keep every terminal pair within vd of each other in both states} 40 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=MR2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l45 lab=xb}
C {lab_pin.sym} 180 150 0 0 {name=l46 lab=vd}
C {lab_pin.sym} 220 180 0 1 {name=l47 lab=f2}
C {lab_pin.sym} 220 150 0 1 {name=l48 lab=vd}
C {sky130_fd_pr/pfet_01v8.sym} 0 350 0 0 {name=MW2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=l49 lab=vd}
C {lab_pin.sym} -20 350 0 0 {name=l50 lab=inb}
C {lab_pin.sym} 20 380 0 1 {name=l51 lab=f1}
C {lab_pin.sym} 20 350 0 1 {name=l52 lab=vd}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MW1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l53 lab=f1}
C {lab_pin.sym} -20 500 0 0 {name=l54 lab=inb}
C {lab_pin.sym} 20 530 0 1 {name=l55 lab=w1}
C {lab_pin.sym} 20 500 0 1 {name=l56 lab=gnd}
T {a minimum switch over 0.33 Mohm of res_xhigh_po: 1.1 to 2.6 uA into a wrong latch, at least 3.6 times its pull-up.} 40 560 0 0 0.2 0.2 {}
T {A long-channel device here moved f1 0.8 V above vd at every edge, so the current is set by a resistor} 40 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 20 650 0 0 {name=RW1 W=0.35 L=58 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 620 0 1 {name=l57 lab=w1}
C {lab_pin.sym} 20 680 0 1 {name=l59 lab=gnd}
C {lab_pin.sym} 0 650 0 0 {name=l60 lab=gnd}
C {sky130_fd_pr/res_xhigh_po.sym} 220 650 0 0 {name=RW3 W=0.35 L=58 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 620 0 1 {name=l69 lab=w3}
C {lab_pin.sym} 220 680 0 1 {name=l71 lab=gnd}
C {lab_pin.sym} 200 650 0 0 {name=l72 lab=gnd}

C {sky130_fd_pr/pfet_01v8.sym} 200 350 0 0 {name=MW4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 320 0 1 {name=l61 lab=vd}
C {lab_pin.sym} 180 350 0 0 {name=l62 lab=in}
C {lab_pin.sym} 220 380 0 1 {name=l63 lab=f2}
C {lab_pin.sym} 220 350 0 1 {name=l64 lab=vd}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MW3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l65 lab=f2}
C {lab_pin.sym} 180 500 0 0 {name=l66 lab=in}
C {lab_pin.sym} 220 530 0 1 {name=l67 lab=w3}
C {lab_pin.sym} 220 500 0 1 {name=l68 lab=gnd}
T {output buffers, upper domain} 800 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 150 0 0 {name=MO2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l73 lab=vin}
C {lab_pin.sym} 780 150 0 0 {name=l74 lab=x}
C {lab_pin.sym} 820 180 0 1 {name=l75 lab=outb}
C {lab_pin.sym} 820 150 0 1 {name=l76 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MO1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l77 lab=outb}
C {lab_pin.sym} 780 300 0 0 {name=l78 lab=x}
C {lab_pin.sym} 820 330 0 1 {name=l79 lab=vd}
C {lab_pin.sym} 820 300 0 1 {name=l80 lab=vd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 150 0 0 {name=MO4 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l81 lab=vin}
C {lab_pin.sym} 980 150 0 0 {name=l82 lab=outb}
C {lab_pin.sym} 1020 180 0 1 {name=l83 lab=out}
C {lab_pin.sym} 1020 150 0 1 {name=l84 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MO3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l85 lab=out}
C {lab_pin.sym} 980 300 0 0 {name=l86 lab=outb}
C {lab_pin.sym} 1020 330 0 1 {name=l87 lab=vd}
C {lab_pin.sym} 1020 300 0 1 {name=l88 lab=vd}
