* keeper input ramp in reset, tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=3.6
.options num_threads=1 seed=1
.include ../../build/xschem/keeper.spice
vsupply supply 0 pwl(0 0 10u {vsup})
rsupply supply vin 0.5
* logic inputs at vin/2 levels through 1 kohm
elevel level 0 vin 0 0.5
vpre_en pre_en_ref 0 1
bpre_en pre_en_drv 0 v=v(pre_en_ref)*v(level)
rpre_en pre_en_drv pre_en 1k
vrun run_ref 0 0
brun run_drv 0 v=v(run_ref)*v(level)
rrun run_drv run 1k
vclk_sw clk_sw_ref 0 0
bclk_sw clk_sw_drv 0 v=v(clk_sw_ref)*v(level)
rclk_sw clk_sw_drv clk_sw 1k
ven en_ref 0 0
ben en_drv 0 v=v(en_ref)*v(level)
ren en_drv en 1k
vrst_n rst_n_ref 0 0
brst_n rst_n_drv 0 v=v(rst_n_ref)*v(level)
rrst_n rst_n_drv rst_n 1k
cload vout 0 2n
xkeeper vin vd vout 0 pre_en run clk_sw en rst_n keeper

.control
save v(vin) v(vd) v(vout)
tran 5n 15u
let vd_error = 1000*(v(vd) - v(vin)/2)
let vd_error_abs = abs(vd_error)
let headroom = v(vin) - v(vout)
meas tran vd_error_max max vd_error_abs from=0 to=15u
meas tran vd_error_end avg vd_error from=14u to=15u
meas tran vin_minus_vout_max max headroom from=0 to=15u
meas tran vout_max max v(vout) from=0 to=15u
meas tran vout_end avg v(vout) from=14u to=15u
.endc
.end
