lifcap load: 4 mA and 2 nF in steady state, after a supply ramp in reset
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
vclk clk_src 0 pulse(0 {vlogic} 1u 100p 100p 4.9n 10n)
vrst rst_src 0 pwl(0 0 1.1u 0 1.1001u {vlogic})
ven en_src 0 pwl(0 0 1.15u 0 1.1501u {vlogic})
vload vout load 0
rload load 0 {rl}


.tran 200p 2.4u
.control
optran 0 0 1 0 0 0
save vin vout vsup pgood xdut.vd xdut.clk_sw xdut.pre_en i(vsup) i(vload)
save xdut.xcore.bot1 xdut.xcore.bot2 xdut.xcore.xscr.g
save xdut.xcore.g1a xdut.xcore.g2a xdut.xcore.g3a xdut.xcore.g4a
save xdut.xcore.g1b xdut.xcore.g2b xdut.xcore.g3b xdut.xcore.g4b
shell tclsh $ROOT/tools/stress.tcl plan run.sp stress vin
source stress.run

* window: 20 periods, starting 0.1 us after power good
meas tran tpg when v(pgood)=0.7 rise=1
let t1 = tpg + 0.1u
let t2 = t1 + 0.4u
meas tran vo avg v(vout) from=$&t1 to=$&t2
meas tran vi avg v(vin) from=$&t1 to=$&t2
meas tran vpp pp v(vout) from=$&t1 to=$&t2
let pinst = -v(vin)*i(vsup)
let poutst = v(vout)*i(vload)
meas tran pin avg pinst from=$&t1 to=$&t2
meas tran pout avg poutst from=$&t1 to=$&t2
meas tran io avg i(vload) from=$&t1 to=$&t2
meas tran vdm avg xdut.vd from=$&t1 to=$&t2
meas tran b1min min xdut.xcore.bot1 from=$&t1 to=$&t2
meas tran b1max max xdut.xcore.bot1 from=$&t1 to=$&t2
meas tran b2min min xdut.xcore.bot2 from=$&t1 to=$&t2
meas tran b2max max xdut.xcore.bot2 from=$&t1 to=$&t2

* scr overlap: time that scr conducts while any of the eight switches does
let on = 0.4
let scron = xdut.xcore.xscr.g gt on
let swon = (vin - xdut.xcore.g1a gt on) + (xdut.xcore.g2a - vout gt on)
+ + (vout - xdut.xcore.g3a gt on) + (xdut.xcore.g4a gt on)
+ + (vin - xdut.xcore.g1b gt on) + (xdut.xcore.g2b - vout gt on)
+ + (vout - xdut.xcore.g3b gt on) + (xdut.xcore.g4b gt on)
let both = scron * (swon gt 0)
meas tran tov integ both from=$&t1 to=$&t2

let ratio = vo/vi
let efficiency_pct = 100*pout/pin
let ripple_mv = 1000*vpp
let vout_v = vo
let vd_error_mv = 1000*(vdm - vi/2)
let bot_min_v = b1min
if b2min lt bot_min_v
  let bot_min_v = b2min
end
let bot_max_v = b1max
if b2max gt bot_max_v
  let bot_max_v = b2max
end
* two scr windows a period, 20 periods
let scr_overlap_ns = 1e9*tov/40
let iout_ma = 1000*io
echo "ratio = $&ratio"
echo "efficiency_pct = $&efficiency_pct"
echo "ripple_mv = $&ripple_mv"
echo "vout_v = $&vout_v"
echo "vd_error_mv = $&vd_error_mv"
echo "bot_min_v = $&bot_min_v"
echo "bot_max_v = $&bot_max_v"
echo "scr_overlap_ns = $&scr_overlap_ns"
echo "iout_ma = $&iout_ma"
if iout_ma lt 4
  echo "load error: the resistor draws $&iout_ma mA, less than 4 mA"
  quit 1
end
.endc
.end
