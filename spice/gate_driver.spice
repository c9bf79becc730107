* gate driver: level shifter, both non-overlap generators, lower-path replica, dummy load
.subckt gate_driver clk_sw recycle pa_hi pb_hi na_hi nb_hi pa_lo pb_lo na_lo nb_lo scr vin vd gnd

* upper path
xls clk_sw clk_hi clk_hib vin vd gnd level_shifter
* upper deadtime: the 8-stage taps and eight skewed stages, 16 in all, so the
* lower deadtime (8) and the lower path's delay (4) leave 4 stages on each side.
* The feedback must show a phase on before the clock ends it, and at ss_cold the
* shorter upper phase lasts little more than two deadtimes. Each skewed stage
* keeps the chain's L = 0.45 um device for the edge that ends a phase and takes
* an L = 0.15 um device for the edge that starts it, so that edge arrives within
* a few gate delays. At 1.8/0.9 um the slow edge is no shorter than a chain
* stage's at any corner
xnoc_hi clk_hi pa_hi pb_hi na_hi nb_hi scr_hi fa_hi fb_hi tsa_hi tla_hi tsb_hi tlb_hi vin vd vin vd noc_gen
xua1n ua1 tsb_hi vd vd sky130_fd_pr__nfet_01v8 L=0.45 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xua1p ua1 tsb_hi vin vin sky130_fd_pr__pfet_01v8 L=0.15 W=1.8 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
xua2n ua2 ua1 vd vd sky130_fd_pr__nfet_01v8 L=0.15 W=0.9 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
xua2p ua2 ua1 vin vin sky130_fd_pr__pfet_01v8 L=0.45 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xua3n ua3 ua2 vd vd sky130_fd_pr__nfet_01v8 L=0.45 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xua3p ua3 ua2 vin vin sky130_fd_pr__pfet_01v8 L=0.15 W=1.8 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
xua4n ua4 ua3 vd vd sky130_fd_pr__nfet_01v8 L=0.15 W=0.9 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
xua4p ua4 ua3 vin vin sky130_fd_pr__pfet_01v8 L=0.45 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xua5n ua5 ua4 vd vd sky130_fd_pr__nfet_01v8 L=0.45 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xua5p ua5 ua4 vin vin sky130_fd_pr__pfet_01v8 L=0.15 W=1.8 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
xua6n ua6 ua5 vd vd sky130_fd_pr__nfet_01v8 L=0.15 W=0.9 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
xua6p ua6 ua5 vin vin sky130_fd_pr__pfet_01v8 L=0.45 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xua7n ua7 ua6 vd vd sky130_fd_pr__nfet_01v8 L=0.45 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xua7p ua7 ua6 vin vin sky130_fd_pr__pfet_01v8 L=0.15 W=1.8 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
xua8n fa_hi ua7 vd vd sky130_fd_pr__nfet_01v8 L=0.15 W=0.9 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
xua8p fa_hi ua7 vin vin sky130_fd_pr__pfet_01v8 L=0.45 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xub1n ub1 tsa_hi vd vd sky130_fd_pr__nfet_01v8 L=0.45 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xub1p ub1 tsa_hi vin vin sky130_fd_pr__pfet_01v8 L=0.15 W=1.8 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
xub2n ub2 ub1 vd vd sky130_fd_pr__nfet_01v8 L=0.15 W=0.9 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
xub2p ub2 ub1 vin vin sky130_fd_pr__pfet_01v8 L=0.45 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xub3n ub3 ub2 vd vd sky130_fd_pr__nfet_01v8 L=0.45 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xub3p ub3 ub2 vin vin sky130_fd_pr__pfet_01v8 L=0.15 W=1.8 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
xub4n ub4 ub3 vd vd sky130_fd_pr__nfet_01v8 L=0.15 W=0.9 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
xub4p ub4 ub3 vin vin sky130_fd_pr__pfet_01v8 L=0.45 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xub5n ub5 ub4 vd vd sky130_fd_pr__nfet_01v8 L=0.45 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xub5p ub5 ub4 vin vin sky130_fd_pr__pfet_01v8 L=0.15 W=1.8 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
xub6n ub6 ub5 vd vd sky130_fd_pr__nfet_01v8 L=0.15 W=0.9 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
xub6p ub6 ub5 vin vin sky130_fd_pr__pfet_01v8 L=0.45 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xub7n ub7 ub6 vd vd sky130_fd_pr__nfet_01v8 L=0.45 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xub7p ub7 ub6 vin vin sky130_fd_pr__pfet_01v8 L=0.15 W=1.8 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
xub8n fb_hi ub7 vd vd sky130_fd_pr__nfet_01v8 L=0.15 W=0.9 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
xub8p fb_hi ub7 vin vin sky130_fd_pr__pfet_01v8 L=0.45 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lower path replica
* the level shifter's own devices, built in the lower domain, give the lower
* path the same delay and the same rise and fall mismatch at every corner, and
* the nesting is set by stage counts
xrl1n inb_r clk_sw gnd gnd sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrl1p inb_r clk_sw vd vd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrl3n inbuf_r inb_r gnd gnd sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrl3p inbuf_r inb_r vd vd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrc1 x_r inbuf_r sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xrc2 xb_r inb_r sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
Cw_x_r x_r gnd 5f
Cw_xb_r xb_r gnd 5f
xru1 x_r xb_r gnd gnd sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xru3 xb_r x_r gnd gnd sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xru2 x_r xb_r vd vd sky130_fd_pr__pfet_01v8 L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xru4 xb_r x_r vd vd sky130_fd_pr__pfet_01v8 L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* each latch node follows its own driver through 0.33 Mohm, so the replica
* agrees with clk_sw from power-up on and carries no static current
xrr1 x_r inbuf_r gnd sky130_fd_pr__res_xhigh_po W=0.35 L=58 mult=1 m=1
xrr2 xb_r inb_r gnd sky130_fd_pr__res_xhigh_po W=0.35 L=58 mult=1 m=1
xro1n outb_r x_r gnd gnd sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xro1p outb_r x_r vd vd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matches the dummy-load buffer on the level shifter's outb
xrdbn dmyb_r outb_r gnd gnd sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdbp dmyb_r outb_r vd vd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xro3n clk_r outb_r gnd gnd sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xro3p clk_r outb_r vd vd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* lower path delay
* four stages of the noc_gen chain put every lower edge after the upper one
xld1n ld1 clk_r gnd gnd sky130_fd_pr__nfet_01v8 L=0.45 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xld1p ld1 clk_r vd vd sky130_fd_pr__pfet_01v8 L=0.45 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld2n ld2 ld1 gnd gnd sky130_fd_pr__nfet_01v8 L=0.45 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xld2p ld2 ld1 vd vd sky130_fd_pr__pfet_01v8 L=0.45 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld3n ld3 ld2 gnd gnd sky130_fd_pr__nfet_01v8 L=0.45 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xld3p ld3 ld2 vd vd sky130_fd_pr__pfet_01v8 L=0.45 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld4n clk_lo ld3 gnd gnd sky130_fd_pr__nfet_01v8 L=0.45 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xld4p clk_lo ld3 vd vd sky130_fd_pr__pfet_01v8 L=0.45 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lower deadtime and scr window: the 8-stage taps
xnoc_lo clk_lo pa_lo pb_lo na_lo nb_lo scr tsb_lo tsa_lo tsa_lo tla_lo tsb_lo tlb_lo vd gnd vd gnd noc_gen

* dummy load
* an upper-domain inverter switching a MIM at clk_sw rate returns to vd the
* charge that the lower-only loads (sequencer divider, scr driver, replica,
* delay line, level shifter drivers) take from it. The 20 x 20 um MIM returns
* about 65 uA at 50 MHz and leaves the domains a little short, because the keeper
* sources current into vd more readily than it sinks it. The buffer keeps the
* load off the level shifter's output
xdb1n dmyb clk_hib vd vd sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb1p dmyb clk_hib vin vin sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdm1 dmy dmyb vd vd sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xdm2 dmy dmyb vin vin sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=4 ad=1.74 as=2.32 pd=13.16 ps=17.74
xdmc dmy vd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
.ends
