stress two levels down
.options num_threads=1
.include standins.spice
.include hier/cells.spice
.global vbias
vin in 0 pwl(0 0 1n -0.5 2n -0.5)
vbias vbias 0 0.3
x1 in gnd cella amp=0.7
x2 in gnd cella amp=1.3
.tran 10p 2n
.control
shell tclsh $ROOT/tools/stress.tcl plan run.sp stress
source stress.run
.endc
.end
