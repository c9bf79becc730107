* keeper run bias on and off, power-down current and wake-up
* judged at 3.6 V whatever the corner's supply, for the power-down current and the stress window
.param vsup=3.6
.options num_threads=1 gminsteps=0 reltol=1e-4

vsupply supply 0 pwl(0 0 10u {vsup})
rsupply supply vin 0.5

* logic inputs at vin/2 levels through 1 kohm, in the sequencer's order: reset through
* the ramp, power-down, en for 2 us with run, en low with the 2 us load window, power-down, wake
elevel level 0 vin 0 0.5
vpre pre_ref 0 pwl(0 1 11u 1 11.001u 0 12u 0 12.001u 1 16u 1 16.001u 0 32u 0 32.001u 1)
bpre_en pre_en_drv 0 v=v(pre_ref)*v(level)
rpre_en pre_en_drv pre_en 1k
ven en_ref 0 pwl(0 0 12u 0 12.001u 1 14u 1 14.001u 0 32u 0 32.001u 1)
ben en_drv 0 v=v(en_ref)*v(level)
ren en_drv en 1k
vrun run_ref 0 pwl(0 0 12.5u 0 12.501u 1 14u 1 14.001u 0 33u 0 33.001u 1)
brun run_drv 0 v=v(run_ref)*v(level)
rrun run_drv run 1k
bclk_sw clk_sw_drv 0 v=0
rclk_sw clk_sw_drv clk_sw 1k
vrst rst_ref 0 pwl(0 0 10u 0 10.001u 1)
brst_n rst_n_drv 0 v=v(rst_ref)*v(level)
rrst_n rst_n_drv rst_n 1k

cload vout 0 2n
xkeeper vin vd vout 0 pre_en run clk_sw en rst_n keeper

.tran 5n 34u 0 5n

.control
optran 0 0 1 0 0 0
save v(vin) v(vd) v(vout) i(vsupply)
shell tclsh $ROOT/tools/stress.tcl plan run.sp stress
source stress.run

let vd_error = 1000*(v(vd) - v(vin)/2)
meas tran vd_error_before_run find vd_error at=11.9u
meas tran vd_error_run_min min vd_error from=12u to=16u
meas tran vd_error_run_max max vd_error from=12u to=16u
meas tran vd_error_off_max max vd_error from=16u to=18u
meas tran iin avg i(vsupply) from=30u to=32u
meas tran iin_run avg i(vsupply) from=13.5u to=14u
meas tran vd_error_pd avg vd_error from=30u to=32u
let iin_ua = -iin*1e6
let iin_run_ua = -iin_run*1e6
let vd_run_min_mv = vd_error_run_min - vd_error_before_run
let vd_run_max_mv = vd_error_run_max - vd_error_before_run
let vd_off_max_mv = vd_error_off_max - vd_error_before_run
let vd_error_pd_mv = vd_error_pd
echo "iin_ua = $&iin_ua"
echo "iin_run_ua = $&iin_run_ua"
echo "vd_run_min_mv = $&vd_run_min_mv"
echo "vd_run_max_mv = $&vd_run_max_mv"
echo "vd_off_max_mv = $&vd_off_max_mv"
echo "vd_error_pd_mv = $&vd_error_pd_mv"
.endc
.end
