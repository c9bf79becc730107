v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {taper 5 from a 1 um input, so a noc_gen output drives it in under 50 ps} -40 -260 0 0 0.25 0.25 {}
T {last stage sized for the largest switch gate (S1 or S3, 0.54 pF and 40 fF of wire): 24/48 um switch it in about 150 ps} -40 -230 0 0 0.25 0.25 {}
T {bodies are ports so the cell serves both domains (upper: vpb=vin, vnb=vd in an isolated p-well)} -40 -200 0 0 0.25 0.25 {}
C {ipin.sym} -400 -120 0 0 {name=p1 lab=in}
C {opin.sym} -400 -90 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -60 0 0 {name=p3 lab=vhi}
C {iopin.sym} -400 -30 0 0 {name=p4 lab=vlo}
C {iopin.sym} -400 0 0 0 {name=p5 lab=vpb}
C {iopin.sym} -400 30 0 0 {name=p6 lab=vnb}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=vhi}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=n1}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vpb}
T {2/1: equal rise and fall} 40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=n1}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vlo}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vnb}
T {input stage} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M4 L=0.18 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l9 lab=vhi}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=n1}
C {lab_pin.sym} 320 -70 0 1 {name=l11 lab=n2}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=vpb}
T {x5} 340 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M3 L=0.15 W=5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l13 lab=n2}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 320 130 0 1 {name=l15 lab=vlo}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=vnb}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M6 L=0.18 W=48 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l17 lab=vhi}
C {lab_pin.sym} 580 -100 0 0 {name=l18 lab=n2}
C {lab_pin.sym} 620 -70 0 1 {name=l19 lab=out}
C {lab_pin.sym} 620 -100 0 1 {name=l20 lab=vpb}
T {x24, 8 fingers; pfets of the last two stages at L = 0.18, since an off 48 um pfet at 0.15 leaks about 1.5 uA at ff, 85 C} 640 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M5 L=0.15 W=24 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l21 lab=out}
C {lab_pin.sym} 580 100 0 0 {name=l22 lab=n2}
C {lab_pin.sym} 620 130 0 1 {name=l23 lab=vlo}
C {lab_pin.sym} 620 100 0 1 {name=l24 lab=vnb}
