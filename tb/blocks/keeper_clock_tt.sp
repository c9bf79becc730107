* keeper clock-activity detector and timer, tt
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
ven en_ref 0 pwl(0 1 6u 1 6.0001u 0 16u 0 16.0001u 1)
ben en_drv 0 v=v(en_ref)*v(level)
ren en_drv en 1k
vrst_n rst_n_ref 0 1
brst_n rst_n_drv 0 v=v(rst_n_ref)*v(level)
rrst_n rst_n_drv rst_n 1k
* clk_sw runs at 50 MHz from 0.2 us, stops low at 2.2 us, runs again from 3 us and stops high at 5 us
vclk_sw clk_sw_ref 0 pulse(0 1 0.2u 100p 100p 9.9n 20n 100)
bclk_sw clk_sw_drv 0 v=(v(clk_sw_ref)+v(clk2_ref)+v(clk3_ref))*v(level)
rclk_sw clk_sw_drv clk_sw 1k
vclk2 clk2_ref 0 pulse(0 1 3u 100p 100p 9.9n 20n 100)
vclk3 clk3_ref 0 pwl(0 0 5u 0 5.0001u 1)
cload vout 0 2n
xkeeper vin vd vout 0 pre_en run clk_sw en rst_n keeper

.control
save v(vin) v(vd) v(clk_sw) v(en) v(xkeeper.stopped) v(xkeeper.expired) v(xkeeper.strong)
tran 0.1n 17u
let half = 0.5*v(vd)
let stopped = v(xkeeper.stopped) - half
let expired = v(xkeeper.expired) - half
let strong = v(xkeeper.strong) - half
meas tran stopped_max_running max v(xkeeper.stopped) from=0.3u to=2.2u
meas tran stopped_max_running2 max v(xkeeper.stopped) from=3.1u to=5u
meas tran last_edge_low when v(clk_sw)=half fall=last from=1u to=2.5u
meas tran stop_low when stopped=0 rise=1 from=2.1u to=3u
meas tran last_edge_high when v(clk_sw)=half rise=last from=3u to=5.2u
meas tran stop_high when stopped=0 rise=1 from=4.9u to=6u
let det_low_ns = (stop_low - last_edge_low)*1e9
let det_high_ns = (stop_high - last_edge_high)*1e9
print det_low_ns det_high_ns
meas tran en_fall when v(en)=half fall=1 from=5.9u
meas tran expire when expired=0 rise=1 from=6u
meas tran strong_off when strong=0 fall=1 from=6u
meas tran en_rise when v(en)=half rise=1 from=15.9u
meas tran expire_clear when expired=0 fall=1 from=15.9u
let timer_us = (expire - en_fall)*1e6
let strong_off_us = (strong_off - en_fall)*1e6
let clear_ns = (expire_clear - en_rise)*1e9
print timer_us strong_off_us clear_ns
.endc
.end
