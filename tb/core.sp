lifcap core: power-stage core alone at 4 mA and 50 MHz, inputs driven with the gate driver's timing
.options num_threads=1 klu gminsteps=0

* corner from the supply and, in .control, from the temperature
.param hot=0
.param corner={vdd < 3.15 ? 2 - hot : vdd > 3.45 ? 4 - hot : 0}
.func pick(tt, ss_hot, ss_cold, ff_hot, ff_cold) {corner == 0 ? tt : corner == 1 ? ss_hot : corner == 2 ? ss_cold : corner == 3 ? ff_hot : ff_cold}

* input crossings in ns after the falling (_f) and rising (_r) edge of clk_sw,
* read at the core's inputs in the nesting deck's circuit at each corner. They
* must be read again after any change to the gate driver.
.param pa_hi_f = {pick(0.62, 0.88, 0.97, 0.46, 0.46)}
.param pa_hi_r = {pick(3.57, 5.18, 5.39, 2.74, 2.58)}
.param na_hi_f = {pick(0.69, 0.99, 1.09, 0.52, 0.52)}
.param na_hi_r = {pick(3.63, 5.27, 5.46, 2.79, 2.62)}
.param pb_hi_f = {pick(3.45, 4.88, 5.14, 2.64, 2.50)}
.param pb_hi_r = {pick(0.77, 1.20, 1.29, 0.56, 0.54)}
.param nb_hi_f = {pick(3.52, 4.99, 5.24, 2.69, 2.55)}
.param nb_hi_r = {pick(0.85, 1.31, 1.42, 0.62, 0.60)}
.param pa_lo_f = {pick(1.36, 2.01, 2.14, 1.01, 0.98)}
.param pa_lo_r = {pick(3.24, 4.77, 5.22, 2.41, 2.28)}
.param na_lo_f = {pick(1.47, 2.16, 2.30, 1.09, 1.06)}
.param na_lo_r = {pick(3.33, 4.92, 5.38, 2.49, 2.35)}
.param pb_lo_f = {pick(3.06, 4.47, 4.81, 2.29, 2.19)}
.param pb_lo_r = {pick(1.52, 2.29, 2.53, 1.13, 1.06)}
.param nb_lo_f = {pick(3.15, 4.63, 4.95, 2.37, 2.26)}
.param nb_lo_r = {pick(1.62, 2.43, 2.69, 1.20, 1.14)}
.param scr_f_on = {pick(1.96, 2.84, 3.03, 1.45, 1.40)}
.param scr_f_off = {pick(2.28, 3.37, 3.55, 1.72, 1.63)}
.param scr_r_on = {pick(2.12, 3.18, 3.46, 1.58, 1.50)}
.param scr_r_off = {pick(2.46, 3.66, 3.93, 1.83, 1.71)}

* keeper's run-mode output resistance, the mean of its 100 uA sink and source steps
.param rvd={pick(510, 700, 665, 410, 370)}

.param tramp=200n
.param rl={(vdd/2 - 0.12)/4m}

* supplies ramped from 0 V with the clock already running
vsup vsup 0 pwl(0 0 {tramp} {vdd})
rsup vsup vin 0.5
vvd vd_src 0 pwl(0 0 {tramp} {vdd/2})
rvd vd_src vd {rvd}
xctop vin vd sky130_fd_pr__cap_mim_m3_1 W=29.8 L=29.8 MF=28 m=28
xcbot vd 0 sky130_fd_pr__cap_mim_m3_1 W=29.8 L=29.8 MF=28 m=28

* phases, 0 to 1, clk_sw falling at 0 and every 20 ns
vph_pa_hi ph_pa_hi 0 pulse(0 1 {(10 + pa_hi_r)*1n - 50p} 100p 100p {(10 + pa_hi_f - pa_hi_r)*1n - 100p} 20n)
vph_nb_hi ph_nb_hi 0 pulse(0 1 {(10 + nb_hi_r)*1n - 50p} 100p 100p {(10 + nb_hi_f - nb_hi_r)*1n - 100p} 20n)
vph_pb_hi ph_pb_hi 0 pulse(0 1 {pb_hi_f*1n - 50p} 100p 100p {(10 + pb_hi_r - pb_hi_f)*1n - 100p} 20n)
vph_na_hi ph_na_hi 0 pulse(0 1 {na_hi_f*1n - 50p} 100p 100p {(10 + na_hi_r - na_hi_f)*1n - 100p} 20n)
vph_pa_lo ph_pa_lo 0 pulse(0 1 {(10 + pa_lo_r)*1n - 50p} 100p 100p {(10 + pa_lo_f - pa_lo_r)*1n - 100p} 20n)
vph_nb_lo ph_nb_lo 0 pulse(0 1 {(10 + nb_lo_r)*1n - 50p} 100p 100p {(10 + nb_lo_f - nb_lo_r)*1n - 100p} 20n)
vph_pb_lo ph_pb_lo 0 pulse(0 1 {pb_lo_f*1n - 50p} 100p 100p {(10 + pb_lo_r - pb_lo_f)*1n - 100p} 20n)
vph_na_lo ph_na_lo 0 pulse(0 1 {na_lo_f*1n - 50p} 100p 100p {(10 + na_lo_r - na_lo_f)*1n - 100p} 20n)
vph_scr_f ph_scr_f 0 pulse(0 1 {scr_f_on*1n - 50p} 100p 100p {(scr_f_off - scr_f_on)*1n - 100p} 20n)
vph_scr_r ph_scr_r 0 pulse(0 1 {(10 + scr_r_on)*1n - 50p} 100p 100p {(scr_r_off - scr_r_on)*1n - 100p} 20n)

