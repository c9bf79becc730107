* lifcap top level
.subckt lifcap vin gnd vout clk en rst_n recycle pgood

xseq clk en rst_n clk_sw pre_en run pgood vd gnd lifcap_sequencer
xkeep vin vd vout gnd pre_en run clk_sw en rst_n keeper
xdrv clk_sw recycle pa_hi pb_hi na_hi nb_hi pa_lo pb_lo na_lo nb_lo scr vin vd gnd gate_driver
xcore vin vout gnd vd pa_hi pb_hi na_hi nb_hi pa_lo pb_lo na_lo nb_lo scr recycle lifcap_core

* clock and control wires from the sequencer across the macro
Cw_clk_sw clk_sw gnd 60f
Cw_pre_en pre_en gnd 30f
Cw_run run gnd 30f
.ends
