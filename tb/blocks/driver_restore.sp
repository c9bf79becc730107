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
.endc
.end
