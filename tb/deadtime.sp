lifcap deadtime: upper deadtimes and shortest conduction pulses, gate driver and core with vd set by the bench
.include $ROOT/spice/gate_driver.spice
.options num_threads=1 klu gminsteps=0 xmu=0.4

* vd is set from the bench at vin/2 + vd_offset, which the keeper cannot do,
* so that the upper domain can be run at the edges of the vd error
.param vd_offset=0
.param vlogic={vdd/2}
.param tclk=300n
.param periods=8
.param tm={tclk + 100n}
.csparam tm={tm}
.csparam periods={periods}

* supplies ramped from 0 V with clk_sw low
vsup vsup 0 pwl(0 0 200n {vdd})
rsup vsup vin 0.5
vvd vd_src 0 pwl(0 0 200n {vdd/2 + vd_offset})
rvd vd_src vd 2
xctop vin vd sky130_fd_pr__cap_mim_m3_1 W=29.8 L=29.8 MF=28 m=28
xcbot vd 0 sky130_fd_pr__cap_mim_m3_1 W=29.8 L=29.8 MF=28 m=28
vvo vo_src 0 pwl(0 0 200n {0.48*vdd})
rvo vo_src vout 1
cout vout 0 2n
rrec vd recycle 1k

* clk_sw from a buffer in the vd domain, as the sequencer's flip-flop drives it
vclk clk_src 0 pulse(0 {vlogic} {tclk} 100p 100p 9.9n 20n)
rclk clk_src clk 1k
xbuf clk 0 0 vd vd clk_sw sky130_fd_sc_hd__buf_1
Cw_clk_sw clk_sw 0 60f

xdrv clk_sw recycle pa_hi pb_hi na_hi nb_hi pa_lo pb_lo na_lo nb_lo scr vin vd 0 gate_driver
xcore vin vout 0 vd pa_hi pb_hi na_hi nb_hi pa_lo pb_lo na_lo nb_lo scr recycle lifcap_core

.tran 50p {tm + 20n*periods + 30n} uic
.control
save vin vout vd xcore.top1 xcore.top2 xcore.bot1 xcore.bot2
save xcore.g1a xcore.g2a xcore.g3a xcore.g4a xcore.g1b xcore.g2b xcore.g3b xcore.g4b
save xdrv.clk_hi xdrv.fa_hi xdrv.fb_hi
run

* gate drive of each switch against its source; on at 0.45 V
let on = 0.45
let low1 = (xcore.top1 + vout - abs(xcore.top1 - vout))/2
let low2 = (xcore.top2 + vout - abs(xcore.top2 - vout))/2
let high1 = (xcore.bot1 + vout + abs(xcore.bot1 - vout))/2
let high2 = (xcore.bot2 + vout + abs(xcore.bot2 - vout))/2
let d1a = vin - xcore.g1a
let d2a = xcore.g2a - low1
let d3a = high1 - xcore.g3a
let d4a = xcore.g4a
let d1b = vin - xcore.g1b
let d2b = xcore.g2b - low2
let d3b = high2 - xcore.g3b
let d4b = xcore.g4b

let dead_s1a_s2a = 1
let dead_s2a_s1a = 1
let dead_s1b_s2b = 1
let dead_s2b_s1b = 1
let pulse_min = 1

let tend = tm + periods*20n
meas tran vdm avg v(vd) from=$&tm to=$&tend
meas tran vim avg v(vin) from=$&tm to=$&tend

