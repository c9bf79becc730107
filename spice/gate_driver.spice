* gate driver: level shifter, both non-overlap generators, lower-path delay, dummy load
.subckt gate_driver clk_sw recycle pa_hi pb_hi na_hi nb_hi pa_lo pb_lo na_lo nb_lo scr vin vd gnd

* upper path
xls clk_sw clk_hi clk_hib vin vd gnd level_shifter
* long taps: 1.8 ns upper deadtime
xnoc_hi clk_hi pa_hi pb_hi na_hi nb_hi scr_hi tlb_hi tla_hi tsa_hi tla_hi tsb_hi tlb_hi vin vd vin vd noc_gen

* lower path delay
* four L=0.45 inverters match the level shifter and add the 0.3 ns that
* places the lower deadtime inside the upper one
xm1n m1 clk_sw gnd gnd sky130_fd_pr__nfet_01v8 L=0.45 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1p m1 clk_sw vd vd sky130_fd_pr__pfet_01v8 L=0.45 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2n m2 m1 gnd gnd sky130_fd_pr__nfet_01v8 L=0.45 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2p m2 m1 vd vd sky130_fd_pr__pfet_01v8 L=0.45 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3n m3 m2 gnd gnd sky130_fd_pr__nfet_01v8 L=0.45 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm3p m3 m2 vd vd sky130_fd_pr__pfet_01v8 L=0.45 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4n clk_lo m3 gnd gnd sky130_fd_pr__nfet_01v8 L=0.45 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm4p clk_lo m3 vd vd sky130_fd_pr__pfet_01v8 L=0.45 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lower path, short taps: 1.2 ns deadtime and the scr window
xnoc_lo clk_lo pa_lo pb_lo na_lo nb_lo scr tsb_lo tsa_lo tsa_lo tla_lo tsb_lo tlb_lo vd gnd vd gnd noc_gen

* dummy load
* an upper-domain inverter switching a MIM at clk_sw rate returns to vd the
* charge that the lower-only loads (sequencer divider, scr driver, delay line,
* level shifter drivers) take from it
xdm1 dmy clk_hib vd vd sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdm2 dmy clk_hib vin vin sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmc dmy vd sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 m=1
.ends
