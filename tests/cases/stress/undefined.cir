netlist with an undefined subcircuit
xm1 d 0 0 0 sky130_fd_pr__nfet_01v8
x1 d 0 nosuchcell
