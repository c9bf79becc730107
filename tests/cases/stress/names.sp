stress on nodes with special names
.options num_threads=1
.include standins.spice
vd net-1 0 pwl(0 0 1n 1.3 2n 0)
vg d[3] 0 0.2
vs 1 0 -0.1
vb a_1# 0 0.4
xm1 net-1 d[3] 1 a_1# sky130_fd_pr__nfet_01v8
.tran 10p 2n
.control
shell tclsh $ROOT/tools/stress.tcl plan run.sp stress
source stress.run
.endc
.end
