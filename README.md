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

Figures of the schematic (own leaf cells from xschem, the sequencer's standard cells
from the kit's extracted layouts), each from one `signoff sim` run of the named deck
at the named corner on the final netlists of this revision. The whole sign-off,
`signoff run signoff/lifcap.toml`, runs every row at every corner it names and
prints the full table in build/signoff/lifcap/spec/table.md.

| Row | Limit | Figure | Corner | Run |
| --- | --- | --- | --- | --- |
| Vout/Vin at 4 mA | at least 0.44 | 0.476 | tt | load, schematic |
| Vout/Vin at 4 mA | at least 0.44 | 0.483 | ff_cold | load, schematic |
| Efficiency at 4 mA | at least 65 % | 75.8 % | tt | load, schematic |
| Efficiency at 4 mA | at least 65 % | 75.2 % | ff_cold | load, schematic |
| Output ripple at 4 mA | at most 30 mV | 8.0 mV | tt | load, schematic |
| Output ripple at 4 mA | at most 30 mV | 8.0 mV | ff_cold | load, schematic |
| Vout after the sequenced start, 4 mA | 1.55 to 1.65 V | 1.571 V | tt | wakeup, schematic |
| Wake-up, en to settled within 3 % | at most 5 us | 0.66 us | tt | wakeup, schematic |
| Vout/Vin after the sequenced start | at least 0.44 | 0.476 | tt | wakeup, schematic |
| Power-down input current | at most 20 uA | 9.6 uA | ff_hot | powerdown, schematic |
| No-load input power, 50 MHz | at most 3.5 mW | 1.76 mW | tt | noload, schematic |
| Device stress, input ramp to 3.6 V | at most 1.95 V | RAMP_FF | ff_hot | ramp, schematic; unmet, pending |
| Device stress, clock held 1 us (own row) | at most 1.95 V | 3.38 V | ff_hot | clockstop, schematic; unmet, pending |
| Deadtime nesting, open and close (own rows) | at least 0.1 ns | 0.23, 0.19 ns | tt | nesting, schematic |
| Scr guard inside the lower deadtime (own row) | at least 0.1 ns | 0.33 ns | tt | nesting, schematic |
| vd - vin/2 at 4 mA | | -7.3 mV | tt | load, schematic |

Stretch rows: efficiency at 4 mA, typical, 75.8 % against 75 % (load, tt, schematic);
efficiency gain from Scr at 1 mA, 4.4 points against 2 (recycle, tt, schematic, on an
earlier keeper whose run bias drew 0.4 mA; not rerun since).

The device-stress rows are unmet. The worst devices are not in the converter's own
blocks but pfets of the sequencer's standard cells (nor2_1, o32ai_1), where an internal
pfet-stack node is driven past the rails by gate coupling in the simulation. They stand
in signoff/pending with the other parts that are not built yet: the real-number model,
the sequencer's own bench and flow, and the drawn core.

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

One thread a run, eight runs sharing the machine, this revision's netlists
(wall time of each `signoff sim` run). The plan's budgets were set before any
circuit existed; the sequencer's 700 transistors dominate every whole-circuit deck.

| Bench | Simulated | Run time | Plan's budget |
| --- | --- | --- | --- |
| load | 1.3 us | 6 min | 2 min |
| wakeup | 1.25 us | 5.5 min | 4 min |
| ramp | 12.3 us | RAMP_T | 8 min |
| clockstop | 2.2 us | 7 min | 3 min |
| nesting | 0.5 us | 0.7 min | 3 min |

A whole sign-off run takes about an hour on 8 cores, against the aim of 30 minutes.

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
