stress plan of another netlist
.options num_threads=1
.include standins.spice
vd d 0 pwl(0 0 1n 1.5 2n 0)
xm1 d 0 0 0 sky130_fd_pr__nfet_01v8
.tran 10p 2n
.control
shell tclsh $ROOT/tools/stress.tcl plan netlist.cir stress
source stress.run
.endc
.end
