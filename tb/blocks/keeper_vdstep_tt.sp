* keeper vd load step in run mode, tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=3.3
.options num_threads=1 seed=1
.include ../../build/xschem/keeper.spice
vsupply supply 0 {vsup}
rsupply supply vin 0.5
* logic inputs at vin/2 levels through 1 kohm
elevel level 0 vin 0 0.5
vpre_en pre_en_ref 0 0
bpre_en pre_en_drv 0 v=v(pre_en_ref)*v(level)
rpre_en pre_en_drv pre_en 1k
vrun run_ref 0 1
brun run_drv 0 v=v(run_ref)*v(level)
rrun run_drv run 1k
vclk_sw clk_sw_ref 0 pulse(0 1 0 100p 100p 9.9n 20n)
bclk_sw clk_sw_drv 0 v=v(clk_sw_ref)*v(level)
rclk_sw clk_sw_drv clk_sw 1k
ven en_ref 0 1
ben en_drv 0 v=v(en_ref)*v(level)
ren en_drv en 1k
vrst_n rst_n_ref 0 1
brst_n rst_n_drv 0 v=v(rst_n_ref)*v(level)
rrst_n rst_n_drv rst_n 1k
cload vout 0 2n
xkeeper vin vd vout 0 pre_en run clk_sw en rst_n keeper
iload vd 0 pwl(0 0 2u 0 2.01u 100u 4u 100u 4.01u 0 6u 0 6.01u -100u 8u -100u 8.01u 0)

.control
save v(vin) v(vd) @m.xkeeper.xmnvr.msky130_fd_pr__nfet_01v8[id]
tran 1n 10u
let error = 1000*(v(vd) - v(vin)/2)
meas tran err_idle avg error from=1.5u to=2u
meas tran i_run_idle avg @m.xkeeper.xmnvr.msky130_fd_pr__nfet_01v8[id] from=1.5u to=2u
meas tran err_sink_min min error from=2u to=4u
meas tran err_sink_end avg error from=3.8u to=4u
meas tran err_source_max max error from=6u to=8u
meas tran err_source_end avg error from=7.8u to=8u
let error_abs = abs(error)
meas tran err_worst max error_abs from=1u to=10u
.endc
.end
