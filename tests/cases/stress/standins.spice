* stand-ins for the kit primitives, 1 Gohm from each terminal to the last one
.subckt sky130_fd_pr__nfet_01v8 d g s b l=0.15 w=1 nf=1 m=1 mult=1
rd d b 1g
rg g b 1g
rs s b 1g
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b l=0.15 w=1 nf=1 m=1 mult=1
rd d b 1g
rg g b 1g
rs s b 1g
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1 mf=1 m=1
rc c0 c1 1g
.ends
.subckt sky130_fd_pr__res_xhigh_po r0 r1 b w=0.35 l=1 mult=1 m=1
ra r0 b 1g
rb r1 b 1g
.ends
.subckt sky130_fd_pr__res_high_po r0 r1 b w=0.35 l=1 mult=1 m=1
ra r0 b 1g
rb r1 b 1g
.ends
