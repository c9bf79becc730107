stress after a run that lacks its vectors
.options num_threads=1
.include standins.spice
vd d 0 pwl(0 0.2 1n 1.7 2n 0.2)
vg g 0 0.9
vs s 0 0.6
xm1 d g s 0 sky130_fd_pr__nfet_01v8
.tran 10p 2n
.control
shell tclsh $ROOT/tools/stress.tcl plan run.sp stress
save d
run
source stress.eval
.endc
.end
