stress of devices that share a pair of nets
.options num_threads=1
.include standins.spice
va a 0 0.2
vg g 0 0.4
vq q 0 0.3
vh h 0 pwl(0 0.2 1n 1.9 2n 0.2)
xfirst a g q q sky130_fd_pr__nfet_01v8
xsecond a g h q sky130_fd_pr__nfet_01v8
.tran 10p 2n
.control
shell tclsh $ROOT/tools/stress.tcl plan run.sp stress
source stress.run
.endc
.end
