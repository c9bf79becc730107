stress over a dc sweep of the supply
.options num_threads=1
.include standins.spice
vsw sw 0 0
bd d 0 v = 1.8 - abs(v(sw) - 1)
vg g 0 0.3
vr r 0 1.5
xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xm2 r g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.control
shell tclsh $ROOT/tools/stress.tcl plan run.sp stress r v-sweep
foreach stress_node `cat stress.save`
save $stress_node
end
dc vsw 0 2 0.05
source stress.eval
.endc
.end
