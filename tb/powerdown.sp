lifcap powerdown: en low, clock running, settled; input current averaged over a transient
.include $ROOT/tb/harness.spice
.include $ROOT/spice/lifcap.spice
.include $ROOT/spice/gate_driver.spice
.include $ROOT/spice/lifcap_core.spice
.include $ROOT/build/sequencer/lifcap_sequencer.spice
.options num_threads=1 klu trtol=1 gminsteps=0

.param vlogic={vdd/2}

* power-up from 0 V in reset, so that every node starts where a supply ramp
* leaves it
vsup vsup 0 pwl(0 0 1u {vdd})
vrec rec_src 0 pwl(0 0 1u {vlogic})
vclk clk_src 0 pulse(0 {vlogic} 1u 100p 100p 4.9n 10n)
vrst rst_src 0 pwl(0 0 1.1u 0 1.1001u {vlogic})
ven en_src 0 0


* the sequencer keeps the strong floor for its 2 us window after reset
* quiet stretches dominate, so the step cap is 1 ns; trtol=1 keeps the sequencer's
* counter right at that cap
.tran 1n 5.6u
.control
optran 0 0 1 0 0 0
save vin vout vsup xdut.pre_en xdut.vd i(vsup)
run
meas tran preend max xdut.pre_en from=4.1u to=5.6u
if preend gt 0.5
  echo "powerdown error: pre_en still high, the floor is not in power-down"
  quit 1
end
meas tran iin avg i(vsup) from=4.1u to=5.6u
let iin_ua = -1e6*iin
* a drifting rail would charge its capacitors inside the window
meas tran vo1 find v(vout) at=4.1u
meas tran vo2 find v(vout) at=5.6u
meas tran vd1 find xdut.vd at=4.1u
meas tran vd2 find xdut.vd at=5.6u
let vout_drift_mv = 1000*(vo2 - vo1)
let vd_drift_mv = 1000*(vd2 - vd1)
echo "iin_ua = $&iin_ua"
echo "vout_drift_mv = $&vout_drift_mv"
echo "vd_drift_mv = $&vd_drift_mv"
.endc
.end