* clk_sw falls 10 ns into each period, where S1a and S2b open and S2a and S1b
* close, and rises at the start of the next, where the reverse happens
let k = 0
while k < periods
  let tf = tm + k*20n + 10n
  let tr = tf + 10n
  meas tran off1 when d1a=$&on fall=1 td=$&tf
  meas tran on2 when d2a=$&on rise=1 td=$&tf
  meas tran off4 when d2b=$&on fall=1 td=$&tf
  meas tran on3 when d1b=$&on rise=1 td=$&tf
  meas tran off2 when d2a=$&on fall=1 td=$&tr
  meas tran on1 when d1a=$&on rise=1 td=$&tr
  meas tran off3 when d1b=$&on fall=1 td=$&tr
  meas tran on4 when d2b=$&on rise=1 td=$&tr
  if on2 - off1 lt dead_s1a_s2a
    let dead_s1a_s2a = on2 - off1
  end
  if on1 - off2 lt dead_s2a_s1a
    let dead_s2a_s1a = on1 - off2
  end
  if on4 - off3 lt dead_s1b_s2b
    let dead_s1b_s2b = on4 - off3
  end
  if on3 - off4 lt dead_s2b_s1b
    let dead_s2b_s1b = on3 - off4
  end
  let k = k + 1
end

* upper feedback: fb_hi must have fallen (the phase of S1a on) before clk_hi
* falls, and fa_hi (the phase of S2a on) before clk_hi rises again
let mid = (vim + vdm)/2
let fb_margin = 1
let k = 0
while k < periods
  let tr0 = tm + k*20n
  let tf = tr0 + 10n
  let tr = tf + 10n
  meas tran thi when xdrv.clk_hi=$&mid rise=1 td=$&tr0
  meas tran tlo when xdrv.clk_hi=$&mid fall=1 td=$&tf
  meas tran tfb when xdrv.fb_hi=$&mid fall=1 td=$&thi
  if tlo - tfb lt fb_margin
    let fb_margin = tlo - tfb
  end
  meas tran thi when xdrv.clk_hi=$&mid rise=1 td=$&tr
  meas tran tfa when xdrv.fa_hi=$&mid fall=1 td=$&tlo
  if thi - tfa lt fb_margin
    let fb_margin = thi - tfa
  end
  let k = k + 1
end

* every conduction pulse that starts in a half period, up to two in each,
* for each of the eight switches
let k = 0
while k < 2*periods
  let t0 = tm + k*10n
  let t1 = t0 + 10n
  foreach drive d1a d2a d3a d4a d1b d2b d3b d4b
    meas tran up when $drive=$&on rise=1 td=$&t0
    if up lt t1
      meas tran down when $drive=$&on fall=1 td=$&up
      if down - up lt pulse_min
        let pulse_min = down - up
      end
      meas tran up when $drive=$&on rise=1 td=$&down
      if up lt t1
        meas tran down when $drive=$&on fall=1 td=$&up
        if down - up lt pulse_min
          let pulse_min = down - up
        end
      end
    end
  end
  let k = k + 1
end

compose dead values ($&dead_s1a_s2a) ($&dead_s2a_s1a) ($&dead_s1b_s2b) ($&dead_s2b_s1b)
let upper_dead_min_ns = 1e9*vecmin(dead)
let dead_s1a_s2a_ns = 1e9*dead_s1a_s2a
let dead_s2a_s1a_ns = 1e9*dead_s2a_s1a
let dead_s1b_s2b_ns = 1e9*dead_s1b_s2b
let dead_s2b_s1b_ns = 1e9*dead_s2b_s1b
let pulse_min_ns = 1e9*pulse_min
let fb_margin_ns = 1e9*fb_margin
let vd_error_mv = 1000*(vdm - vim/2)
echo "upper_dead_min_ns = $&upper_dead_min_ns"
echo "dead_s1a_s2a_ns = $&dead_s1a_s2a_ns"
echo "dead_s2a_s1a_ns = $&dead_s2a_s1a_ns"
echo "dead_s1b_s2b_ns = $&dead_s1b_s2b_ns"
echo "dead_s2b_s1b_ns = $&dead_s2b_s1b_ns"
echo "pulse_min_ns = $&pulse_min_ns"
echo "fb_margin_ns = $&fb_margin_ns"
echo "vd_error_mv = $&vd_error_mv"
rusage time
.endc
.end
