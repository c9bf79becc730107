stress saves only the nodes it needs
.options num_threads=1
.include standins.spice
vd d 0 pwl(0 0 1n 1.2 2n 0)
vs s 0 0.1
vmine mine 0 0.5
vspare spare 0 0.7
xm1 d s s 0 sky130_fd_pr__nfet_01v8
.tran 10p 2n
.control
save mine
shell tclsh $ROOT/tools/stress.tcl plan run.sp stress
source stress.run
display
.endc
.end
