stress in a deck that runs its own analysis
.options num_threads=1
.include standins.spice
vd d 0 pwl(0 0 1n 1.2 2n 0)
vs s 0 0.1
vmine mine 0 0.5
vspare spare 0 0.7
xm1 d s s 0 sky130_fd_pr__nfet_01v8
.control
shell tclsh $ROOT/tools/stress.tcl plan run.sp stress
foreach stress_node `cat stress.save`
save $stress_node
end
save mine
tran 10p 2n
source stress.eval
display
.endc
.end
