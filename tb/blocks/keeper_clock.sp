* keeper clock-activity detector and timer
.options num_threads=1 gminsteps=0 reltol=1e-4

vsupply supply 0 pwl(0 0 2u {vdd})
rsupply supply vin 0.5

* logic inputs at vin/2 levels through 1 kohm
elevel level 0 vin 0 0.5
bpre_en pre_en_drv 0 v=0
rpre_en pre_en_drv pre_en 1k
brun run_drv 0 v=v(level)
rrun run_drv run 1k
ven en_ref 0 pwl(0 1 9u 1 9.001u 0 19u 0 19.001u 1)
ben en_drv 0 v=v(en_ref)*v(level)
ren en_drv en 1k
brst_n rst_n_drv 0 v=v(level)
rrst_n rst_n_drv rst_n 1k

* clk_sw runs at 50 MHz from 3.2 us, stops low at 5.2 us, runs again from 6 us and stops high at 8 us
vclk1 clk1_ref 0 pulse(0 1 3.2u 100p 100p 9.9n 20n 100)
vclk2 clk2_ref 0 pulse(0 1 6u 100p 100p 9.9n 20n 100)
vclk3 clk3_ref 0 pwl(0 0 8u 0 8.0001u 1)
bclk_sw clk_sw_drv 0 v=(v(clk1_ref) + v(clk2_ref) + v(clk3_ref))*v(level)
rclk_sw clk_sw_drv clk_sw 1k

cload vout 0 2n
xkeeper vin vd vout 0 pre_en run clk_sw en rst_n keeper

.tran 0.1n 20u 0 5n

.control
optran 0 0 1 0 0 0
save v(vin) v(vd) v(clk_sw) v(en) v(xkeeper.stopped) v(xkeeper.tim_b) v(xkeeper.strong)
run

let half = 0.5*v(vd)
let stopped = v(xkeeper.stopped) - half
let expired = half - v(xkeeper.tim_b)
let strong = v(xkeeper.strong) - half

* detector
meas tran stopped_running max v(xkeeper.stopped) from=3.3u to=5.2u
meas tran stopped_running2 max v(xkeeper.stopped) from=6.1u to=8u
meas tran last_edge_low when v(clk_sw)=half fall=last from=4u to=5.5u
meas tran stop_low when stopped=0 rise=1 from=5.1u to=6u
meas tran last_edge_high when v(clk_sw)=half rise=last from=6u to=8.2u
meas tran stop_high when stopped=0 rise=1 from=7.9u to=9u
let flag_low_ns = (stop_low - last_edge_low)*1e9
let flag_high_ns = (stop_high - last_edge_high)*1e9

* timer
meas tran en_fall when v(en)=half fall=1 from=8.9u
meas tran expire when expired=0 rise=1 from=9u
meas tran strong_off when strong=0 fall=1 from=9u
meas tran en_rise when v(en)=half rise=1 from=18.9u
meas tran expire_clear when expired=0 fall=1 from=18.9u
let timer_us = (expire - en_fall)*1e6
let strong_off_us = (strong_off - en_fall)*1e6
let timer_clear_ns = (expire_clear - en_rise)*1e9

echo "stopped_running = $&stopped_running"
echo "stopped_running2 = $&stopped_running2"
echo "flag_low_ns = $&flag_low_ns"
echo "flag_high_ns = $&flag_high_ns"
echo "timer_us = $&timer_us"
echo "strong_off_us = $&strong_off_us"
echo "timer_clear_ns = $&timer_clear_ns"
.endc
.end
