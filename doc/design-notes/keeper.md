# Keeper

The keeper holds the midpoint vd and puts a floor under vout. A series pair of
cap_mim_m3_1 arrays (28 units of 29.8 um square, 50.2 pF each in ngspice) divides
vin. A res_xhigh_po string biases two class-AB follower pairs open-loop. The
string runs from vin through the upper half (over an n-well tied to vin), a wide
nfet diode, the nfet reference diode, the midpoint nm, the pfet reference diode
and the lower half to ground. The wide diode's drop equals the difference
between the pfet and nfet reference drops, and it has the same temperature
coefficient, so nm sits at vin/2. The followers on vd idle near 0.75 uA. In run
mode a second pair of 40 reference units each is switched in, which carries
about 60 uA at tt. The floor on vout is a weak pair of the same ratio as the
idle vd pair and a strong pair (a 400 um nfet and a 50 um pfet, L = 0.15).

The switches on the vin side are pfets driven from the upper domain. Each of the
two level shifters is a current chain from a pfet diode at vin through an nfet
cascode (gate at vd, source held at vd when off) to a long nfet. A 4:1 mirror
pulls a node up against 1 Mohm to vd, and a matched 1 Mohm from vd to ground is
switched with it, so the shifter adds no net current to vd. The lower-side
switches turn off about 40 ns late, because the upper switches need that long.

The clock-activity detector has one RC ramp (320 kohm, 100 fF) for each level of
clk_sw. Each ramp is reset while clk_sw is at the other level. The timer is a
3.2 Mohm and 2.6 pF RC charged from the inverse of en and cleared by en. Both
delays follow RC and not a current reference, so they depend only on the
resistor and capacitor corners. The control logic is

    strong  = (pre_en or (run and stopped)) and not (expired and rst_n)
    runbias = run and not expired

and runbias also enables the detector.

## Results

Block decks in tb/blocks. The ramp decks run at 3.6 V at both corners. Logic
inputs are driven through 1 kohm from vin/2 levels.

| Figure | Corner | Result | Budget |
| --- | --- | --- | --- |
| Power-down input current, total | ff_hot | 4.22 uA | |
| Divider | ff_hot | 1.90 uA | 2 uA |
| Weak floor and vd followers | ff_hot | 1.70 uA | 2 uA |
| Detector, timer and logic (drawn from vd) | ff_hot | 0.73 uA | 1 uA |
| Run-mode input current, keeper alone, vout held at 1.576 V | tt | 63 uA | |
| Strong floor at vout = vin - 1.95 V | ss_hot (1.05 V) | 12.3 mA | 6 mA |
| Strong floor at vout = vin - 1.95 V | ff_hot (1.65 V) | 6.9 mA | 6 mA |
| Strong floor, vout with no load | ff_hot | 1.77 V | 1.95 V |
| Weak floor nfet current at vout = vd | tt, ss_hot, ff_hot | 0.60, 0.44, 1.20 uA | about 1 uA |
| Ramp, largest vd - vin/2 | tt, ff_hot | 22.5 mV, 14.3 mV | |
| Ramp, largest vin - vout | tt, ff_hot | 1.817 V, 1.802 V | 1.95 V |
| Ramp, largest vout | tt, ff_hot | 1.816 V, 1.830 V | 1.95 V |
| Detector, flag after the last edge (low, high) | tt | 23.6, 23.5 ns | 40 ns |
| Detector, flag after the last edge (low, high) | ss_cold | 26.1, 26.0 ns | 40 ns |
| Detector, flag after the last edge (low, high) | ff_hot | 22.5, 22.4 ns | 40 ns |
| Detector, largest stopped with clk_sw at 50 MHz | all three | 0.4 mV | no flag |
| Timer T | tt, ss_cold, ff_hot | 4.27, 4.36, 4.20 us | 2.5 to 8 us |
| Timer clear after en rises | tt, ss_cold, ff_hot | 6.8, 9.7, 5.4 ns | 100 ns |

The 100 uA step decks (keeper_vdstep_*) gave 11.0 mV at tt and 14.8 mV at
ss_hot with the earlier 320 and 300 reference run pair; they have not been run
with the 40-unit pair.

The power-down current is averaged over 11 to 13 us of a transient, after en
has been low for longer than T. The split counts the through current of the vd
pair and both floor pairs as follower current, and the net current that vd
supplies to the keeper's own logic as detector, timer and logic.

## Midpoint of the divider off by 0.1 V

With only the two reference diodes in the string, nm sat 90 mV (ss_hot) to
160 mV (ff_cold) above vin/2. The pfet_01v8 reference drops 0.8 to 1.1 V against
0.5 to 0.7 V for the nfet, and the difference moves with temperature. An extra
nfet diode, 200/0.5 and in a deep n-well, was added in the upper half. In the
divider alone nm is then within -7 mV (ss_cold) and +8 mV (ff_hot) of vin/2.

