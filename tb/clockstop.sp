lifcap clockstop: steady state at 4 mA, reference clock held for 1 us, then restarted
.include $ROOT/tb/harness.spice
.include $ROOT/spice/lifcap.spice
.include $ROOT/spice/gate_driver.spice
.include $ROOT/spice/lifcap_core.spice
.include $ROOT/build/sequencer/lifcap_sequencer.spice
.options num_threads=1 klu gminsteps=0

.param vlogic={vdd/2}
* sized for at least 4.0 mA at the lowest ratio of the corners
.param rl={(vdd/2-0.12)/4m}

* power-up from 0 V in reset, so that every node starts where a supply ramp
* leaves it
vsup vsup 0 pwl(0 0 1u {vdd})
vrec rec_src 0 pwl(0 0 1u {vlogic})
vrst rst_src 0 pwl(0 0 1.1u 0 1.1001u {vlogic})
ven en_src 0 pwl(0 0 1.15u 0 1.1501u {vlogic})
* held low from 2.0 us to 3.0 us
vclkp clkp 0 pulse(0 {vlogic} 1u 100p 100p 4.9n 10n)
bclk clk_src 0 v = v(clkp) * (1 - u(time - 2.0u) * u(3.0u - time))
vload vout load 0
rload load 0 {rl}


.tran 200p 3.3u
.control
optran 0 0 1 0 0 0
save vin vout vsup pgood clk i(vsup)
shell tclsh $ROOT/tools/stress.tcl plan run.sp stress vin
source stress.run
meas tran tpg when v(pgood)=0.7 rise=1
if tpg gt 1.95u
  echo "clockstop error: power good at $&tpg s, after the clock stops"
  quit 1
end
meas tran vomin min v(vout) from=2.0u to=3.3u
meas tran vi avg v(vin) from=2.0u to=3.3u
let vout_min_v = vomin
let headroom_v = 1.95 - (vi - vomin)
echo "vout_min_v = $&vout_min_v"
echo "headroom_v = $&headroom_v"
.endc
.end