* inputs through 1 kohm, upper ones between vd and vin, lower ones between ground and vd
bpa_hi pa_hi_drv 0 v=v(vd) + v(ph_pa_hi)*(v(vin) - v(vd))
bpb_hi pb_hi_drv 0 v=v(vd) + v(ph_pb_hi)*(v(vin) - v(vd))
bna_hi na_hi_drv 0 v=v(vd) + v(ph_na_hi)*(v(vin) - v(vd))
bnb_hi nb_hi_drv 0 v=v(vd) + v(ph_nb_hi)*(v(vin) - v(vd))
bpa_lo pa_lo_drv 0 v=v(ph_pa_lo)*v(vd)
bpb_lo pb_lo_drv 0 v=v(ph_pb_lo)*v(vd)
bna_lo na_lo_drv 0 v=v(ph_na_lo)*v(vd)
bnb_lo nb_lo_drv 0 v=v(ph_nb_lo)*v(vd)
bscr scr_drv 0 v=(v(ph_scr_f) + v(ph_scr_r))*v(vd)
rpa_hi pa_hi_drv pa_hi 1k
rpb_hi pb_hi_drv pb_hi 1k
rna_hi na_hi_drv na_hi 1k
rnb_hi nb_hi_drv nb_hi 1k
rpa_lo pa_lo_drv pa_lo 1k
rpb_lo pb_lo_drv pb_lo 1k
rna_lo na_lo_drv na_lo 1k
rnb_lo nb_lo_drv nb_lo 1k
rscr scr_drv scr 1k
rrecycle vd recycle 1k

xcore vin vout 0 vd pa_hi pb_hi na_hi nb_hi pa_lo pb_lo na_lo nb_lo scr recycle lifcap_core
cload vout 0 2n
vload vout load 0
rload load 0 {rl}

* keep only the settled run from 0.4 us, so that stress_v covers steady state.
* The core alone has no floor on vout and lags the fast ramp (2.79 V across S1
* at tt with the ramp kept), which the whole circuit never does.
.tran 1n 0.9u 0.4u uic
.control
optran 0 0 1 0 0 0
* ss_hot and ff_hot share their supply with the cold corners
if $temp > 50
  alterparam hot=1
  reset
end
save vin vout vd vd_src i(vsup) i(vvd) i(vload)
shell tclsh $ROOT/tools/stress.tcl plan run.sp stress vin
source stress.run

* window: 20 periods after settling
let t1 = 0.5u
let t2 = 0.9u
meas tran vo avg v(vout) from=$&t1 to=$&t2
meas tran vi avg v(vin) from=$&t1 to=$&t2
meas tran vpp pp v(vout) from=$&t1 to=$&t2
meas tran vdm avg v(vd) from=$&t1 to=$&t2
let pinst = -v(vin)*i(vsup)
let pvdst = -v(vd_src)*i(vvd)
let poutst = v(vout)*i(vload)
meas tran pin avg pinst from=$&t1 to=$&t2
meas tran pvd avg pvdst from=$&t1 to=$&t2
meas tran pout avg poutst from=$&t1 to=$&t2
meas tran io avg i(vload) from=$&t1 to=$&t2

let efficiency_pct = 100*pout/(pin + pvd)
let ratio = vo/vi
let vout_v = vo
let ripple_mv = 1000*vpp
let iout_ma = 1000*io
let pvd_mw = 1000*pvd
let vd_error_mv = 1000*(vdm - vi/2)
echo "efficiency_pct = $&efficiency_pct"
echo "ratio = $&ratio"
echo "vout_v = $&vout_v"
echo "ripple_mv = $&ripple_mv"
echo "iout_ma = $&iout_ma"
echo "pvd_mw = $&pvd_mw"
echo "vd_error_mv = $&vd_error_mv"
if iout_ma lt 4
  echo "load error: the resistor draws $&iout_ma mA, less than 4 mA"
  quit 1
end
.endc
.end
