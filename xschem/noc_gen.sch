v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cross-coupled nand pair: a phase turns on only after the other has been off for the delay of the chain wired to fba and fbb} -40 -430 0 0 0.25 0.25 {}
T {taps: 8 stages (tsa, tsb) set the lower deadtime and 10 stages (tla, tlb) start the longer upper one; the level above picks them} -40 -400 0 0 0.25 0.25 {}
T {scr is high from 3 to 5 stages after either phase turns off, so it sits in the middle of the 8-stage deadtime} -40 -370 0 0 0.25 0.25 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -600 -270 0 0 {name=p2 lab=fba}
C {ipin.sym} -600 -240 0 0 {name=p3 lab=fbb}
C {opin.sym} -600 -210 0 0 {name=p4 lab=pa}
C {opin.sym} -600 -180 0 0 {name=p5 lab=pb}
C {opin.sym} -600 -150 0 0 {name=p6 lab=na}
C {opin.sym} -600 -120 0 0 {name=p7 lab=nb}
C {opin.sym} -600 -90 0 0 {name=p8 lab=scr}
C {opin.sym} -600 -60 0 0 {name=p9 lab=tsa}
C {opin.sym} -600 -30 0 0 {name=p10 lab=tla}
C {opin.sym} -600 0 0 0 {name=p11 lab=tsb}
C {opin.sym} -600 30 0 0 {name=p12 lab=tlb}
C {iopin.sym} -600 60 0 0 {name=p13 lab=vhi}
C {iopin.sym} -600 90 0 0 {name=p14 lab=vlo}
C {iopin.sym} -600 120 0 0 {name=p15 lab=vpb}
C {iopin.sym} -600 150 0 0 {name=p16 lab=vnb}
T {input inverter} -40 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MI2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=vhi}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=clkb}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vpb}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=clkb}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vlo}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vnb}
T {phase outputs, 1/2 um: each drives one taper_buffer input} 360 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MOA2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l9 lab=vhi}
C {lab_pin.sym} 380 -100 0 0 {name=l10 lab=na0}
C {lab_pin.sym} 420 -70 0 1 {name=l11 lab=pa}
C {lab_pin.sym} 420 -100 0 1 {name=l12 lab=vpb}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MOA1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l13 lab=pa}
C {lab_pin.sym} 380 100 0 0 {name=l14 lab=na0}
C {lab_pin.sym} 420 130 0 1 {name=l15 lab=vlo}
C {lab_pin.sym} 420 100 0 1 {name=l16 lab=vnb}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MOA4 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l17 lab=vhi}
C {lab_pin.sym} 580 -100 0 0 {name=l18 lab=pa}
C {lab_pin.sym} 620 -70 0 1 {name=l19 lab=na}
C {lab_pin.sym} 620 -100 0 1 {name=l20 lab=vpb}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MOA3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l21 lab=na}
C {lab_pin.sym} 580 100 0 0 {name=l22 lab=pa}
C {lab_pin.sym} 620 130 0 1 {name=l23 lab=vlo}
C {lab_pin.sym} 620 100 0 1 {name=l24 lab=vnb}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MOB2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l25 lab=vhi}
C {lab_pin.sym} 780 -100 0 0 {name=l26 lab=nb0}
C {lab_pin.sym} 820 -70 0 1 {name=l27 lab=pb}
C {lab_pin.sym} 820 -100 0 1 {name=l28 lab=vpb}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MOB1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l29 lab=pb}
C {lab_pin.sym} 780 100 0 0 {name=l30 lab=nb0}
C {lab_pin.sym} 820 130 0 1 {name=l31 lab=vlo}
C {lab_pin.sym} 820 100 0 1 {name=l32 lab=vnb}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MOB4 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l33 lab=vhi}
C {lab_pin.sym} 980 -100 0 0 {name=l34 lab=pb}
C {lab_pin.sym} 1020 -70 0 1 {name=l35 lab=nb}
C {lab_pin.sym} 1020 -100 0 1 {name=l36 lab=vpb}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MOB3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l37 lab=nb}
C {lab_pin.sym} 980 100 0 0 {name=l38 lab=pb}
C {lab_pin.sym} 1020 130 0 1 {name=l39 lab=vlo}
C {lab_pin.sym} 1020 100 0 1 {name=l40 lab=vnb}
T {nand a (clk, fba) and nand b (clkb, fbb), 2 um} -40 250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MNA3 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l41 lab=vhi}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 20 430 0 1 {name=l43 lab=na0}
C {lab_pin.sym} 20 400 0 1 {name=l44 lab=vpb}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MNA4 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l45 lab=vhi}
C {lab_pin.sym} 180 400 0 0 {name=l46 lab=fba}
C {lab_pin.sym} 220 430 0 1 {name=l47 lab=na0}
C {lab_pin.sym} 220 400 0 1 {name=l48 lab=vpb}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNA1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=na0}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=sa}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vnb}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MNA2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l53 lab=sa}
C {lab_pin.sym} 180 600 0 0 {name=l54 lab=fba}
C {lab_pin.sym} 220 630 0 1 {name=l55 lab=vlo}
C {lab_pin.sym} 220 600 0 1 {name=l56 lab=vnb}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MNB3 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l57 lab=vhi}
C {lab_pin.sym} 580 400 0 0 {name=l58 lab=clkb}
C {lab_pin.sym} 620 430 0 1 {name=l59 lab=nb0}
C {lab_pin.sym} 620 400 0 1 {name=l60 lab=vpb}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MNB4 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l61 lab=vhi}
C {lab_pin.sym} 780 400 0 0 {name=l62 lab=fbb}
C {lab_pin.sym} 820 430 0 1 {name=l63 lab=nb0}
C {lab_pin.sym} 820 400 0 1 {name=l64 lab=vpb}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MNB1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l65 lab=nb0}
C {lab_pin.sym} 580 600 0 0 {name=l66 lab=clkb}
C {lab_pin.sym} 620 630 0 1 {name=l67 lab=sb}
C {lab_pin.sym} 620 600 0 1 {name=l68 lab=vnb}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MNB2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l69 lab=sb}
C {lab_pin.sym} 780 600 0 0 {name=l70 lab=fbb}
C {lab_pin.sym} 820 630 0 1 {name=l71 lab=vlo}
C {lab_pin.sym} 820 600 0 1 {name=l72 lab=vnb}
T {delay chain a, from na0: 0.5/1 um at L = 0.45, about 150 ps a stage} -40 750 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MDA1P L=0.45 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l73 lab=vhi}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=na0}
C {lab_pin.sym} 20 930 0 1 {name=l75 lab=a1}
C {lab_pin.sym} 20 900 0 1 {name=l76 lab=vpb}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MDA1N L=0.45 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l77 lab=a1}
C {lab_pin.sym} -20 1100 0 0 {name=l78 lab=na0}
C {lab_pin.sym} 20 1130 0 1 {name=l79 lab=vlo}
C {lab_pin.sym} 20 1100 0 1 {name=l80 lab=vnb}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=MDA2P L=0.45 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l81 lab=vhi}
C {lab_pin.sym} 180 900 0 0 {name=l82 lab=a1}
C {lab_pin.sym} 220 930 0 1 {name=l83 lab=a2}
C {lab_pin.sym} 220 900 0 1 {name=l84 lab=vpb}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=MDA2N L=0.45 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l85 lab=a2}
C {lab_pin.sym} 180 1100 0 0 {name=l86 lab=a1}
C {lab_pin.sym} 220 1130 0 1 {name=l87 lab=vlo}
C {lab_pin.sym} 220 1100 0 1 {name=l88 lab=vnb}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MDA3P L=0.45 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l89 lab=vhi}
C {lab_pin.sym} 380 900 0 0 {name=l90 lab=a2}
C {lab_pin.sym} 420 930 0 1 {name=l91 lab=a3}
C {lab_pin.sym} 420 900 0 1 {name=l92 lab=vpb}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=MDA3N L=0.45 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=l93 lab=a3}
C {lab_pin.sym} 380 1100 0 0 {name=l94 lab=a2}
C {lab_pin.sym} 420 1130 0 1 {name=l95 lab=vlo}
C {lab_pin.sym} 420 1100 0 1 {name=l96 lab=vnb}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MDA4P L=0.45 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l97 lab=vhi}
C {lab_pin.sym} 580 900 0 0 {name=l98 lab=a3}
C {lab_pin.sym} 620 930 0 1 {name=l99 lab=a4}
C {lab_pin.sym} 620 900 0 1 {name=l100 lab=vpb}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=MDA4N L=0.45 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l101 lab=a4}
C {lab_pin.sym} 580 1100 0 0 {name=l102 lab=a3}
C {lab_pin.sym} 620 1130 0 1 {name=l103 lab=vlo}
C {lab_pin.sym} 620 1100 0 1 {name=l104 lab=vnb}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MDA5P L=0.45 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l105 lab=vhi}
C {lab_pin.sym} 780 900 0 0 {name=l106 lab=a4}
C {lab_pin.sym} 820 930 0 1 {name=l107 lab=a5}
C {lab_pin.sym} 820 900 0 1 {name=l108 lab=vpb}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=MDA5N L=0.45 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l109 lab=a5}
C {lab_pin.sym} 780 1100 0 0 {name=l110 lab=a4}
C {lab_pin.sym} 820 1130 0 1 {name=l111 lab=vlo}
C {lab_pin.sym} 820 1100 0 1 {name=l112 lab=vnb}
C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=MDA6P L=0.45 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l113 lab=vhi}
C {lab_pin.sym} 980 900 0 0 {name=l114 lab=a5}
C {lab_pin.sym} 1020 930 0 1 {name=l115 lab=a6}
C {lab_pin.sym} 1020 900 0 1 {name=l116 lab=vpb}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1100 0 0 {name=MDA6N L=0.45 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 1 {name=l117 lab=a6}
C {lab_pin.sym} 980 1100 0 0 {name=l118 lab=a5}
C {lab_pin.sym} 1020 1130 0 1 {name=l119 lab=vlo}
C {lab_pin.sym} 1020 1100 0 1 {name=l120 lab=vnb}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MDA7P L=0.45 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l121 lab=vhi}
C {lab_pin.sym} 1180 900 0 0 {name=l122 lab=a6}
C {lab_pin.sym} 1220 930 0 1 {name=l123 lab=a7}
C {lab_pin.sym} 1220 900 0 1 {name=l124 lab=vpb}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=MDA7N L=0.45 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l125 lab=a7}
C {lab_pin.sym} 1180 1100 0 0 {name=l126 lab=a6}
C {lab_pin.sym} 1220 1130 0 1 {name=l127 lab=vlo}
C {lab_pin.sym} 1220 1100 0 1 {name=l128 lab=vnb}
C {sky130_fd_pr/pfet_01v8.sym} 1400 900 0 0 {name=MDA8P L=0.45 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l129 lab=vhi}
C {lab_pin.sym} 1380 900 0 0 {name=l130 lab=a7}
C {lab_pin.sym} 1420 930 0 1 {name=l131 lab=tsa}
C {lab_pin.sym} 1420 900 0 1 {name=l132 lab=vpb}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1100 0 0 {name=MDA8N L=0.45 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 1 {name=l133 lab=tsa}
C {lab_pin.sym} 1380 1100 0 0 {name=l134 lab=a7}
C {lab_pin.sym} 1420 1130 0 1 {name=l135 lab=vlo}
C {lab_pin.sym} 1420 1100 0 1 {name=l136 lab=vnb}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=MDA9P L=0.45 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l137 lab=vhi}
C {lab_pin.sym} 1580 900 0 0 {name=l138 lab=tsa}
C {lab_pin.sym} 1620 930 0 1 {name=l139 lab=a9}
C {lab_pin.sym} 1620 900 0 1 {name=l140 lab=vpb}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1100 0 0 {name=MDA9N L=0.45 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 1 {name=l141 lab=a9}
C {lab_pin.sym} 1580 1100 0 0 {name=l142 lab=tsa}
C {lab_pin.sym} 1620 1130 0 1 {name=l143 lab=vlo}
C {lab_pin.sym} 1620 1100 0 1 {name=l144 lab=vnb}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=MDA10P L=0.45 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 870 0 1 {name=l145 lab=vhi}
C {lab_pin.sym} 1780 900 0 0 {name=l146 lab=a9}
C {lab_pin.sym} 1820 930 0 1 {name=l147 lab=tla}
C {lab_pin.sym} 1820 900 0 1 {name=l148 lab=vpb}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1100 0 0 {name=MDA10N L=0.45 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l149 lab=tla}
C {lab_pin.sym} 1780 1100 0 0 {name=l150 lab=a9}
C {lab_pin.sym} 1820 1130 0 1 {name=l151 lab=vlo}
C {lab_pin.sym} 1820 1100 0 1 {name=l152 lab=vnb}
T {delay chain b, from nb0} -40 1250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MDB1P L=0.45 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l153 lab=vhi}
C {lab_pin.sym} -20 1400 0 0 {name=l154 lab=nb0}
C {lab_pin.sym} 20 1430 0 1 {name=l155 lab=b1}
C {lab_pin.sym} 20 1400 0 1 {name=l156 lab=vpb}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MDB1N L=0.45 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l157 lab=b1}
C {lab_pin.sym} -20 1600 0 0 {name=l158 lab=nb0}
C {lab_pin.sym} 20 1630 0 1 {name=l159 lab=vlo}
C {lab_pin.sym} 20 1600 0 1 {name=l160 lab=vnb}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=MDB2P L=0.45 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l161 lab=vhi}
C {lab_pin.sym} 180 1400 0 0 {name=l162 lab=b1}
C {lab_pin.sym} 220 1430 0 1 {name=l163 lab=b2}
C {lab_pin.sym} 220 1400 0 1 {name=l164 lab=vpb}
C {sky130_fd_pr/nfet_01v8.sym} 200 1600 0 0 {name=MDB2N L=0.45 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1570 0 1 {name=l165 lab=b2}
C {lab_pin.sym} 180 1600 0 0 {name=l166 lab=b1}
C {lab_pin.sym} 220 1630 0 1 {name=l167 lab=vlo}
C {lab_pin.sym} 220 1600 0 1 {name=l168 lab=vnb}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=MDB3P L=0.45 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l169 lab=vhi}
C {lab_pin.sym} 380 1400 0 0 {name=l170 lab=b2}
C {lab_pin.sym} 420 1430 0 1 {name=l171 lab=b3}
C {lab_pin.sym} 420 1400 0 1 {name=l172 lab=vpb}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MDB3N L=0.45 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l173 lab=b3}
C {lab_pin.sym} 380 1600 0 0 {name=l174 lab=b2}
C {lab_pin.sym} 420 1630 0 1 {name=l175 lab=vlo}
C {lab_pin.sym} 420 1600 0 1 {name=l176 lab=vnb}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=MDB4P L=0.45 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l177 lab=vhi}
C {lab_pin.sym} 580 1400 0 0 {name=l178 lab=b3}
C {lab_pin.sym} 620 1430 0 1 {name=l179 lab=b4}
C {lab_pin.sym} 620 1400 0 1 {name=l180 lab=vpb}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=MDB4N L=0.45 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l181 lab=b4}
C {lab_pin.sym} 580 1600 0 0 {name=l182 lab=b3}
C {lab_pin.sym} 620 1630 0 1 {name=l183 lab=vlo}
C {lab_pin.sym} 620 1600 0 1 {name=l184 lab=vnb}
C {sky130_fd_pr/pfet_01v8.sym} 800 1400 0 0 {name=MDB5P L=0.45 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l185 lab=vhi}
C {lab_pin.sym} 780 1400 0 0 {name=l186 lab=b4}
C {lab_pin.sym} 820 1430 0 1 {name=l187 lab=b5}
C {lab_pin.sym} 820 1400 0 1 {name=l188 lab=vpb}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=MDB5N L=0.45 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=l189 lab=b5}
C {lab_pin.sym} 780 1600 0 0 {name=l190 lab=b4}
C {lab_pin.sym} 820 1630 0 1 {name=l191 lab=vlo}
C {lab_pin.sym} 820 1600 0 1 {name=l192 lab=vnb}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1400 0 0 {name=MDB6P L=0.45 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 1 {name=l193 lab=vhi}
C {lab_pin.sym} 980 1400 0 0 {name=l194 lab=b5}
C {lab_pin.sym} 1020 1430 0 1 {name=l195 lab=b6}
C {lab_pin.sym} 1020 1400 0 1 {name=l196 lab=vpb}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1600 0 0 {name=MDB6N L=0.45 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 1 {name=l197 lab=b6}
C {lab_pin.sym} 980 1600 0 0 {name=l198 lab=b5}
C {lab_pin.sym} 1020 1630 0 1 {name=l199 lab=vlo}
C {lab_pin.sym} 1020 1600 0 1 {name=l200 lab=vnb}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1400 0 0 {name=MDB7P L=0.45 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l201 lab=vhi}
C {lab_pin.sym} 1180 1400 0 0 {name=l202 lab=b6}
C {lab_pin.sym} 1220 1430 0 1 {name=l203 lab=b7}
C {lab_pin.sym} 1220 1400 0 1 {name=l204 lab=vpb}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=MDB7N L=0.45 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l205 lab=b7}
C {lab_pin.sym} 1180 1600 0 0 {name=l206 lab=b6}
C {lab_pin.sym} 1220 1630 0 1 {name=l207 lab=vlo}
C {lab_pin.sym} 1220 1600 0 1 {name=l208 lab=vnb}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1400 0 0 {name=MDB8P L=0.45 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 1 {name=l209 lab=vhi}
C {lab_pin.sym} 1380 1400 0 0 {name=l210 lab=b7}
C {lab_pin.sym} 1420 1430 0 1 {name=l211 lab=tsb}
C {lab_pin.sym} 1420 1400 0 1 {name=l212 lab=vpb}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1600 0 0 {name=MDB8N L=0.45 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 1 {name=l213 lab=tsb}
C {lab_pin.sym} 1380 1600 0 0 {name=l214 lab=b7}
C {lab_pin.sym} 1420 1630 0 1 {name=l215 lab=vlo}
C {lab_pin.sym} 1420 1600 0 1 {name=l216 lab=vnb}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1400 0 0 {name=MDB9P L=0.45 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 1 {name=l217 lab=vhi}
C {lab_pin.sym} 1580 1400 0 0 {name=l218 lab=tsb}
C {lab_pin.sym} 1620 1430 0 1 {name=l219 lab=b9}
C {lab_pin.sym} 1620 1400 0 1 {name=l220 lab=vpb}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=MDB9N L=0.45 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 1 {name=l221 lab=b9}
C {lab_pin.sym} 1580 1600 0 0 {name=l222 lab=tsb}
C {lab_pin.sym} 1620 1630 0 1 {name=l223 lab=vlo}
C {lab_pin.sym} 1620 1600 0 1 {name=l224 lab=vnb}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1400 0 0 {name=MDB10P L=0.45 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l225 lab=vhi}
C {lab_pin.sym} 1780 1400 0 0 {name=l226 lab=b9}
C {lab_pin.sym} 1820 1430 0 1 {name=l227 lab=tlb}
C {lab_pin.sym} 1820 1400 0 1 {name=l228 lab=vpb}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1600 0 0 {name=MDB10N L=0.45 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 1 {name=l229 lab=tlb}
C {lab_pin.sym} 1780 1600 0 0 {name=l230 lab=b9}
C {lab_pin.sym} 1820 1630 0 1 {name=l231 lab=vlo}
C {lab_pin.sym} 1820 1600 0 1 {name=l232 lab=vnb}
T {scr window: nand(a5, not a3) and nand(b5, not b3), combined by a nand; minimum sizes} -40 1750 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=MSA2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1870 0 1 {name=l233 lab=vhi}
C {lab_pin.sym} -20 1900 0 0 {name=l234 lab=a3}
C {lab_pin.sym} 20 1930 0 1 {name=l235 lab=a3b}
C {lab_pin.sym} 20 1900 0 1 {name=l236 lab=vpb}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MSA1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l237 lab=a3b}
C {lab_pin.sym} -20 2100 0 0 {name=l238 lab=a3}
C {lab_pin.sym} 20 2130 0 1 {name=l239 lab=vlo}
C {lab_pin.sym} 20 2100 0 1 {name=l240 lab=vnb}
C {sky130_fd_pr/pfet_01v8.sym} 200 1900 0 0 {name=MSA5 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1870 0 1 {name=l241 lab=vhi}
C {lab_pin.sym} 180 1900 0 0 {name=l242 lab=a5}
C {lab_pin.sym} 220 1930 0 1 {name=l243 lab=san}
C {lab_pin.sym} 220 1900 0 1 {name=l244 lab=vpb}
C {sky130_fd_pr/pfet_01v8.sym} 400 1900 0 0 {name=MSA6 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1870 0 1 {name=l245 lab=vhi}
C {lab_pin.sym} 380 1900 0 0 {name=l246 lab=a3b}
C {lab_pin.sym} 420 1930 0 1 {name=l247 lab=san}
C {lab_pin.sym} 420 1900 0 1 {name=l248 lab=vpb}
C {sky130_fd_pr/nfet_01v8.sym} 200 2100 0 0 {name=MSA3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2070 0 1 {name=l249 lab=san}
C {lab_pin.sym} 180 2100 0 0 {name=l250 lab=a5}
C {lab_pin.sym} 220 2130 0 1 {name=l251 lab=ya}
C {lab_pin.sym} 220 2100 0 1 {name=l252 lab=vnb}
C {sky130_fd_pr/nfet_01v8.sym} 400 2100 0 0 {name=MSA4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l253 lab=ya}
C {lab_pin.sym} 380 2100 0 0 {name=l254 lab=a3b}
C {lab_pin.sym} 420 2130 0 1 {name=l255 lab=vlo}
C {lab_pin.sym} 420 2100 0 1 {name=l256 lab=vnb}
C {sky130_fd_pr/pfet_01v8.sym} 600 1900 0 0 {name=MSB2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1870 0 1 {name=l257 lab=vhi}
C {lab_pin.sym} 580 1900 0 0 {name=l258 lab=b3}
C {lab_pin.sym} 620 1930 0 1 {name=l259 lab=b3b}
C {lab_pin.sym} 620 1900 0 1 {name=l260 lab=vpb}
C {sky130_fd_pr/nfet_01v8.sym} 600 2100 0 0 {name=MSB1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2070 0 1 {name=l261 lab=b3b}
C {lab_pin.sym} 580 2100 0 0 {name=l262 lab=b3}
C {lab_pin.sym} 620 2130 0 1 {name=l263 lab=vlo}
C {lab_pin.sym} 620 2100 0 1 {name=l264 lab=vnb}
C {sky130_fd_pr/pfet_01v8.sym} 800 1900 0 0 {name=MSB5 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1870 0 1 {name=l265 lab=vhi}
C {lab_pin.sym} 780 1900 0 0 {name=l266 lab=b5}
C {lab_pin.sym} 820 1930 0 1 {name=l267 lab=sbn}
C {lab_pin.sym} 820 1900 0 1 {name=l268 lab=vpb}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1900 0 0 {name=MSB6 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1870 0 1 {name=l269 lab=vhi}
C {lab_pin.sym} 980 1900 0 0 {name=l270 lab=b3b}
C {lab_pin.sym} 1020 1930 0 1 {name=l271 lab=sbn}
C {lab_pin.sym} 1020 1900 0 1 {name=l272 lab=vpb}
C {sky130_fd_pr/nfet_01v8.sym} 800 2100 0 0 {name=MSB3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2070 0 1 {name=l273 lab=sbn}
C {lab_pin.sym} 780 2100 0 0 {name=l274 lab=b5}
C {lab_pin.sym} 820 2130 0 1 {name=l275 lab=yb}
C {lab_pin.sym} 820 2100 0 1 {name=l276 lab=vnb}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2100 0 0 {name=MSB4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2070 0 1 {name=l277 lab=yb}
C {lab_pin.sym} 980 2100 0 0 {name=l278 lab=b3b}
C {lab_pin.sym} 1020 2130 0 1 {name=l279 lab=vlo}
C {lab_pin.sym} 1020 2100 0 1 {name=l280 lab=vnb}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1900 0 0 {name=MSC3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1870 0 1 {name=l281 lab=vhi}
C {lab_pin.sym} 1180 1900 0 0 {name=l282 lab=san}
C {lab_pin.sym} 1220 1930 0 1 {name=l283 lab=scr}
C {lab_pin.sym} 1220 1900 0 1 {name=l284 lab=vpb}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1900 0 0 {name=MSC4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1870 0 1 {name=l285 lab=vhi}
C {lab_pin.sym} 1380 1900 0 0 {name=l286 lab=sbn}
C {lab_pin.sym} 1420 1930 0 1 {name=l287 lab=scr}
C {lab_pin.sym} 1420 1900 0 1 {name=l288 lab=vpb}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=MSC1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 1 {name=l289 lab=scr}
C {lab_pin.sym} 1180 2100 0 0 {name=l290 lab=san}
C {lab_pin.sym} 1220 2130 0 1 {name=l291 lab=ys}
C {lab_pin.sym} 1220 2100 0 1 {name=l292 lab=vnb}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2100 0 0 {name=MSC2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2070 0 1 {name=l293 lab=ys}
C {lab_pin.sym} 1380 2100 0 0 {name=l294 lab=sbn}
C {lab_pin.sym} 1420 2130 0 1 {name=l295 lab=vlo}
C {lab_pin.sym} 1420 2100 0 1 {name=l296 lab=vnb}
