lifcap nesting: deadtimes at the switch gates, gate driver, core and keeper with clk_sw from a standard cell
.include $ROOT/spice/gate_driver.spice
* the plain trapezoidal rule rings on the small stack nodes inside the standard
* cells; xmu below 0.5 damps it
.options num_threads=1 klu gminsteps=0 xmu=0.4

.param vlogic={vdd/2}
.param vexp={vdd/2-0.07}
.param rl={vexp/4m}

* supply ramp, then the steady-state levels that the sequencer would give
vsup vsup 0 pwl(0 0 1u {vdd})
rsup vsup vin 0.5
vrst rst_src 0 pwl(0 0 1.05u 0 1.0501u {vlogic})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 1.1u 0 1.1001u {vlogic})
ren en_src en 1k
vrun run_src 0 pwl(0 0 1.1u 0 1.1001u {vlogic})
rrun run_src run 1k
vpre pre_src 0 pwl(0 0 1u {vlogic} 1.3u {vlogic} 1.3001u 0)
rpre pre_src pre_en 1k
vrec rec_src 0 pwl(0 0 1u {vlogic})
rrec rec_src recycle 1k

* clk_sw from a clock buffer in the vd domain, as the sequencer drives it
vclk clk_src 0 pulse(0 {vlogic} 1.2u 100p 100p 9.9n 20n)
rclk clk_src clk 1k
xbuf clk 0 0 vd vd clk_sw sky130_fd_sc_hd__clkbuf_2
Cw_clk_sw clk_sw 0 60f

xkeep vin vd vout 0 pre_en run clk_sw en rst_n keeper
xdrv clk_sw recycle pa_hi pb_hi na_hi nb_hi pa_lo pb_lo na_lo nb_lo scr vin vd 0 gate_driver
xcore vin vout 0 vd pa_hi pb_hi na_hi nb_hi pa_lo pb_lo na_lo nb_lo scr recycle lifcap_core
cload vout 0 2n
rload vout 0 {rl}

* the run starts from the unpowered circuit (uic, every node at 0 V); an
* operating point by source stepping at zero supplies can fail
.tran 200p 1.7u uic
.control
optran 0 0 1 0 0 0
save vin vd vout clk_sw xcore.xscr_g xcore.bot1 xcore.bot2
save xcore.g1a xcore.g2a xcore.g3a xcore.g4a xcore.g1b xcore.g2b xcore.g3b xcore.g4b
run
meas tran vi avg v(vin) from=1.6u to=1.68u
meas tran vdm avg v(vd) from=1.6u to=1.68u
let mu = (vi + vdm)/2
let ml = vdm/2

* clk falls at 1.6101 us: SC1 leaves phase 1, SC2 enters it
let tf = 1.605u
meas tran u1 when xcore.g1a=$&mu rise=1 td=$&tf
meas tran u2 when xcore.g2b=$&mu fall=1 td=$&tf
meas tran l1 when xcore.g3a=$&ml rise=1 td=$&tf
meas tran l2 when xcore.g4b=$&ml fall=1 td=$&tf
meas tran l3 when xcore.g4a=$&ml rise=1 td=$&tf
meas tran l4 when xcore.g3b=$&ml fall=1 td=$&tf
meas tran u3 when xcore.g2a=$&mu rise=1 td=$&tf
meas tran u4 when xcore.g1b=$&mu fall=1 td=$&tf
meas tran s1 when xcore.xscr_g=$&ml rise=1 td=$&tf
meas tran s2 when xcore.xscr_g=$&ml fall=1 td=$&tf

* clk rises at 1.62 us: the reverse
let tr = 1.615u
meas tran v1 when xcore.g2a=$&mu fall=1 td=$&tr
meas tran v2 when xcore.g1b=$&mu rise=1 td=$&tr
meas tran k1 when xcore.g4a=$&ml fall=1 td=$&tr
meas tran k2 when xcore.g3b=$&ml rise=1 td=$&tr
meas tran k3 when xcore.g3a=$&ml fall=1 td=$&tr
meas tran k4 when xcore.g4b=$&ml rise=1 td=$&tr
meas tran v3 when xcore.g1a=$&mu fall=1 td=$&tr
meas tran v4 when xcore.g2b=$&mu rise=1 td=$&tr
meas tran r1 when xcore.xscr_g=$&ml rise=1 td=$&tr
meas tran r2 when xcore.xscr_g=$&ml fall=1 td=$&tr

* every upper switch opens before any lower one, closes after every lower one,
* and scr lies between the lower switches opening and closing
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
let upper_dead_ns = 1e9*(vecmin(up_close) - vecmax(up_open))
let lower_dead_ns = 1e9*(vecmin(lo_close) - vecmax(lo_open))
let scr_width_ns = 1e9*(s2 - s1)
meas tran b1 min xcore.bot1 from=1.6u to=1.68u
meas tran b2 min xcore.bot2 from=1.6u to=1.68u
compose bm values ($&b1) ($&b2)
let bot_min_v = vecmin(bm)
echo "nest_open_ns = $&nest_open_ns"
echo "nest_close_ns = $&nest_close_ns"
echo "scr_guard_ns = $&scr_guard_ns"
echo "upper_dead_ns = $&upper_dead_ns"
echo "lower_dead_ns = $&lower_dead_ns"
echo "scr_width_ns = $&scr_width_ns"
echo "bot_min_v = $&bot_min_v"
.endc
.end
