x9 in out undefined_cell
* the title line above is not an element
.options num_threads=1
.lib syntax.lib typical
.param top_v = 1.1
.include "standins.spice"
.include 'syntax_cells.spice'
VA A 0 PWL(0 0 1n {top_v} 2n 0) ; x8 a b undefined_cell
vb b 0 -0.2 $ x7 a b undefined_cell
XU1 A
+ B
* a comment inside the continuation
+ PAIR gain = 2
.tran 10p 2n
.control
shell tclsh $ROOT/tools/stress.tcl plan run.sp stress
source stress.run
.endc
.end
