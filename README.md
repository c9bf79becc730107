# lifcap

lifcap is a 2:1 switched-capacitor step-down hard macro for the SKY130 process
(sky130A). It turns the 3.3 V pad rail (3.0 to 3.6 V) into a core rail near 1.6 V
at 4 mA, so that a processor can gate and restore its low-power cluster without a
second supply pin. Two interleaved stages switch at 50 MHz, a charge-recycling
switch (Scr) shares bottom-plate charge between them in every deadtime, and a
stacked-domain gate driver drives the upper switches between vd (near vin/2) and
vin, so every transistor is a 1.8 V device (nfet_01v8 or pfet_01v8; the
sequencer's standard cells also use the kit's pfet_01v8_hvt).

```
 clk,en,rst_n,recycle
        |
  +-----v------+  clk_sw  +---------------+     +--------------+     +--------------+
  | sequencer  |--------->| level_shifter |---->| noc_gen (hi) |---->| taper_buffer |--> S1,S2 of SC1,SC2
  | (vd..gnd)  |          +---------------+     +--------------+     +--------------+
  |            |  clk_sw, recycle               +--------------+     +--------------+
  |            |------------------------------->| noc_gen (lo) |---->| taper_buffer |--> S3,S4 of SC1,SC2, Scr
  |            |  pre_en, run,  +----------+    +--------------+     +--------------+
  |            |  clk_sw ------>|  keeper  |--> vd (series MIM pair), floor on vout
  |            |--> pgood       +----------+
  +------------+
```

## Results

Worst figure of each row over its corners, from the whole sign-off run
(`signoff run signoff/lifcap.toml` through `.ci/run` on a clean clone of commit
f97dae5, whose circuit and benches this revision keeps unchanged), on the
schematic: own leaf cells from xschem, the sequencer's standard cells from the
kit's extracted layouts. Corners: tt (3.3 V, 27 C), ss_hot and ss_cold (3.0 V, 85 C
and 0 C), ff_hot and ff_cold (3.6 V, 85 C and 0 C); stress rows at 3.6 V.

| Row | Limit | Figure (corner) | Bench | Status |
| --- | --- | --- | --- | --- |
| Vout/Vin at 4 mA | at least 0.44 | 0.465 (ss_hot) | load | met at four corners, not measured at ff_hot |
| Efficiency at 4 mA | at least 65 % | 75.2 % (ff_cold) | load | met at four corners, not measured at ff_hot |
| Output ripple at 4 mA | at most 30 mV | 11.9 mV (ss_cold) | load | met at four corners, not measured at ff_hot |
| Efficiency at 4 mA, 8 mismatch samples | at least 65 % | 75.7 % (tt) | load | met |
| Device stress, ramp to 3.6 V and run | at most 1.95 V | 2.53 V (ss_cold) | ramp | unmet |
| Device stress, 8 mismatch samples | at most 1.95 V | 2.52 V (tt) | ramp | unmet |
| Wake-up, en to settled within 3 % | at most 5 us | 0.66 us (ss_cold) | wakeup | met |
| Vout/Vin after the sequenced start | at least 0.44 | 0.465 (ss_hot) | wakeup | met |
| Vout after the sequenced start | 1.55 to 1.65 V | 1.571 V (tt) | wakeup | met |
| Power-down input current | at most 20 uA | 9.6 uA (ff_hot) | powerdown | met |
| No-load input power, 50 MHz | at most 3.5 mW | 1.76 mW (tt) | noload | met |
| Efficiency at 4 mA, typical (stretch) | at least 75 % | 75.8 % (tt) | load | met |
| Efficiency gain from Scr at 1 mA (stretch) | at least 2 points | 7.6 points (tt) | recycle | met |
| Device stress, clock held 1 us (own row) | at most 1.95 V | 3.60 V (ss_cold) | clockstop | unmet |
| Upper switches open before lower (own row) | at least 0.1 ns | 0.144 ns (ff_cold) | nesting | met |
| Lower switches closed before upper (own row) | at least 0.1 ns | 0.133 ns (ss_cold) | nesting | met |
| Scr inside the lower deadtime (own row) | at least 0.1 ns | 0.22 ns (ff_cold) | nesting | met |
| Power-down current, clk stopped after en (own row) | at most 20 uA | 6.0 uA (ff_hot) | pdstop | met |

Other figures of the same run: vd - vin/2 at 4 mA is -1.7 to -15.8 mV, the bottom
plates stay between -0.073 V and vout + 0.09 V (ss_cold), and Scr never overlaps a switch
(load). The model, the sequencer's own bench and flow, and the drawn core are not
built yet.

The device-stress rows are unmet. In the ramp the worst device is the cascode of
the keeper's run-bias level shifter (2.40 V at ff_hot, 2.53 V at ss_cold), and vd
leaves vin/2 by up to 0.30 V as the run bias turns on; in clockstop it is a pfet of
a sequencer standard cell, whose internal stack node is driven past the rails by gate
coupling in the simulation. At ff_hot the load deck's operating point converged to a
false solution in the keeper, so the load rows were not measured there. Every
such row stands in signoff/pending with its reason.

## Use

Two commands do all the set-up on a fresh machine. The first builds everything
from source (xschem netlists, the synthesised sequencer and its transistor
netlist) and runs the main job, the typical-corner wake-up and load benches on
the schematic, printing their figures:

    make main

The second runs the tests as CI does: the build, the unit tests of the stress
measurement, the pending list and the whole sign-off:

    make check

The project needs `signoff`, the project's sign-off command, with ngspice 45,
xschem, Yosys (with read_slang) and tclsh 8.6 on the PATH and the sky130A kit
under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
pending list, `signoff/pending`, each with its reason.

## Run times

Wall time of each run in the whole sign-off run above, one thread a run, eight runs
sharing the machine. The plan's budgets were set before any circuit existed; the
sequencer's 700 transistors dominate every whole-circuit deck.

| Bench | Simulated | Runs | Mean run time | Longest | Plan's budget |
| --- | --- | --- | --- | --- | --- |
| load | 1.3 us | 13 | 4.9 min | 6.0 min | 2 min |
| ramp | 12.3 us | 13 | 10.8 min | 12.1 min | 8 min |
| wakeup | 1.25 us | 5 | 3.6 min | 4.6 min | 4 min |
| clockstop | 2.2 us | 5 | 5.3 min | 5.5 min | 3 min |
| powerdown | 4.5 us | 1 | 6.4 min | 6.4 min | 3 min |
| noload | 1.3 us | 1 | 4.1 min | 4.1 min | 3 min |
| recycle | 1.9 us | 1 | 6.3 min | 6.3 min | 3 min |
| nesting | 0.5 us | 5 | 0.5 min | 0.5 min | 3 min |
| pdstop | 10 us | 1 | 8.9 min | 8.9 min | 3 min |

The whole sign-off run took 43 minutes on 8 cores, against the aim of 30 minutes.

## Files

| Folder | Holds |
| --- | --- |
| xschem/ | leaf cells: sc_stage, recycle_switch, taper_buffer, noc_gen, level_shifter, keeper |
| spice/ | lifcap_core, gate_driver and the lifcap top level |
| rtl/, synth/ | the sequencer in SystemVerilog, its Yosys script and the netlist writers |
| tb/ | the benches (plain ngspice decks); tb/blocks holds the keeper's block decks |
| tools/ | the device-stress measurement |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | the stress measurement's tests and cases, and the planted fault |
| doc/ | the design review table and the design notes |
