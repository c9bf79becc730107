v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -170 130 -170 {}
L 4 130 -170 130 170 {}
L 4 130 170 -130 170 {}
L 4 -130 170 -130 -170 {}
B 5 -152.5 -152.5 -147.5 -147.5 {name=clk dir=in}
B 5 147.5 -152.5 152.5 -147.5 {name=pa dir=out}
B 5 147.5 -122.5 152.5 -117.5 {name=pb dir=out}
B 5 147.5 -92.5 152.5 -87.5 {name=na dir=out}
B 5 147.5 -62.5 152.5 -57.5 {name=nb dir=out}
B 5 147.5 -32.5 152.5 -27.5 {name=scr dir=out}
B 5 -152.5 -112.5 -147.5 -107.5 {name=fba dir=in}
B 5 -152.5 -82.5 -147.5 -77.5 {name=fbb dir=in}
B 5 147.5 27.5 152.5 32.5 {name=tsa dir=out}
B 5 147.5 57.5 152.5 62.5 {name=tla dir=out}
B 5 147.5 87.5 152.5 92.5 {name=tsb dir=out}
B 5 147.5 117.5 152.5 122.5 {name=tlb dir=out}
B 5 -152.5 27.5 -147.5 32.5 {name=vhi dir=inout}
B 5 -152.5 57.5 -147.5 62.5 {name=vlo dir=inout}
B 5 -152.5 87.5 -147.5 92.5 {name=vpb dir=inout}
B 5 -152.5 117.5 -147.5 122.5 {name=vnb dir=inout}
L 7 -150 -150 -130 -150 {}
L 7 130 -150 150 -150 {}
L 7 130 -120 150 -120 {}
L 7 130 -90 150 -90 {}
L 7 130 -60 150 -60 {}
L 7 130 -30 150 -30 {}
L 7 -150 -110 -130 -110 {}
L 7 -150 -80 -130 -80 {}
L 7 130 30 150 30 {}
L 7 130 60 150 60 {}
L 7 130 90 150 90 {}
L 7 130 120 150 120 {}
L 7 -150 30 -130 30 {}
L 7 -150 60 -130 60 {}
L 7 -150 90 -130 90 {}
L 7 -150 120 -130 120 {}
T {clk} -125 -156 0 0 0.2 0.2 {}
T {pa} 125 -156 0 1 0.2 0.2 {}
T {pb} 125 -126 0 1 0.2 0.2 {}
T {na} 125 -96 0 1 0.2 0.2 {}
T {nb} 125 -66 0 1 0.2 0.2 {}
T {scr} 125 -36 0 1 0.2 0.2 {}
T {fba} -125 -116 0 0 0.2 0.2 {}
T {fbb} -125 -86 0 0 0.2 0.2 {}
T {tsa} 125 24 0 1 0.2 0.2 {}
T {tla} 125 54 0 1 0.2 0.2 {}
T {tsb} 125 84 0 1 0.2 0.2 {}
T {tlb} 125 114 0 1 0.2 0.2 {}
T {vhi} -125 24 0 0 0.2 0.2 {}
T {vlo} -125 54 0 0 0.2 0.2 {}
T {vpb} -125 84 0 0 0.2 0.2 {}
T {vnb} -125 114 0 0 0.2 0.2 {}
T {@symname} -60 -200 0 0 0.3 0.3 {}
T {@name} 135 -200 0 0 0.2 0.2 {}
