lifcap powerdown: en low, clock running, settled; input current averaged over a transient
.include $ROOT/tb/harness.spice
.include $ROOT/spice/lifcap.spice
.include $ROOT/spice/gate_driver.spice
.include $ROOT/spice/lifcap_core.spice
.include $ROOT/build/sequencer/lifcap_sequencer.spice
.options num_threads=1 klu trtol=1

.param vlogic={vdd/2}

vsup vsup 0 {vdd}
vclk clk_src 0 pulse(0 {vlogic} 0.2n 100p 100p 4.9n 10n)
vrst rst_src 0 pwl(0 0 40n 0 40.1n {vlogic})
ven en_src 0 0
vrec rec_src 0 {vlogic}


* the sequencer keeps the strong floor for its 2 us window after reset
* quiet stretches dominate, so the step cap is 1 ns; trtol=1 keeps the sequencer's
* counter right at that cap
.tran 1n 4.5u
.control
save vin vout vsup xdut.pre_en xdut.vd i(vsup)
run
meas tran preend max xdut.pre_en from=3u to=4.5u
if preend gt 0.5
  echo "powerdown error: pre_en still high, the floor is not in power-down"
  quit 1
end
meas tran iin avg i(vsup) from=3u to=4.5u
let iin_ua = -1e6*iin
* a drifting rail would charge its capacitors inside the window
meas tran vo1 find v(vout) at=3u
meas tran vo2 find v(vout) at=4.5u
meas tran vd1 find xdut.vd at=3u
meas tran vd2 find xdut.vd at=4.5u
let vout_drift_mv = 1000*(vo2 - vo1)
let vd_drift_mv = 1000*(vd2 - vd1)
echo "iin_ua = $&iin_ua"
echo "vout_drift_mv = $&vout_drift_mv"
echo "vd_drift_mv = $&vd_drift_mv"
.endc
.end
