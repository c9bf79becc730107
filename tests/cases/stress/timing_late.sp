stress time of the worst point, the larger peak later
.options num_threads=1
.include standins.spice
vq q 0 0.3
vp1 p1 0 pwl(0 0.3 0.5n 1.8 1n 0.3 2n 0.3)
vp2 p2 0 pwl(0 0.3 1.5n 2.1 2n 0.3)
xearly p1 q q q sky130_fd_pr__nfet_01v8
xlate p2 q q q sky130_fd_pr__nfet_01v8
.tran 10p 2n
.control
shell tclsh $ROOT/tools/stress.tcl plan run.sp stress
source stress.run
.endc
.end
