v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -120 130 -120 {}
L 4 -130 120 130 120 {}
L 4 -130 -120 -130 120 {}
L 4 130 -120 130 120 {}
L 4 150 -100 130 -100 {}
L 4 150 -60 130 -60 {}
L 4 150 -20 130 -20 {}
L 4 150 100 130 100 {}
L 4 -150 -100 -130 -100 {}
L 4 -150 -60 -130 -60 {}
L 4 -150 -20 -130 -20 {}
L 4 -150 20 -130 20 {}
L 4 -150 60 -130 60 {}
B 5 147.5 -102.5 152.5 -97.5 {name=vin dir=inout}
B 5 147.5 -62.5 152.5 -57.5 {name=vd dir=inout}
B 5 147.5 -22.5 152.5 -17.5 {name=vout dir=inout}
B 5 147.5 97.5 152.5 102.5 {name=gnd dir=inout}
B 5 -152.5 -102.5 -147.5 -97.5 {name=pre_en dir=in}
B 5 -152.5 -62.5 -147.5 -57.5 {name=run dir=in}
B 5 -152.5 -22.5 -147.5 -17.5 {name=clk_sw dir=in}
B 5 -152.5 17.5 -147.5 22.5 {name=en dir=in}
B 5 -152.5 57.5 -147.5 62.5 {name=rst_n dir=in}
T {@symname} -40 -6 0 0 0.3 0.3 {}
T {@name} 135 -135 0 0 0.2 0.2 {}
T {vin} 125 -106 0 1 0.2 0.2 {}
T {vd} 125 -66 0 1 0.2 0.2 {}
T {vout} 125 -26 0 1 0.2 0.2 {}
T {gnd} 125 94 0 1 0.2 0.2 {}
T {pre_en} -125 -106 0 0 0.2 0.2 {}
T {run} -125 -66 0 0 0.2 0.2 {}
T {clk_sw} -125 -26 0 0 0.2 0.2 {}
T {en} -125 14 0 0 0.2 0.2 {}
T {rst_n} -125 54 0 0 0.2 0.2 {}
