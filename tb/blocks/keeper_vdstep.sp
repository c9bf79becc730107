* keeper vd error under 100 uA load steps, run bias on
.options num_threads=1 gminsteps=0 reltol=1e-4

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 0.5

* logic inputs at vin/2 levels through 1 kohm
elevel level 0 vin 0 0.5
bpre_en pre_en_drv 0 v=0
rpre_en pre_en_drv pre_en 1k
brun run_drv 0 v=v(level)
rrun run_drv run 1k
vclk clk_ref 0 pulse(0 1 0 100p 100p 9.9n 20n)
bclk_sw clk_sw_drv 0 v=v(clk_ref)*v(level)
rclk_sw clk_sw_drv clk_sw 1k
ben en_drv 0 v=v(level)
ren en_drv en 1k
brst_n rst_n_drv 0 v=v(level)
rrst_n rst_n_drv rst_n 1k

cload vout 0 2n
xkeeper vin vd vout 0 pre_en run clk_sw en rst_n keeper
iload vd 0 pwl(0 0 20u 0 20.01u 100u 22u 100u 22.01u 0 24u 0 24.01u -100u 26u -100u 26.01u 0)

.tran 1n 28u 0 5n

.control
optran 0 0 1 0 0 0
save v(vin) v(vd)
run

let error = 1000*(v(vd) - v(vin)/2)
meas tran err_idle avg error from=19.5u to=20u
meas tran err_sink_min min error from=20u to=22u
meas tran err_sink_end avg error from=21.8u to=22u
meas tran err_source_max max error from=24u to=26u
meas tran err_source_end avg error from=25.8u to=26u
let sink_step_mv = err_sink_end - err_idle
let sink_peak_mv = err_sink_min - err_idle
let source_step_mv = err_source_end - err_idle
let source_peak_mv = err_source_max - err_idle
let vd_error_idle_mv = err_idle
echo "vd_error_idle_mv = $&vd_error_idle_mv"
echo "sink_step_mv = $&sink_step_mv"
echo "sink_peak_mv = $&sink_peak_mv"
echo "source_step_mv = $&source_step_mv"
echo "source_peak_mv = $&source_peak_mv"
.endc
.end
