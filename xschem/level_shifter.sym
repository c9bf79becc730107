v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -90 130 -90 {}
L 4 130 -90 130 90 {}
L 4 130 90 -130 90 {}
L 4 -130 90 -130 -90 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=in dir=in}
B 5 147.5 -72.5 152.5 -67.5 {name=out dir=out}
B 5 147.5 -32.5 152.5 -27.5 {name=outb dir=out}
B 5 -152.5 -2.5 -147.5 2.5 {name=vin dir=inout}
B 5 -152.5 37.5 -147.5 42.5 {name=vd dir=inout}
B 5 -152.5 67.5 -147.5 72.5 {name=gnd dir=inout}
L 7 -150 -70 -130 -70 {}
L 7 130 -70 150 -70 {}
L 7 130 -30 150 -30 {}
L 7 -150 0 -130 0 {}
L 7 -150 40 -130 40 {}
L 7 -150 70 -130 70 {}
T {in} -125 -76 0 0 0.2 0.2 {}
T {out} 125 -76 0 1 0.2 0.2 {}
T {outb} 125 -36 0 1 0.2 0.2 {}
T {vin} -125 -6 0 0 0.2 0.2 {}
T {vd} -125 34 0 0 0.2 0.2 {}
T {gnd} -125 64 0 0 0.2 0.2 {}
T {@symname} -60 -120 0 0 0.3 0.3 {}
T {@name} 135 -120 0 0 0.2 0.2 {}
