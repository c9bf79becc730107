* keeper power-down current, ff_hot
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
* low resistors, high capacitors
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.temp 85
.param vsup=3.6
.options num_threads=1 seed=1
.include ../../build/xschem/keeper.spice
vsupply supply 0 {vsup}
rsupply supply vin 0.5
* logic inputs at vin/2 levels through 1 kohm
elevel level 0 vin 0 0.5
vpre_en pre_en_ref 0 0
bpre_en pre_en_drv 0 v=v(pre_en_ref)*v(level)
rpre_en pre_en_drv pre_en 1k
vrun run_ref 0 0
brun run_drv 0 v=v(run_ref)*v(level)
rrun run_drv run 1k
vclk_sw clk_sw_ref 0 0
bclk_sw clk_sw_drv 0 v=v(clk_sw_ref)*v(level)
rclk_sw clk_sw_drv clk_sw 1k
ven en_ref 0 pwl(0 1 0.5u 1 0.5001u 0)
ben en_drv 0 v=v(en_ref)*v(level)
ren en_drv en 1k
vrst_n rst_n_ref 0 1
brst_n rst_n_drv 0 v=v(rst_n_ref)*v(level)
rrst_n rst_n_drv rst_n 1k
cload vout 0 2n
xkeeper vin vd vout 0 pre_en run clk_sw en rst_n keeper

.control
save i(vsupply) v(vin) v(vd) v(vout) v(xkeeper.expired) @m.xkeeper.xmnd.msky130_fd_pr__nfet_01v8[id] @m.xkeeper.xmnv.msky130_fd_pr__nfet_01v8[id] @m.xkeeper.xmnvr.msky130_fd_pr__nfet_01v8[id] @m.xkeeper.xmnfw.msky130_fd_pr__nfet_01v8[id] @m.xkeeper.xmnfs.msky130_fd_pr__nfet_01v8[id] @m.xkeeper.xmpv.msky130_fd_pr__pfet_01v8[id] @m.xkeeper.xmpvr.msky130_fd_pr__pfet_01v8[id] @m.xkeeper.xmpls1run.msky130_fd_pr__pfet_01v8[id] @m.xkeeper.xmpls1strong.msky130_fd_pr__pfet_01v8[id] @m.xkeeper.xmpls3run.msky130_fd_pr__pfet_01v8[id] @m.xkeeper.xmpls3strong.msky130_fd_pr__pfet_01v8[id]
tran 10n 13u
meas tran t_expired when v(xkeeper.expired)=0.5*v(vd) rise=1
meas tran iin avg i(vsupply) from=11u to=13u
meas tran i_div avg @m.xkeeper.xmnd.msky130_fd_pr__nfet_01v8[id] from=11u to=13u
meas tran i_mnv avg @m.xkeeper.xmnv.msky130_fd_pr__nfet_01v8[id] from=11u to=13u
meas tran i_mnvr avg @m.xkeeper.xmnvr.msky130_fd_pr__nfet_01v8[id] from=11u to=13u
meas tran i_mnfw avg @m.xkeeper.xmnfw.msky130_fd_pr__nfet_01v8[id] from=11u to=13u
meas tran i_mnfs avg @m.xkeeper.xmnfs.msky130_fd_pr__nfet_01v8[id] from=11u to=13u
meas tran i_mpv avg @m.xkeeper.xmpv.msky130_fd_pr__pfet_01v8[id] from=11u to=13u
meas tran i_mpvr avg @m.xkeeper.xmpvr.msky130_fd_pr__pfet_01v8[id] from=11u to=13u
meas tran i_ls1 avg @m.xkeeper.xmpls1run.msky130_fd_pr__pfet_01v8[id] from=11u to=13u
meas tran i_ls2 avg @m.xkeeper.xmpls1strong.msky130_fd_pr__pfet_01v8[id] from=11u to=13u
meas tran i_ls3 avg @m.xkeeper.xmpls3run.msky130_fd_pr__pfet_01v8[id] from=11u to=13u
meas tran i_ls4 avg @m.xkeeper.xmpls3strong.msky130_fd_pr__pfet_01v8[id] from=11u to=13u
meas tran vd_avg avg v(vd) from=11u to=13u
meas tran vout_avg avg v(vout) from=11u to=13u
let iin_ua = -iin*1e6
let divider_ua = i_div*1e6
let vd_followers_ua = (i_mpv + i_mpvr)*1e6
let floor_ua = (i_mnfw + i_mnfs)*1e6
let logic_ua = (i_mnv + i_mnvr - i_mpv - i_mpvr)*1e6
let shifters_ua = (i_ls1 + i_ls2 + i_ls3 + i_ls4)*1e6
let followers_and_floor_ua = vd_followers_ua + floor_ua
let rest_ua = iin_ua - divider_ua - followers_and_floor_ua - logic_ua - shifters_ua
print iin_ua divider_ua followers_and_floor_ua vd_followers_ua floor_ua logic_ua shifters_ua rest_ua
.endc
.end
