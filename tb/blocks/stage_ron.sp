lifcap stage_ron: on resistance of S1 to S4 and Scr at their own gate drive
.options num_threads=1

.param vdrop=0.07
.param itest=0.1m

* operating point
vsin vin 0 {vdd}
vsd vd 0 {vdd/2}
vso vout 0 {vdd/2-vdrop}
vsh vhalf 0 {(vdd/2-vdrop)/2}

* phase 1 stage: S1 and S3 on
vp1a in1a 0 {vdd}
vp1b in1b 0 {vdd}
vp1c in1c 0 {vdd/2}
vp1d in1d 0 {vdd/2}
xb1 in1a g11 vin vd vin vd taper_buffer
xb2 in1b g12 vin vd vin vd taper_buffer
xb3 in1c g13 vd 0 vd 0 taper_buffer
xb4 in1d g14 vd 0 vd 0 taper_buffer
xph1 vin vout 0 g11 g12 g13 g14 top1 bot1 sc_stage
it1 top1 0 {itest}
ib1 bot1 vout {itest}

* phase 2 stage: S2 and S4 on
vp2a in2a 0 {vdd/2}
vp2b in2b 0 {vdd/2}
vp2c in2c 0 0
vp2d in2d 0 0
xb5 in2a g21 vin vd vin vd taper_buffer
xb6 in2b g22 vin vd vin vd taper_buffer
xb7 in2c g23 vd 0 vd 0 taper_buffer
xb8 in2d g24 vd 0 vd 0 taper_buffer
xph2 vin vout 0 g21 g22 g23 g24 top2 bot2 sc_stage
it2 vout top2 {itest}
ib2 0 bot2 {itest}

* scr between two plates at vout/2, with the two 4 pF plates in series for its
* time constant
vscr scr 0 {vdd/2}
vrec recycle 0 {vdd/2}
xscr scr recycle pl1 pl2 vd 0 recycle_switch
vpl2 pl2 vhalf 0
ipl vhalf pl1 {itest}

.control
op
alter it1 dc=-0.1m
alter ib1 dc=-0.1m
alter it2 dc=-0.1m
alter ib2 dc=-0.1m
alter ipl dc=-0.1m
op
let r_s1_ohm = (v(top1) - op1.v(top1))/2e-4
let r_s3_ohm = (v(bot1) - op1.v(bot1))/2e-4
let r_s2_ohm = (op1.v(top2) - v(top2))/2e-4
let r_s4_ohm = (op1.v(bot2) - v(bot2))/2e-4
let r_scr_ohm = (op1.v(pl1) - v(pl1))/2e-4
let r_mean_ohm = (r_s1_ohm + r_s2_ohm + r_s3_ohm + r_s4_ohm)/4
let scr_tau_ns = 1e9*r_scr_ohm*2e-12
echo "r_s1_ohm = $&r_s1_ohm"
echo "r_s2_ohm = $&r_s2_ohm"
echo "r_s3_ohm = $&r_s3_ohm"
echo "r_s4_ohm = $&r_s4_ohm"
echo "r_scr_ohm = $&r_scr_ohm"
echo "r_mean_ohm = $&r_mean_ohm"
echo "scr_tau_ns = $&scr_tau_ns"
.endc
.end
