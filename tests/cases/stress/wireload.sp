stress skips wire loads and bench sources
.options num_threads=1
.include standins.spice
vin top 0 pwl(0 0 1n 3.6 2n 3.6)
vmid mid 0 1.6
Cw_top top 0 100f
Rw_top top 0 100k
xc1 top mid sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.tran 10p 2n
.control
shell tclsh $ROOT/tools/stress.tcl plan run.sp stress
source stress.run
.endc
.end
