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
  |            |  clk_sw, recycle  +---------+  +--------------+     +--------------+
  |            |------------------>| replica |->| noc_gen (lo) |---->| taper_buffer |--> S3,S4 of SC1,SC2, Scr
  |            |  pre_en, run,     +---------+  +--------------+     +--------------+
  |            |  clk_sw ------>+----------+
  |            |                |  keeper  |--> vd (series MIM pair), floor on vout
  |            |--> pgood       +----------+
  +------------+
```

The lower domain takes its clock through a replica of the level shifter, so both
domains see the same shifter delay and the deadtimes nest by counts of one delay
stage.

## Results

Worst figure of each row over its corners, from the whole sign-off run of commit
715d43b (`.ci/run` on a clean clone with an empty HOME, 23 Dec 2026). In that run
signoff/lifcap_core.toml ended SIGNOFF PASS and signoff/lifcap.toml ended SIGNOFF
OPEN, every failure being a row or part of signoff/pending.
Every whole-circuit deck simulates the drawn core from its extraction and the
other cells from their schematics (xschem, and the kit's extracted layouts of the
sequencer's standard cells). Corners: tt (3.3 V, 27 C), ss_hot and ss_cold (3.0
V, 85 C and 0 C), ff_hot and ff_cold (3.6 V, 85 C and 0 C); the ramp, clockstop and
pdsettle_stress rows run at 3.6 V.

| Row | Limit | Figure (corner) | Bench | Status |
| --- | --- | --- | --- | --- |
| Vout/Vin at 4 mA | at least 0.44 | 0.474 (ss_hot) | load | met |
| Efficiency at 4 mA | at least 65 % | 70.1 % (ff_hot) | load | met |
| Output ripple at 4 mA | at most 30 mV | 13.0 mV (ss_hot) | load | met |
| Efficiency at 4 mA, 8 mismatch samples | at least 65 % | 72.2 % (tt) | load | met |
| Device stress, ramp to 3.6 V, wake-up and run | at most 1.95 V | 2.27 V (ss_hot) | ramp | unmet |
| Device stress, 8 mismatch samples | at most 1.95 V | 2.28 V (tt) | ramp | unmet |
| Wake-up, en to settled within 3 % | at most 5 us | 0.672 us (ss_cold) | wakeup | met |
| Vout/Vin after the sequenced start | at least 0.44 | 0.474 (ss_hot) | wakeup | met |
| Vout after the sequenced start | 1.55 to 1.65 V | 1.594 V (tt) | wakeup | met |
| Power-down input current, load disconnected (2 nF alone on vout), 5.9 to 7.4 us after reset | at most 20 uA | 8.0 uA (ff_hot) | powerdown | met |
| No-load input power, 50 MHz | at most 3.5 mW | 2.31 mW (tt) | noload | met |
| Efficiency at 4 mA, typical (stretch) | at least 75 % | 72.5 % (tt) | load | missed |
| Efficiency gain from Scr at 1 mA (stretch) | at least 2 points | 4.1 points (tt) | recycle | met |
| Outputs unknown after reset, RTL and gate level | 0 | 0 | sequencer | met |
| Flow violations (routing, DRC, antenna, slew, capacitance) | 0 | 0 | flow | met |
| Worst setup or hold slack, ss_100C_1v40, 5 % derate | at least 0 ns | 1.185 ns | flow | met |
| Worst setup or hold slack, ff_n40C_1v95, 5 % derate | at least 0 ns | 0.262 ns | flow | met |
| Core efficiency, extracted core alone | at least 65 % | 76.80 % (ff_hot) | core | met |
| Device stress at the corner's own supply (own row) | at most 1.95 V | 2.73 V (ff_hot) | load | unmet |
| Device stress, clock held 1 us, en glitch, rst_n in a high half (own row) | at most 1.95 V | 2.73 V (ff_hot) | clockstop | unmet |
| Device stress, long reset at rest, 0.3 uA leak, 3.6 V (own row) | at most 1.95 V | 2.03 V (ss_cold) | pdsettle | unmet |
| The same at the corner's own supply (own row) | at most 1.95 V | 1.947 V (ff_cold) | pdsettle | met |
| Upper switches open before lower (own row) | at least 0.3 ns | 0.52 ns (ff_cold) | nesting | met |
| Lower switches closed before upper (own row) | at least 0.3 ns | -0.05 ns (ss_cold) | nesting | unmet |
| Lower switches closed before upper, first margin (own row) | at least 0.1 ns | -0.05 ns (ss_cold) | nesting | unmet |
| Scr inside the lower deadtime (own row) | at least 0.3 ns | 0.33 ns (ff_cold) | nesting | met |
| Upper deadtime, S1 open to S2 on and back, vd at vin/2 and 20 mV either side (own row) | above 0 ns | 1.91 ns (ff_cold) | deadtime | met |
| The same, 16 mismatch samples, ss_cold, vd at vin/2 + 20 mV (own row) | above 0 ns | 4.36 ns | deadtime | met |
| Power-down current, clk stopped 100 ns after en falls, load removed 1 us after en (own row) | at most 20 uA | 7.1 uA (ff_hot) | pdstop | met |

The load may be connected to vout from the rising edge of en. After en falls it
must be disconnected within the keeper's window, which ends when the keeper's
timer weakens the output floor, 3.97 us after en at the shortest (ff_cold in the
keeper_clock block bench, doc/design-notes/keeper.md). From then on at most
0.3 uA may flow out of vout. A load left on vout in power-down fails the
power-down row, because the weak floor cannot hold vout and the second stage
then feeds the load from vin through its S1 and S2.

The model and its rows, the sequencer's bench around the model and the
datasheet are not built yet.

Every stress row but one is unmet. In most runs the worst device is a floating
stack node inside a sequencer standard cell, which gate edges couple past a rail
while vd is near 1.8 V (doc/design-notes/sequencer.md). At ss_cold in the load
deck it is S1 during wake-up (2.09 V), and in pdsettle at ss_cold the stack node
of the upper non-overlap generator's input NAND (2.03 V). The same node read
1.96 V in the load deck at ss_hot, which is numerical: with the step cap halved
and reltol 1e-4 that run gives 1.89 V. The lower switches close 0.05 ns after the upper
ones at ss_cold in the nesting deck. With the previous gate driver the schematic
core gave 0.07 ns before them and the drawn core 0.15 ns after them, so the drawn
core costs about 0.2 ns; its cause in the extraction is not found yet
(doc/design-notes/noc_gen.md). Every such row stands in
signoff/pending with its figure and reason.

The upper non-overlap generator's feedback passes eight skewed stages, so it
settles at least 0.97 ns before the clock edge that needs it at ss_cold with vd
20 mV above vin/2, the worst case of the deadtime deck, and no switch conducts
a runt (doc/design-notes/noc_gen.md).

## Layout

![Core layout](doc/lifcap_core_layout.png)

The power-stage core is drawn (doc/design-notes/layout.md): the two stages'
400 cap_mim_m3_1 units interleaved in pairs of rows inside a ring of 84 dummies,
stage a's switches and final buffers on the left, stage b's mirrored on the
right, the recycling switch under the array and the four supply rails in met5
below it. It covers 763.6 x 751 um (573,460 um2). signoff/lifcap_core.toml checks
it alone: zero DRC errors in KLayout's deck and Magic's full rules, LVS matched
against the schematic, and the core bench on the extraction. Every whole-circuit
deck simulates the same extraction. The plot is from the GDS of commit 32b55ff,
made by `make layout-png`. The extracted core bench figures below are from the
sign-off run of commit 715d43b, and the schematic ones from runs of 2026-12-22
with the core bench's previous input times (doc/design-notes/core_bench.md).

| Core bench, 4 mA at 50 MHz | tt | ss_hot | ss_cold | ff_hot | ff_cold |
| --- | --- | --- | --- | --- | --- |
| Efficiency, extracted (limit 65 %) | 77.61 % | 77.31 % | 77.24 % | 76.80 % | 77.22 % |
| Efficiency, schematic with wire-load estimates | 77.12 % | 76.66 % | 76.64 % | 76.40 % | 76.84 % |

Each bottom plate carries 2.36 pF (bot1) and 2.49 pF (bot2) to the substrate, 0.9
and 1.0 % of its 253 pF flying capacitor.

## Use

Two commands do all the set-up on a fresh machine. The first builds everything
from source (xschem netlists, the synthesised sequencer and its transistor
netlist) and runs the main job, the typical-corner wake-up and load benches on
the schematic, printing their figures:

    make main

The second runs the tests as CI does: the build, the unit tests of the stress
measurement, the pending list and the whole sign-off:

    make check

`.ci/run` installs the Debian packages it needs and then runs `make check`. The
project needs `signoff`, the project's sign-off command, with ngspice 45, xschem,
Yosys (with read_slang), Magic, Netgen, KLayout and tclsh 8.6 on the PATH and the
sky130A kit under `$PDK_ROOT`. `make check` runs `signoff run` on both
configurations: signoff/lifcap_core.toml (the drawn core alone: DRC, LVS, its
extraction and the core bench) and signoff/lifcap.toml (the whole circuit). The last line of `signoff run` is its verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failure is on the pending list,
`signoff/pending`, each with its reason.

`make layout` draws the core (layout/lifcap_core.tcl in Magic) into
build/layout/lifcap_core.gds with the extracted netlist that the decks simulate,
`make flow` runs the sequencer through OpenROAD (doc/design-notes/flow.md),
and `make layout-png` plots it to doc/lifcap_core_layout.png with KLayout (set
`PYTHON_EXE` to a Python with the klayout module). Outside CI, `make crossings` runs each block's shortest bench at the crossings of
the specification's ranges (doc/design-notes/crossings.md), and
`signoff sim tb/blocks/blocks.toml BENCH --corner CORNER` runs one block bench.

## Run time

Times are the wall time of each run in the sign-off run of commit 715d43b
(run.sp written to run.log written), with eight runs sharing the 8-core machine
of this revision (AMD EPYC, 8 cores, no hyperthreads), which is close to each
run's CPU time. Every whole-circuit deck starts from the unpowered circuit and
simulates the extracted core. One load run at tt took 12.2 minutes there.

| Bench | Runs | Mean run | Longest run | CPU-minutes | Plan's budget a run |
| --- | --- | --- | --- | --- | --- |
| ramp | 13 | 18.4 min | 20.0 min | 239.2 | 8 min |
| load | 13 | 12.2 min | 13.9 min | 158.1 | 2 min |
| clockstop | 5 | 15.3 min | 16.8 min | 76.3 | 3 min |
| wakeup | 5 | 11.2 min | 13.1 min | 55.9 | 4 min |
| deadtime | 31 | 1.5 min | 2.0 min | 46.6 | |
| pdsettle | 10 | 2.0 min | 2.4 min | 19.8 | 3 min |
| pdstop | 1 | 15.2 min | 15.2 min | 15.2 | 3 min |
| recycle | 1 | 15.2 min | 15.2 min | 15.2 | 3 min |
| powerdown | 1 | 14.4 min | 14.4 min | 14.4 | 3 min |
| noload | 1 | 11.2 min | 11.2 min | 11.2 | 3 min |
| nesting | 5 | 2.4 min | 2.6 min | 11.8 | 3 min |
| planted deadtime slip (nesting) | 5 | about 2 min | | about 10 | |
| flow (OpenROAD, one thread) | 1 | 2.9 min | | 2.9 | |
| sequencer reset test (Icarus) | 1 | under 0.1 min | | 0.1 | |
| lifcap_core: DRC 194 s, LVS 32 s, extraction 29 s, core bench 5 runs, planted layout slip 31 s | | | | about 6 | |
| Whole of CI | | | | about 680 (56 load runs at tt) | 240 |

All of `.ci/run` took 100 minutes (6021 s), against 88 minutes for commit 4e980bf
on a machine of the same kind; the deadtime bench and the tighter tolerances of
pdsettle add about 50 CPU-minutes. On 2 cores it would take about 340 minutes,
past CI's 120 minutes. The run time stays in signoff/pending (ci_time).

Levers tried so far (doc/design-notes/benches.md): the ramp deck lost its 1 ns
step cap where nothing switches (13 % less, same figures, taken); the sequencer
went from 723 to 588 transistors (about a quarter less time a run, taken); device
bypass (`bypass=1`) was 30 % faster but gave 113 % efficiency, and a 1 ns cap with
trtol=1 on the load deck was 60 % slower, so neither is used. The drawn core is
simulated with its parallel fingers merged: extracted finger by finger, the core
bench took 167 s against 27 s merged, with the same efficiency
(doc/design-notes/layout.md).

## Files

| Folder | Holds |
| --- | --- |
| xschem/ | leaf cells: sc_stage, recycle_switch, taper_buffer, noc_gen, level_shifter, keeper |
| spice/ | lifcap_core, gate_driver and the lifcap top level |
| layout/ | the Magic script that draws the core |
| flow/ | the sequencer's OpenROAD configuration, constraints and script |
| rtl/, synth/ | the sequencer in SystemVerilog, its Yosys script and the netlist writers |
| tb/ | the whole-circuit benches (plain ngspice decks); tb/blocks holds the block benches and their configuration, tb/sequencer the sequencer's Icarus bench |
| tools/ | the device-stress measurement, the reset test's counter and the layout plot |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | the stress measurement's tests and cases, and the planted faults |
| doc/ | the design review and the design notes |
