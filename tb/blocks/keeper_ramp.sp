* keeper input ramp in reset, then a long reset
* the ramp is judged at 3.6 V whatever the corner's supply, because the stress window is tightest there
.param vsup=3.6
.options num_threads=1 gminsteps=0 reltol=1e-4

vsupply supply 0 pwl(0 0 10u {vsup})
rsupply supply vin 0.5

* logic inputs at vin/2 levels through 1 kohm
elevel level 0 vin 0 0.5
bpre_en pre_en_drv 0 v=v(level)
rpre_en pre_en_drv pre_en 1k
brun run_drv 0 v=0
rrun run_drv run 1k
bclk_sw clk_sw_drv 0 v=0
rclk_sw clk_sw_drv clk_sw 1k
ben en_drv 0 v=0
ren en_drv en 1k
brst_n rst_n_drv 0 v=0
rrst_n rst_n_drv rst_n 1k

cload vout 0 2n
xkeeper vin vd vout 0 pre_en run clk_sw en rst_n keeper

.tran 5n 40u

.control
optran 0 0 1 0 0 0
save v(vin) v(vd) v(vout) i(vsupply) v(xkeeper.strong) v(xkeeper.tim_b)
shell tclsh $ROOT/tools/stress.tcl plan run.sp stress
source stress.run

let vd_error = 1000*(v(vd) - v(vin)/2)
let vd_error_abs = abs(vd_error)
let headroom = v(vin) - v(vout)
meas tran vd_error_max max vd_error_abs from=0 to=15u
meas tran vin_minus_vout_max max headroom from=0 to=40u
meas tran vout_max max v(vout) from=0 to=40u
meas tran vout_ramp_end find v(vout) at=10u
let strong_half = v(xkeeper.strong) - 0.5*v(vd)
meas tran strong_off when strong_half=0 fall=last from=10u to=40u
meas tran iin avg i(vsupply) from=38u to=40u
let vd_error_max_mv = vd_error_max
let strong_off_us = strong_off*1e6
let iin_reset_ua = -iin*1e6
echo "vin_minus_vout_max = $&vin_minus_vout_max"
echo "vout_max = $&vout_max"
echo "vd_error_max_mv = $&vd_error_max_mv"
echo "strong_off_us = $&strong_off_us"
echo "iin_reset_ua = $&iin_reset_ua"
.endc
.end
