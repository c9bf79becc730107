stress of two devices, the higher one first
.options num_threads=1
.include standins.spice
vq q 0 0.3
vp1 p1 0 pwl(0 0.3 1n 1.5 2n 0.3)
vp2 p2 0 pwl(0 0.3 1n 1.9 2n 0.3)
xhigh p2 q q q sky130_fd_pr__nfet_01v8
xlow p1 q q q sky130_fd_pr__nfet_01v8
.tran 10p 2n
.control
shell tclsh $ROOT/tools/stress.tcl plan run.sp stress
source stress.run
.endc
.end
