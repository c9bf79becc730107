.subckt cellb a g vss
ra a s 1k
rs s vss 1k
xm1 a g s gnd sky130_fd_pr__nfet_01v8
xc1 s vbias sky130_fd_pr__cap_mim_m3_1
.ends
