lifcap clockstop: steady state at 4 mA, reference clock held for 1 us, then restarted
.include $ROOT/tb/harness.spice
.include $ROOT/spice/lifcap.spice
.include $ROOT/spice/gate_driver.spice
.include $ROOT/spice/lifcap_core.spice
.include $ROOT/build/sequencer/lifcap_sequencer.spice
.options num_threads=1 klu

.param vlogic={vdd/2}
.param vexp={vdd/2-0.07}
.param rl={vexp/4m}

vsup vsup 0 {vdd}
* held low from 0.9 us to 1.9 us
vclkp clkp 0 pulse(0 {vlogic} 0.2n 100p 100p 4.9n 10n)
bclk clk_src 0 v = v(clkp) * (1 - u(time - 0.9u) * u(1.9u - time))
vrst rst_src 0 pwl(0 0 40n 0 40.1n {vlogic})
ven en_src 0 pwl(0 0 60n 0 60.1n {vlogic})
vrec rec_src 0 {vlogic}
vload vout load 0
rload load 0 {rl}


.tran 200p 2.2u
.control
save vin vout vsup pgood clk i(vsup)
shell tclsh $ROOT/tools/stress.tcl plan run.sp stress
source stress.run
meas tran tpg when v(pgood)=0.7 rise=1
if tpg gt 0.85u
  echo "clockstop error: power good at $&tpg s, after the clock stops"
  quit 1
end
meas tran vomin min v(vout) from=0.9u to=2.2u
meas tran vi avg v(vin) from=0.9u to=2.2u
let vout_min_v = vomin
let headroom_v = 1.95 - (vi - vomin)
echo "vout_min_v = $&vout_min_v"
echo "headroom_v = $&headroom_v"
.endc
.end
