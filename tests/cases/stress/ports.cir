netlist with a port-count mismatch
.subckt cell a b
xm1 a b b b sky130_fd_pr__nfet_01v8
.ends
x1 d 0 0 cell