## Level shifter dead below 2.7 V of vin

The first level shifter had a pfet cascode with its gate at vd above the nfet
cascode. With the pfet threshold near 1 V, the chain conducted only once vin
passed about 2.7 V. The strong floor stayed off through most of the ramp, and
vin - vout reached 2.34 V at tt. The pfet cascode was removed. The pfet diode
at vin keeps the chain's upper node within 1.8 V of the nfet cascode's source,
and the floor is now strong from about 1.5 V of vin.

## vd pulled along by the run follower gates

Without capacitance on na and nb, the gate capacitance of the run followers
carried a vd step into the bias string. A 100 uA step moved vd by 56 to 60 mV
at ss_hot for a few hundred nanoseconds, although the settled error was 9 to
13 mV. Capacitors of 10 pF from na to vin and from nb to ground hold the string,
and bring the peak down to the settled value.

## Ramp error from the string capacitors

Before the string conducts in the ramp, na follows vin through its capacitor and
nb stays at ground. nm then started 0.1 V above vin/2 and settled with a time
constant near 6 us. A 10 pF pair from nm to vin and to ground sets nm to vin/2
before the string conducts.

## A second operating point with vd at 2.2 V

The shifter's output node was first pulled to vd by an nfet biased from na. In
the power-down deck at ff_hot the operating point settled with vd at 2.22 V.
With vd that high the nfet was off, the output node sat between the rails, and
the upper inverter passed current from vin into vd, which held vd high. The
pull-down is now a resistor, which holds the node at vd whatever vd is.

## vd bump when the run bias turns off

With a 7 Mohm pull-down the upper run switch took several hundred nanoseconds
to open after the lower one had opened. The run nfet follower sourced about
0.14 mA with nothing opposing it, and vd rose to 1.99 V at ff_hot when the timer
expired. The pull-down is now 1 Mohm, balanced by a switched 1 Mohm from vd to
ground. The lower switches open about 40 ns late. The delay capacitor goes to vd,
so the late signal starts low at power-up. With the capacitor to ground, the
run sink was on through the ramp and pulled vd 0.18 V below vin/2. In the clock
deck at ff_hot vd now stays between 1.74 and 1.84 V.

## Run-mode bias cost 1.3 mW

The run followers were sized for the plan's 100 uA step within 20 mV: 320 and 300
reference widths, 0.40 mA from vin in run mode. In the first whole-circuit load run
at tt this took efficiency to 67 %, against a budget that left no room for it. With
the dummy load in the gate driver the lower and upper domains already agree within
about 1 uA, so the followers only carry that imbalance and the sequencer's divider.
They now use 40 reference widths each, 63 uA from vin at tt (keeper alone, run
high, floor weak). A 100 uA step now moves vd by more than 20 mV; the whole-circuit
benches print vd_error_mv, which is the figure that matters for stress.

## vd dip and cascode stress when the run bias turns on

In the whole-circuit ramp deck, vd leaves vin/2 by up to 0.30 V while the
converter runs (ff_hot and ss_cold), and the run level shifter's cascode
(MNls2run, drain to source) reaches 2.40 V at ff_hot and 2.53 V at ss_cold. A
shortened run of the same sequence at ff_hot (no input ramp) puts both at the
moment run rises: the cascode peaks 0.3 ns after it, and vd falls 0.34 V below
vin/2. The delay stage in front of the lower run switch (MNdrunbias 0.42/0.15,
MPdrunbias 0.42/3, 100 fF) slows only the falling edge of runbias, so the sink
side of the run pair turns on at once while the source side waits for the level
shifter, and the sink discharges the 100 pF of vd for that time. The fix to try is
a slow pull-down in that stage as well (an nfet near 0.42/8), so that both edges of
the lower switch follow the upper one, together with a limit on the cascode's first
step. Neither has been simulated yet, and the stress rows stay pending.

## Open items

- In the clock deck at ff_hot (3.6 V), a per-device check of terminal voltages
  finds edge spikes above 1.95 V, each shorter than 1 ns. The first upper
  inverter's output rises to 0.29 V above vin when the run shifter turns on
  (2.14 V to vd). An internal NAND node reaches 2.08 V and the run cascode
  2.06 V. The same check of the ff_hot ramp gives at most 1.86 V (the nm
  capacitor).
- The power-down vd sits 50 mV below nm at ff_hot, because the idle pair is
  weak against the keeper's own logic leakage (0.7 uA).
- ss_hot, ss_cold, ff_hot and ff_cold are built from the kit's ss and ff
  sections, with the parameters_res and parameters_cap files of the stated
  resistor and capacitor corner included after them.
