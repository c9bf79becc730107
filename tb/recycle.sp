lifcap recycle: efficiency at 1 mA with recycle high, then low
.include $ROOT/tb/harness.spice
.include $ROOT/spice/lifcap.spice
.include $ROOT/spice/gate_driver.spice
.include $ROOT/spice/lifcap_core.spice
.include $ROOT/build/sequencer/lifcap_sequencer.spice
.options num_threads=1 klu

.param vlogic={vdd/2}
.param rl={(vdd/2-0.02)/1m}

vsup vsup 0 {vdd}
vclk clk_src 0 pulse(0 {vlogic} 0.2n 100p 100p 4.9n 10n)
vrst rst_src 0 pwl(0 0 40n 0 40.1n {vlogic})
ven en_src 0 pwl(0 0 60n 0 60.1n {vlogic})
* recycle low from 1.25 us
vrec rec_src 0 pwl(0 {vlogic} 1.25u {vlogic} 1.2501u 0)
vload vout load 0
rload load 0 {rl}


.tran 200p 1.9u
.control
save vin vout vsup pgood i(vsup) i(vload)
run
meas tran tpg when v(pgood)=0.7 rise=1
if tpg gt 0.8u
  echo "recycle error: power good at $&tpg s, after the first window opens"
  quit 1
end
let pinst = -v(vin)*i(vsup)
let poutst = v(vout)*i(vload)
meas tran pin1 avg pinst from=0.85u to=1.25u
meas tran pout1 avg poutst from=0.85u to=1.25u
meas tran pin0 avg pinst from=1.5u to=1.9u
meas tran pout0 avg poutst from=1.5u to=1.9u
let eff_on_pct = 100*pout1/pin1
let eff_off_pct = 100*pout0/pin0
let gain_pts = eff_on_pct - eff_off_pct
echo "eff_on_pct = $&eff_on_pct"
echo "eff_off_pct = $&eff_off_pct"
echo "gain_pts = $&gain_pts"
.endc
.end
