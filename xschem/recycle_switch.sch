v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {scr conducts only inside the lower deadtime window that noc_gen makes, and only with recycle high} -40 -330 0 0 0.25 0.25 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=scr}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=recycle}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=bot1}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=bot2}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=vd}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=vd}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=scr}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=sn}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=vd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -150 0 0 {name=MP2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=l5 lab=vd}
C {lab_pin.sym} 180 -150 0 0 {name=l6 lab=recycle}
C {lab_pin.sym} 220 -120 0 1 {name=l7 lab=sn}
C {lab_pin.sym} 220 -150 0 1 {name=l8 lab=vd}
T {nand of the window and recycle, 2 um: light load on noc_gen} 40 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MN1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l9 lab=sn}
C {lab_pin.sym} -20 50 0 0 {name=l10 lab=scr}
C {lab_pin.sym} 20 80 0 1 {name=l11 lab=y}
C {lab_pin.sym} 20 50 0 1 {name=l12 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MN2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l13 lab=y}
C {lab_pin.sym} -20 250 0 0 {name=l14 lab=recycle}
C {lab_pin.sym} 20 280 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 20 250 0 1 {name=l16 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -150 0 0 {name=MD2 L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=l17 lab=vd}
C {lab_pin.sym} 480 -150 0 0 {name=l18 lab=sn}
C {lab_pin.sym} 520 -120 0 1 {name=l19 lab=g}
C {lab_pin.sym} 520 -150 0 1 {name=l20 lab=vd}
C {sky130_fd_pr/nfet_01v8.sym} 500 50 0 0 {name=MD1 L=0.15 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 20 0 1 {name=l21 lab=g}
C {lab_pin.sym} 480 50 0 0 {name=l22 lab=sn}
C {lab_pin.sym} 520 80 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} 520 50 0 1 {name=l24 lab=gnd}
T {last driver: 6/12 um turn scr on in about 100 ps, within a third of the 0.5 ns window} 540 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 50 0 0 {name=MSCR L=0.15 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 20 0 1 {name=l25 lab=bot1}
C {lab_pin.sym} 880 50 0 0 {name=l26 lab=g}
C {lab_pin.sym} 920 80 0 1 {name=l27 lab=bot2}
C {lab_pin.sym} 920 50 0 1 {name=l28 lab=gnd}
T {scr: 80 um, about 30 ohm with the plates near vout/2, where its body effect is worst;} 940 -30 0 0 0.2 0.2 {}
T {that shares the 4 pF plates within the window} 940 -5 0 0 0.2 0.2 {}
C {capa.sym} 700 250 0 0 {name=Cw_g m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 700 220 0 1 {name=l29 lab=g}
C {lab_pin.sym} 700 280 0 1 {name=l30 lab=gnd}
T {gate wire along the two arrays} 730 190 0 0 0.2 0.2 {}
