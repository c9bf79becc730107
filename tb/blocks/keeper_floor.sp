* keeper output floor, strong and weak, at 3.6 V
* the floor is judged at 3.6 V whatever the corner's supply, because the stress window is tightest there
* a slow current ramp loads vout, so each phase reads a DC characteristic
.param vsup=3.6
.options num_threads=1 gminsteps=0 reltol=1e-4

vsupply supply 0 pwl(0 0 10u {vsup})
rsupply supply vin 0.5

* logic inputs at vin/2 levels through 1 kohm
elevel level 0 vin 0 0.5
vstrong strong_ref 0 pwl(0 1 29.9u 1 29.901u 0)
bpre_en pre_en_drv 0 v=v(strong_ref)*v(level)
rpre_en pre_en_drv pre_en 1k
ben en_drv 0 v=v(strong_ref)*v(level)
ren en_drv en 1k
brun run_drv 0 v=0
rrun run_drv run 1k
bclk_sw clk_sw_drv 0 v=0
rclk_sw clk_sw_drv clk_sw 1k
brst_n rst_n_drv 0 v=v(level)
rrst_n rst_n_drv rst_n 1k

* load on vout: 0 to 25 mA with the floor strong, then -10 to 40 uA with it weak
iout vout 0 pwl(0 0 25u 0 28u 25m 28.5u 0 31u -10u 39u 40u)
xkeeper vin vd vout 0 pre_en run clk_sw en rst_n keeper

.tran 5n 39u 0 5n

.control
optran 0 0 1 0 0 0
save v(vin) v(vd) v(vout)
run

let margin_195 = v(vin) - v(vout) - 1.95
let margin_190 = v(vin) - v(vout) - 1.90
let above_vd = v(vout) - v(vd)

* strong floor
meas tran vout_no_load avg v(vout) from=24.8u to=25u
meas tran t_stress when margin_195=0 rise=1 from=25u to=28u
let i_strong_ma = 25*(t_stress - 25u)/3u

* weak floor, load current positive out of vout
meas tran t_vd when above_vd=0 fall=1 from=31u to=39u
meas tran t_window when margin_190=0 rise=1 from=31u to=39u
meas tran vout_weak_no_load find v(vout) at=32.6u
let i_weak_at_vd_ua = -10 + 50*(t_vd - 31u)/8u
let i_weak_leak_ua = -10 + 50*(t_window - 31u)/8u

let vd_error = 1000*(v(vd) - v(vin)/2)
meas tran vd_error_strong_mv find vd_error at=25u
meas tran vd_error_weak_mv find vd_error at=32.6u
echo "vout_no_load = $&vout_no_load"
echo "i_strong_ma = $&i_strong_ma"
echo "vout_weak_no_load = $&vout_weak_no_load"
echo "i_weak_at_vd_ua = $&i_weak_at_vd_ua"
echo "i_weak_leak_ua = $&i_weak_leak_ua"
echo "vd_error_strong_mv = $&vd_error_strong_mv"
echo "vd_error_weak_mv = $&vd_error_weak_mv"
.endc
.end
