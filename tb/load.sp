lifcap load: 4 mA and 2 nF in steady state, after a supply ramp in reset
.include $ROOT/tb/harness.spice
.include $ROOT/spice/lifcap.spice
.include $ROOT/spice/gate_driver.spice
.include $ROOT/build/sequencer/lifcap_sequencer.spice
* the plain trapezoidal rule rings on the small stack nodes inside the standard
* cells; xmu below 0.5 damps it
.options num_threads=1 klu gminsteps=0 xmu=0.4

.param vlogic={vdd/2}
* sized for at least 4.0 mA at the lowest ratio of the corners
.param rl={(vdd/2-0.12)/4m}

* power-up from 0 V in reset: the run starts from the unpowered circuit (uic,
* every node at 0 V), so no operating point is solved, and the supply ramp
* brings every node where a real power-up leaves it
vsup vsup 0 pwl(0 0 1u {vdd})
vrec rec_src 0 pwl(0 0 1u {vlogic})
vclk clk_src 0 pulse(0 {vlogic} 1u 100p 100p 4.9n 10n)
vrst rst_src 0 pwl(0 0 1.1u 0 1.1001u {vlogic})
ven en_src 0 pwl(0 0 1.15u 0 1.1501u {vlogic})
vload vout load 0
rload load 0 {rl}


.tran 200p 2.4u uic
.control
optran 0 0 1 0 0 0
save vin vout vsup pgood xdut.vd xdut.clk_sw xdut.pre_en i(vsup) i(vload)
save xdut.xcore.bot1 xdut.xcore.bot2 xdut.xcore.xscr_g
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
let scron = xdut.xcore.xscr_g gt on
let swon = (vin - xdut.xcore.g1a gt on) + (xdut.xcore.g2a - vout gt on)
+ + (vout - xdut.xcore.g3a gt on) + (xdut.xcore.g4a gt on)
+ + (vin - xdut.xcore.g1b gt on) + (xdut.xcore.g2b - vout gt on)
+ + (vout - xdut.xcore.g3b gt on) + (xdut.xcore.g4b gt on)
let both = scron * (swon gt 0)
meas tran tov integ both from=$&t1 to=$&t2

* nesting at the switch gates, one falling and one rising edge of clk_sw
meas tran vdn avg xdut.vd from=$&t1 to=$&t2
let mu = (vi + vdn)/2
let ml = vdn/2
let swl = vdn/2
meas tran tcf when xdut.clk_sw=$&swl fall=1 td=$&t1
meas tran tcr when xdut.clk_sw=$&swl rise=1 td=$&tcf
let tf = tcf - 2n
let tr = tcr - 2n
meas tran u1 when xdut.xcore.g1a=$&mu rise=1 td=$&tf
meas tran u2 when xdut.xcore.g2b=$&mu fall=1 td=$&tf
meas tran l1 when xdut.xcore.g3a=$&ml rise=1 td=$&tf
meas tran l2 when xdut.xcore.g4b=$&ml fall=1 td=$&tf
meas tran l3 when xdut.xcore.g4a=$&ml rise=1 td=$&tf
meas tran l4 when xdut.xcore.g3b=$&ml fall=1 td=$&tf
meas tran u3 when xdut.xcore.g2a=$&mu rise=1 td=$&tf
meas tran u4 when xdut.xcore.g1b=$&mu fall=1 td=$&tf
meas tran s1 when xdut.xcore.xscr_g=$&ml rise=1 td=$&tf
meas tran s2 when xdut.xcore.xscr_g=$&ml fall=1 td=$&tf
meas tran v1 when xdut.xcore.g2a=$&mu fall=1 td=$&tr
meas tran v2 when xdut.xcore.g1b=$&mu rise=1 td=$&tr
meas tran k1 when xdut.xcore.g4a=$&ml fall=1 td=$&tr
meas tran k2 when xdut.xcore.g3b=$&ml rise=1 td=$&tr
meas tran k3 when xdut.xcore.g3a=$&ml fall=1 td=$&tr
meas tran k4 when xdut.xcore.g4b=$&ml rise=1 td=$&tr
meas tran v3 when xdut.xcore.g1a=$&mu fall=1 td=$&tr
meas tran v4 when xdut.xcore.g2b=$&mu rise=1 td=$&tr
meas tran r1 when xdut.xcore.xscr_g=$&ml rise=1 td=$&tr
meas tran r2 when xdut.xcore.xscr_g=$&ml fall=1 td=$&tr
compose lo_open values $&l1 $&l2
compose up_open values $&u1 $&u2
compose lo_close values $&l3 $&l4
compose up_close values $&u3 $&u4
compose lo_open2 values $&k1 $&k2
compose up_open2 values $&v1 $&v2
compose lo_close2 values $&k3 $&k4
compose up_close2 values $&v3 $&v4
let m1 = vecmin(lo_open) - vecmax(up_open)
let m2 = vecmin(up_close) - vecmax(lo_close)
let m3 = s1 - vecmax(lo_open)
let m4 = vecmin(lo_close) - s2
let m5 = vecmin(lo_open2) - vecmax(up_open2)
let m6 = vecmin(up_close2) - vecmax(lo_close2)
let m7 = r1 - vecmax(lo_open2)
let m8 = vecmin(lo_close2) - r2
compose mo values ($&m1) ($&m5)
compose mc values ($&m2) ($&m6)
compose ms values ($&m3) ($&m4) ($&m7) ($&m8)
let nest_open_ns = 1e9*vecmin(mo)
let nest_close_ns = 1e9*vecmin(mc)
let scr_guard_ns = 1e9*vecmin(ms)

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
echo "nest_open_ns = $&nest_open_ns"
echo "nest_close_ns = $&nest_close_ns"
echo "scr_guard_ns = $&scr_guard_ns"
if iout_ma lt 4
  echo "load error: the resistor draws $&iout_ma mA, less than 4 mA"
  quit 1
end
.endc
.end
