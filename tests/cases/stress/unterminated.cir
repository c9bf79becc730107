netlist with an unterminated subcircuit
.subckt cell a b
xm1 a b b b sky130_fd_pr__nfet_01v8
x1 d 0 cell
