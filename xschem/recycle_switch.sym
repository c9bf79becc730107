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
B 5 -152.5 -72.5 -147.5 -67.5 {name=scr dir=in}
B 5 -152.5 -32.5 -147.5 -27.5 {name=recycle dir=in}
B 5 147.5 -72.5 152.5 -67.5 {name=bot1 dir=inout}
B 5 147.5 -32.5 152.5 -27.5 {name=bot2 dir=inout}
B 5 -152.5 27.5 -147.5 32.5 {name=vd dir=inout}
B 5 -152.5 67.5 -147.5 72.5 {name=gnd dir=inout}
L 7 -150 -70 -130 -70 {}
L 7 -150 -30 -130 -30 {}
L 7 130 -70 150 -70 {}
L 7 130 -30 150 -30 {}
L 7 -150 30 -130 30 {}
L 7 -150 70 -130 70 {}
T {scr} -125 -76 0 0 0.2 0.2 {}
T {recycle} -125 -36 0 0 0.2 0.2 {}
T {bot1} 125 -76 0 1 0.2 0.2 {}
T {bot2} 125 -36 0 1 0.2 0.2 {}
T {vd} -125 24 0 0 0.2 0.2 {}
T {gnd} -125 64 0 0 0.2 0.2 {}
T {@symname} -60 -120 0 0 0.3 0.3 {}
T {@name} 135 -120 0 0 0.2 0.2 {}
