lifcap pdsettle: long reset with the clock stopped and the largest allowed leak on vout
.include $ROOT/tb/harness.spice
.include $ROOT/spice/lifcap.spice
.include $ROOT/spice/gate_driver.spice
.include $ROOT/build/sequencer/lifcap_sequencer.spice
* the plain trapezoidal rule rings on the small stack nodes inside the standard
* cells; xmu below 0.5 damps it
* trtol=1 and reltol=1e-4: at the defaults the level shifter's res_xhigh_po
* left its physical branch during the ramp on some machines, and the end of the
* strong floor left spikes of up to 3.7 V on the sequencer's stack nodes that a
* 20 ns step cap removes as well
.options num_threads=1 klu trtol=1 reltol=1e-4 gminsteps=0 xmu=0.4

* vout's time constant on the weak floor is near 90 us, so the run lasts
* 400 us; nothing switches after the ramp, so the step cap is 100 ns
.param ileak=0.3u
vsup vsup 0 pwl(0 0 10u {vdd})
vclk clk_src 0 0
vrst rst_src 0 0
ven en_src 0 0
vrec rec_src 0 0

* the leak starts once the rail is up and draws its full current above 0.3 V
bleak vout 0 i = {ileak}*tanh(max(v(vout), 0)/0.1)*u(time - 12u)

.tran 100n 400u uic
.control
optran 0 0 1 0 0 0
save vin vout vsup xdut.vd xdut.pre_en xdut.xkeep.strong i(vsup)
shell tclsh $ROOT/tools/stress.tcl plan run.sp stress vin
source stress.run

* the end must be the weak floor at rest
meas tran strong_end find xdut.xkeep.strong at=400u
meas tran vd_end find xdut.vd at=400u
if strong_end gt vd_end/2
  echo "pdsettle error: the strong floor is still on at the end"
  quit 1
end
meas tran vo1 find v(vout) at=350u
meas tran vo2 find v(vout) at=400u
meas tran vi avg v(vin) from=350u to=400u
meas tran iin avg i(vsup) from=350u to=400u
let vout_v = vo2
let vout_drift_mv = 1000*(vo2 - vo1)
let headroom_v = 1.95 - (vi - vo2)
let vd_error_mv = 1000*(vd_end - vi/2)
let iin_ua = -1e6*iin
echo "vout_v = $&vout_v"
echo "vout_drift_mv = $&vout_drift_mv"
echo "headroom_v = $&headroom_v"
echo "vd_error_mv = $&vd_error_mv"
echo "iin_ua = $&iin_ua"
.endc
.end
