stress with a node above the rail at the first point
.options num_threads=1
.include standins.spice
vdd vdd 0 1.8
vd d 0 pwl(0 2.4 1n 1.7 2n 0.2)
vg g 0 0.9
xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xm2 vdd g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.tran 10p 2n
.control
shell tclsh $ROOT/tools/stress.tcl plan run.sp stress vdd
source stress.run
.endc
.end
