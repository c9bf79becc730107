lifcap noload: 50 MHz, no resistor
.include $ROOT/tb/harness.spice
.include $ROOT/spice/lifcap.spice
.include $ROOT/spice/gate_driver.spice
.include $ROOT/spice/lifcap_core.spice
.include $ROOT/build/sequencer/lifcap_sequencer.spice
.options num_threads=1 klu

.param vlogic={vdd/2}

vsup vsup 0 {vdd}
vclk clk_src 0 pulse(0 {vlogic} 0.2n 100p 100p 4.9n 10n)
vrst rst_src 0 pwl(0 0 40n 0 40.1n {vlogic})
ven en_src 0 pwl(0 0 60n 0 60.1n {vlogic})
vrec rec_src 0 {vlogic}


.tran 200p 1.3u
.control
save vin vout vsup pgood xdut.vd i(vsup)
run
meas tran tpg when v(pgood)=0.7 rise=1
let t1 = tpg + 0.1u
let t2 = t1 + 0.4u
let pinst = -v(vin)*i(vsup)
meas tran pin avg pinst from=$&t1 to=$&t2
meas tran vi avg v(vin) from=$&t1 to=$&t2
meas tran vdm avg xdut.vd from=$&t1 to=$&t2
let pin_mw = 1000*pin
let vd_error_mv = 1000*(vdm - vi/2)
echo "pin_mw = $&pin_mw"
echo "vd_error_mv = $&vd_error_mv"
.endc
.end
