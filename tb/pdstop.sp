lifcap pdstop: from steady state at 4 mA, en falls, clk stops 100 ns later, load removed 1 us after en
.include $ROOT/tb/harness.spice
.include $ROOT/spice/lifcap.spice
.include $ROOT/spice/gate_driver.spice
.include $ROOT/spice/lifcap_core.spice
.include $ROOT/build/sequencer/lifcap_sequencer.spice
.options num_threads=1 klu trtol=1

.param vlogic={vdd/2}
.param vexp={vdd/2-0.07}
.param rl={vexp/4m}

vsup vsup 0 {vdd}
* the clock stops 100 ns after en falls and does not come back
vclkp clkp 0 pulse(0 {vlogic} 0.2n 100p 100p 4.9n 10n)
bclk clk_src 0 v = v(clkp) * (1 - u(time - 1.0u))
vrst rst_src 0 pwl(0 0 40n 0 40.1n {vlogic})
ven en_src 0 pwl(0 0 60n 0 60.1n {vlogic} 0.9u {vlogic} 0.9001u 0)
vrec rec_src 0 {vlogic}

vlsw lsw_ctl 0 pwl(0 1 1.9u 1 1.9001u 0)
.model sload sw(vt=0.5 vh=0.05 ron=0.01 roff=1e12)
sload vout lsw lsw_ctl 0 sload
vload lsw load 0
rload load 0 {rl}


* the keeper's timer ends the strong floor within 8 us of en falling
* quiet stretches dominate, so the step cap is 1 ns; trtol=1 keeps the sequencer's
* counter right at that cap, and the deck checks the power-good time it gives
.tran 1n 10u
.control
save vin vout vsup pgood xdut.pre_en xdut.run i(vsup)
run
meas tran tpg when v(pgood)=0.7 rise=1
let seqok = (tpg gt 0.65u) * (tpg lt 0.85u)
if seqok lt 1
  echo "pdstop error: power good at $&tpg s, outside the 64-cycle sequence"
  quit 1
end
meas tran iin avg i(vsup) from=9u to=10u
meas tran vomin min v(vout) from=0.9u to=10u
let iin_ua = -1e6*iin
let vout_min_v = vomin
echo "iin_ua = $&iin_ua"
echo "vout_min_v = $&vout_min_v"
.endc
.end
