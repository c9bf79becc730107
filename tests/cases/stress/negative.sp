stress with a negative peak difference
.options num_threads=1
.include standins.spice
vd d 0 0.1
vg g 0 0.5
vs s 0 pwl(0 0.1 1n 1.8 2n 0.1)
vb b 0 0.9
xm1 d g s b sky130_fd_pr__pfet_01v8 w=2 l=0.15
.tran 10p 2n
.control
shell tclsh $ROOT/tools/stress.tcl plan run.sp stress
source stress.run
.endc
.end
