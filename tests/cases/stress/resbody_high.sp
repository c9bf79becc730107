stress of a res_high_po end to its body
.options num_threads=1
.include standins.spice
va a 0 0.9
vz z 0 pwl(0 0.9 1n 1.3 2n 0.9)
vwell well 0 -0.6
xr1 a z well sky130_fd_pr__res_high_po w=0.35 l=10
.tran 10p 2n
.control
shell tclsh $ROOT/tools/stress.tcl plan run.sp stress
source stress.run
.endc
.end
