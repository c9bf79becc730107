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
B 5 -152.5 -32.5 -147.5 -27.5 {name=vhi dir=inout}
B 5 -152.5 -2.5 -147.5 2.5 {name=vlo dir=inout}
B 5 -152.5 27.5 -147.5 32.5 {name=vpb dir=inout}
B 5 -152.5 57.5 -147.5 62.5 {name=vnb dir=inout}
L 7 -150 -70 -130 -70 {}
L 7 130 -70 150 -70 {}
L 7 -150 -30 -130 -30 {}
L 7 -150 0 -130 0 {}
L 7 -150 30 -130 30 {}
L 7 -150 60 -130 60 {}
T {in} -125 -76 0 0 0.2 0.2 {}
T {out} 125 -76 0 1 0.2 0.2 {}
T {vhi} -125 -36 0 0 0.2 0.2 {}
T {vlo} -125 -6 0 0 0.2 0.2 {}
T {vpb} -125 24 0 0 0.2 0.2 {}
T {vnb} -125 54 0 0 0.2 0.2 {}
T {@symname} -60 -120 0 0 0.3 0.3 {}
T {@name} 135 -120 0 0 0.2 0.2 {}
