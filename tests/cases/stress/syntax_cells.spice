.subckt PAIR p n params: gain=1
XM1 p n n n sky130_fd_pr__nfet_01v8 W = 1 L = 0.15
.ends PAIR
