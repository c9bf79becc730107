* keeper output floor current, tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=3.3
.options num_threads=1 seed=1
.include ../../build/xschem/keeper.spice
vsupply supply 0 {vsup}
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
ven en_ref 0 1
ben en_drv 0 v=v(en_ref)*v(level)
ren en_drv en 1k
vrst_n rst_n_ref 0 1
brst_n rst_n_drv 0 v=v(rst_n_ref)*v(level)
rrst_n rst_n_drv rst_n 1k
vforce vout 0 1.8
xkeeper vin vd vout 0 pre_en run clk_sw en rst_n keeper

.control
save v(vin) v(vd) i(vforce) @m.xkeeper.xmnfw.msky130_fd_pr__nfet_01v8[id]
dc vforce 0.9 2.1 5m
let iout_ma = 1000*i(vforce)
meas dc i_strong_stress find iout_ma at=1.35
meas dc vout_zero when iout_ma=0
let vdv = v(vd)
meas dc vd_at_stress find vdv at=1.35
alter vpre_en dc=0
alter ven dc=0
op
let iweak_ua = 1e6*i(vforce)
print v(vd) iweak_ua
alter vforce dc=$&v(vd)
op
let iweak_ua = 1e6*i(vforce)
let iweak_source_ua = 1e6*@m.xkeeper.xmnfw.msky130_fd_pr__nfet_01v8[id]
print v(vd) iweak_ua iweak_source_ua
.endc
.end
