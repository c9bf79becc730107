stress of a deck without kit primitives
.options num_threads=1
.subckt load a b
Rw_a a b 10k
.ends
vin top 0 pwl(0 0 1n 3.6 2n 3.6)
Cw_top top 0 100f
x1 top 0 load
.tran 10p 2n
.control
shell tclsh $ROOT/tools/stress.tcl plan run.sp stress
source stress.run
.endc
.end
