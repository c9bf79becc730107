# Core bench

tb/core.sp runs the power-stage core alone at 4 mA and 50 MHz and prints the
figure of the core_efficiency row. It instantiates the core by its subcircuit
name, lifcap_core, and carries no copy of it, so the same deck runs the
schematic now and the extracted netlist once the layout exists.

## Drive

The nine inputs (pa_hi, pb_hi, na_hi, nb_hi, pa_lo, pb_lo, na_lo, nb_lo and scr)
come from behavioural sources through 1 kohm with 100 ps edges. The upper inputs
swing between the vd and vin nodes and the lower ones between ground and vd, so
they follow the rails as the gate driver's outputs do. recycle is tied to vd
through 1 kohm. clk_sw itself is not simulated. Its edges are taken to fall at 0
and every 20 ns and to rise 10 ns later, the divided clock's 50 % duty.

Each input changes once after each clk_sw edge. The two crossing times of every
input were read at the core's inputs, at the midpoint of the input's own domain,
in a copy of the nesting deck with measures added there (gate driver, keeper and
core, clk_sw from a clock buffer, edges at 1.61 and 1.62 us). That copy is not
committed. The deck holds the times as a table with one column for each corner,
so the table must be read again whenever the gate driver changes. The corner is
found from vdd and, because ss_hot and ss_cold (and ff_hot and ff_cold) share a
supply, from the temperature in the control section. A run at another supply
takes the timing of the nearest of 3.0, 3.3 and 3.6 V. At tt the times are:

| clk_sw edge | Upper open | Lower open | Scr on | Scr off | Lower close | Upper close |
| --- | --- | --- | --- | --- | --- | --- |
| falling | 0.62 | 1.36 | 1.96 | 2.28 | 3.06 | 3.45 |
| rising | 0.77 | 1.52 | 2.12 | 2.46 | 3.24 | 3.57 |

Times are in ns after the clk_sw edge, for the pa and pb inputs. The na and nb
inputs follow their partners by 50 to 160 ps. The table was read on 2026-12-23,
after the upper feedback stages of the gate driver were skewed
(doc/design-notes/noc_gen.md), with the nesting deck started from the unpowered
circuit.

The switch gates then keep the nesting of the whole circuit. The comparison below
was made with the previous table, whose times differ from the present ones by at
most 0.16 ns, and has not been repeated. It compares
the core bench with the nesting deck's circuit, with the same measures at the
gates (margins as in the nesting rows, deadtimes and the Scr window on the
falling edge, all in ns).

| Corner | Open, bench | Open, driver | Close, bench | Close, driver | Scr guard, bench | Scr guard, driver | Upper deadtime, bench | driver | Lower deadtime, bench | driver | Scr window, bench | driver |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.73 | 0.71 | 0.27 | 0.26 | 0.50 | 0.51 | 2.74 | 2.76 | 1.64 | 1.66 | 0.35 | 0.34 |
| ss_hot | 1.08 | 1.04 | 0.35 | 0.36 | 0.77 | 0.72 | 3.93 | 3.93 | 2.38 | 2.36 | 0.51 | 0.51 |
| ss_cold | 1.09 | 1.12 | 0.07 | 0.12 | 0.76 | 0.79 | 4.01 | 4.02 | 2.55 | 2.56 | 0.53 | 0.50 |
| ff_hot | 0.53 | 0.51 | 0.31 | 0.33 | 0.37 | 0.39 | 2.14 | 2.15 | 1.24 | 1.25 | 0.29 | 0.27 |
| ff_cold | 0.47 | 0.48 | 0.28 | 0.29 | 0.35 | 0.36 | 1.97 | 1.98 | 1.15 | 1.17 | 0.24 | 0.23 |

## vd

A source at vin/2 behind a resistor stands in for the keeper, and the keeper's
series MIM pair (two cap_mim_m3_1 arrays of 28 units of 29.8 um square, vin to vd
and vd to ground) is placed as in the keeper. The resistor is the mean of the
keeper's settled vd steps for 100 uA sunk and sourced in keeper_vdstep at the same
corner. The core's own net current into vd then moves vd about as far as the
keeper would let it move.

| Corner | Step for 100 uA sunk (mV) | Step for 100 uA sourced (mV) | Resistor (ohm) |
| --- | --- | --- | --- |
| tt | 41.3 | 60.7 | 510 |
| ss_hot | 55.9 | 83.6 | 700 |
| ss_cold | 52.7 | 80.4 | 665 |
| ff_hot | 34.2 | 47.6 | 410 |
| ff_cold | 31.0 | 43.4 | 370 |

## Load and run

vin (through 0.5 ohm) and the vd source ramp from 0 V in 200 ns with the inputs
already switching, from the unpowered state (`uic`). The load is 2 nF and a
resistor of (vdd/2 - 0.12 V)/4 mA. It draws 4.10 mA at ss_hot, where vout is
lowest, and the deck quits with status 1 if the load current is below 4 mA.

vout is within 0.3 mV of its final value at 0.4 us (tt and ff_cold), so the run
keeps the points from 0.4 us on and measures over the 20 periods from 0.5 to
0.9 us. The step cap is 1 ns. A 200 ps cap moved the efficiency by 0.02 points at
tt, and a window from 1.6 to 2.0 us gave the same figures.

Only the settled points are kept because the core alone has no floor on vout. It
lags the fast ramp, which put 2.79 V across S1 at tt when the ramp was kept. The
whole circuit ramps in reset on the keeper's floor, and its own decks judge that.

## Figures

| Figure | Meaning |
| --- | --- |
| efficiency_pct | 100 Pout / (Pin + Pvd), Pin at the vin node, Pvd signed |
| ratio | mean vout over mean vin |
| vout_v | mean vout |
| ripple_mv | peak-to-peak vout |
| iout_ma | mean load current |
| pvd_mw | mean power delivered by the vd source, positive into the core |
| vd_error_mv | mean vd less mean vin/2 |
| stress_v | largest voltage across two terminals of any kit device from 0.4 us on (tools/stress.tcl) |

## Results on the schematic

Runs of `signoff sim CONFIG core --corner CORNER --samples 0` on 2026-12-22 with a
configuration of kind analog that includes the locked core limits and lists
lifcap_core with no layout and a schematic made of the leaf netlists and
spice/lifcap_core.spice. The wall time is that of the whole command, with two
runs at once on the shared machine.

| Corner | efficiency_pct | ratio | vout_v | ripple_mv | iout_ma | pvd_mw | vd_error_mv | stress_v | Wall time (s) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 77.12 | 0.4813 | 1.588 | 10.0 | 4.15 | 0.128 | -38.8 | 1.758 | 7.3 |
| ss_hot | 76.66 | 0.4716 | 1.414 | 11.6 | 4.10 | 0.098 | -45.0 | 1.632 | 7.1 |
| ss_cold | 76.64 | 0.4718 | 1.415 | 12.3 | 4.10 | 0.092 | -40.3 | 1.653 | 7.4 |
| ff_hot | 76.40 | 0.4855 | 1.747 | 9.3 | 4.16 | 0.164 | -36.7 | 1.907 | 7.0 |
| ff_cold | 76.84 | 0.4864 | 1.751 | 10.1 | 4.17 | 0.161 | -32.5 | 1.908 | 7.2 |

The core draws 62 to 91 uA net from vd, which sets the vd error through the
resistor. The largest device voltage is across S2 of SC2 (top plate to vout) at
the fast corners, and on a gate of the upper domain at tt and the slow corners.
`signoff run` on the same configuration notes the two MIM arrays as kit devices
in no layout, because they belong to the bench.
