v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -150 130 -150 {}
L 4 130 -150 130 150 {}
L 4 130 150 -130 150 {}
L 4 -130 150 -130 -150 {}
B 5 -152.5 -132.5 -147.5 -127.5 {name=vin dir=inout}
B 5 147.5 -132.5 152.5 -127.5 {name=vout dir=inout}
B 5 -152.5 127.5 -147.5 132.5 {name=gnd dir=inout}
B 5 -152.5 -72.5 -147.5 -67.5 {name=g1 dir=in}
B 5 -152.5 -32.5 -147.5 -27.5 {name=g2 dir=in}
B 5 -152.5 27.5 -147.5 32.5 {name=g3 dir=in}
B 5 -152.5 67.5 -147.5 72.5 {name=g4 dir=in}
B 5 147.5 -32.5 152.5 -27.5 {name=top dir=inout}
B 5 147.5 27.5 152.5 32.5 {name=bot dir=inout}
L 7 -150 -130 -130 -130 {}
L 7 130 -130 150 -130 {}
L 7 -150 130 -130 130 {}
L 7 -150 -70 -130 -70 {}
L 7 -150 -30 -130 -30 {}
L 7 -150 30 -130 30 {}
L 7 -150 70 -130 70 {}
L 7 130 -30 150 -30 {}
L 7 130 30 150 30 {}
T {vin} -125 -136 0 0 0.2 0.2 {}
T {vout} 125 -136 0 1 0.2 0.2 {}
T {gnd} -125 124 0 0 0.2 0.2 {}
T {g1} -125 -76 0 0 0.2 0.2 {}
T {g2} -125 -36 0 0 0.2 0.2 {}
T {g3} -125 24 0 0 0.2 0.2 {}
T {g4} -125 64 0 0 0.2 0.2 {}
T {top} 125 -36 0 1 0.2 0.2 {}
T {bot} 125 24 0 1 0.2 0.2 {}
T {@symname} -60 -180 0 0 0.3 0.3 {}
T {@name} 135 -180 0 0 0.2 0.2 {}
