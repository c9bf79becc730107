lifcap driver_restore: level-shifter restore current against the latch pull-up
.options num_threads=1

vsin vin 0 {vdd}
vsd vd 0 {vdd/2}
vclk clk 0 0
rclk clk in 1k
xls in out outb vin vd 0 level_shifter

* latch held in the wrong state at the point where it flips: x at the middle
* of the upper domain against clk_sw low, xb low
vx xls.x 0 {3*vdd/4}
vxb xls.xb 0 {vdd/2}

* a free copy started in the wrong state, to time the restore
xfree in outf outfb vin vd 0 level_shifter
.ic v(xfree.x)={vdd} v(xfree.xb)={vdd/2}

.control
op
let inet = i(vx)
alter vclk dc=$&v(vd)
op
let i_pullup_ua = 1e6*i(vx)
let i_restore_ua = i_pullup_ua - 1e6*op1.inet
let restore_ratio = i_restore_ua/i_pullup_ua
echo "i_restore_ua = $&i_restore_ua"
echo "i_pullup_ua = $&i_pullup_ua"
echo "restore_ratio = $&restore_ratio"
let xmid = (v(vin) + v(vd))/2
set xmid = "$&xmid"
alter vclk dc=0
tran 1n 5u
meas tran tclear when v(xfree.x)=$xmid fall=1
let clear_us = 1e6*tclear
echo "clear_us = $&clear_us"
.endc
.end
