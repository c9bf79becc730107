# Keeper

The keeper holds the midpoint vd and puts a floor under vout. A series pair of
cap_mim_m3_1 arrays (28 units of 29.8 um square, 50.2 pF each in ngspice) divides
vin. A res_high_po string biases two class-AB follower pairs open-loop. The
string runs from vin through the upper half (over an n-well tied to vin), a wide
nfet diode, the nfet reference diode, the midpoint nm, the pfet reference diode
and the lower half to ground. The wide diode's drop equals the difference
between the pfet and nfet reference drops, and it has the same temperature
coefficient, so nm sits at vin/2. The followers on vd idle near 0.75 uA. The run
pair (40 reference units each) carries 60 to 90 uA while the run bias is on. The
floor on vout is a weak pair of the same ratio as the idle vd pair and a strong
pair (a 400 um nfet and a 50 um pfet, L = 0.15).

The run follower's drain is fed by a pfet mirror (95 times the chain diode) of a
switched current chain. The chain is a minimum nfet switch on runbias, a long nfet
with its gate at vd, an nfet cascode with its gate at vd and a pfet diode at vin.
While the chain is off the mirror passes only leakage and the run nfet has no
drain supply, so the run pair needs no level shifter. The sink side of the run
pair is switched directly by runbias through a stage that turns it off about
40 ns late, so it outlasts the mirror's turn-off.

The strong floor's upper switch is driven by a level shifter built on the same
chain. A 4:1 mirror pulls ls_u up against 1 Mohm to vd, and a matched 1 Mohm from
vd to ground is switched with it, so the shifter adds no net current to vd. Three
inverters in the upper domain follow ls_u. Both chains carry a bootstrap
capacitor from the cascode drain (ls_w) to its source (ls_y).

The clock-activity detector has one RC ramp (320 kohm, 100 fF) for each level of
clk_sw. Each ramp is reset while clk_sw is at the other level. The timer is an RC
charged from the inverse of en and cleared by en: 3.2 Mohm and 2.6 pF, with a
further 6.4 Mohm in series while rst_n is low. The delays follow RC and not a
current reference, so they depend only on the resistor and capacitor corners.
The control logic is

    strong  = (pre_en or (run and stopped)) and not expired
    runbias = (run or pre_en) and not expired

and runbias also enables the detector. pre_en is high whenever the sequencer's
clock runs outside steady state (reset, wake-up and the load window after en
falls), so the run bias carries the sequencer's current in each of those.

## Resistors

| Resistor | Value | Type | Reason |
| --- | --- | --- | --- |
| Rtop, Rbot | 553 kohm | res_high_po, 0.35 x 555 um | linear model; the divider must not find the false branch |
| Rlsstrong, Rlcstrong | 1 Mohm | res_high_po, 0.35 x 1000 um | as above |
| Rhi, Rlo | 320 kohm | res_high_po, 0.35 x 320 um | as above |
| Rtim | 3.2 Mohm | res_xhigh_po, 0.35 x 440 um | res_high_po would need 3.2 mm |
| Rtimr | 6.4 Mohm | res_xhigh_po, 0.35 x 880 um | as above |

res_high_po measures 997 ohm/um at W = 0.35 in ngspice at tt. The two timer
resistors never see more than vd, and every deck starts from a supply ramp, so
their model's false branch near 1,170 V is out of reach.

## Results

Block decks in tb/blocks, listed in tb/blocks/blocks.toml and run with
`signoff sim tb/blocks/blocks.toml BENCH --corner CORNER`. The ramp, floor and
power-down decks run at 3.6 V at every corner, the clock and step decks at the
corner's own supply. Logic inputs are driven through 1 kohm from vin/2 levels.
Every deck ramps the supply from 0 V with gmin stepping off and source stepping
for the first point.

All block figures below come from runs on 2026-12-22, made before the last change
to the run_stop NAND (its two nfet inputs swapped back), which none of these decks
re-ran. xf_hot_lowv differs from
ff_hot only in its supply, so the decks held at 3.6 V give it the same figures.

keeper_ramp: vin rises from 0 to 3.6 V in 10 us with rst_n, en and run low and
pre_en high, and rst_n stays low until 40 us. The input current is read at 38 to
40 us, once the long reset has ended on the weak floor.

| Corner | Largest vin - vout (V) | Largest vout (V) | Largest abs(vd - vin/2) (mV) | Strong floor off (us) | Input current at 40 us (uA) | Largest device voltage |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 1.863 | 1.756 | 10.9 | 18.4 | 3.38 | MPsf d-s, 1.863 V |
| ss_hot | 1.867 | 1.745 | 55.1 | 19.2 | 3.07 | MPsf d-g, 1.869 V |
| ss_cold | 1.870 | 1.744 | 17.5 | 18.8 | 2.84 | MPsf d-g, 1.875 V |
| ff_hot | 1.844 | 1.782 | 42.7 | 17.8 | 4.15 | MNfw d-s, 1.844 V |
| ff_cold | 1.838 | 1.792 | 8.3 | 17.4 | 3.52 | MNfw d-s, 1.837 V |
| xs_cold | 1.888 | 1.748 | 15.5 | 18.0 | 3.57 | MNfw d-s, 1.888 V |
| xf_hot_lowv | 1.844 | 1.782 | 42.7 | 17.8 | 4.15 | MNfw d-s, 1.844 V |
| xs_passive | 1.870 | 1.748 | 30.6 | 18.1 | 3.69 | MNfw d-s, 1.869 V |
| xf_passive | 1.844 | 1.780 | 10.2 | 18.2 | 2.95 | MPlsastrong d-g, 1.858 V |

keeper_floor: at 3.6 V a load current ramps from 0 to 25 mA with the floor strong,
and from -10 to 40 uA with it weak. The weak column at vin - 1.90 V is the largest
leak to ground on vout that the settled weak floor carries within the stress
window. The weak floor's net current at vout = vd is near zero by construction, so
its no-load vout is given as well.

| Corner | Strong at vin - 1.95 V (mA) | Strong, vout at no load (V) | Weak, vout at no load (V) | Weak at vout = vd (uA) | Weak at vin - 1.90 V (uA) |
| --- | --- | --- | --- | --- | --- |
| tt | 4.08 | 1.743 | 1.777 | -0.07 | 2.28 |
| ss_hot | 1.96 | 1.737 | 1.778 | -0.06 | 1.62 |
| ss_cold | 2.46 | 1.732 | 1.771 | 0.00 | 1.75 |
| ff_hot | 6.89 | 1.766 | 1.784 | 0.03 | 2.75 |
| ff_cold | 11.82 | 1.773 | 1.779 | -0.10 | 3.13 |
| xs_cold | 2.90 | 1.735 | 1.767 | 0.06 | 2.09 |
| xf_hot_lowv | 6.89 | 1.766 | 1.784 | 0.03 | 2.75 |
| xs_passive | 2.70 | 1.736 | 1.769 | 0.03 | 2.06 |
| xf_passive | 8.40 | 1.763 | 1.784 | -0.14 | 2.51 |

keeper_powerdown: at 3.6 V the deck ramps in reset, stays in power-down, raises
en and pre_en for 2 us (run for 1.5 us), keeps pre_en for the 2 us load window,
settles in power-down and wakes at 32 us. The input current is the average over
30 to 32 us.

| Corner | Input current (uA) | vd - vin/2 (mV) | vd - vin/2 with run bias, lowest (mV) | highest (mV) | highest in the 2 us after it (mV) | Largest device voltage |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 3.41 | -33.3 | -16.5 | 31.8 | 3.5 | MNlsastrong d-s, 1.888 V |
| ss_hot | 3.09 | -39.7 | -16.2 | 29.9 | 0.4 | MNlsastrong d-s, 1.887 V |
| ss_cold | 2.86 | -42.4 | -24.6 | 27.5 | -3.8 | MNlsastrong d-s, 1.909 V |
| ff_hot | 4.19 | -37.7 | -15.0 | 31.6 | 10.7 | MNlsastrong d-s, 1.876 V |
| ff_cold | 3.52 | -27.6 | -13.9 | 34.7 | 7.5 | MNlsastrong d-s, 1.883 V |
| xs_cold | 3.61 | -42.9 | -31.8 | 18.2 | -5.4 | MNlsastrong d-s, 1.897 V |
| xf_hot_lowv | 4.19 | -37.7 | -15.0 | 31.6 | 10.7 | MNlsastrong d-s, 1.876 V |
| xs_passive | 3.73 | -41.2 | -29.8 | 18.8 | -3.6 | MNlsastrong d-s, 1.889 V |
| xf_passive | 2.95 | -26.9 | -5.0 | 44.0 | 10.7 | MNlsastrong d-s, 1.887 V |

keeper_clock: clk_sw at 50 MHz stops low and then high, en falls, and en rises
10 us later.

| Corner | Flag after last edge, low (ns) | high (ns) | Timer (us) | Timer clear (ns) |
| --- | --- | --- | --- | --- |
| tt | 24.7 | 24.6 | 4.28 | 6.7 |
| ss_hot | 27.3 | 27.3 | 4.61 | 8.4 |
| ss_cold | 26.0 | 25.8 | 4.36 | 9.3 |
| ff_hot | 25.3 | 25.1 | 4.20 | 5.5 |
| ff_cold | 23.0 | 22.9 | 3.97 | 5.5 |
| xs_cold | 25.9 | 25.6 | 4.11 | 11.7 |
| xf_hot_lowv | 26.8 | 26.7 | 4.15 | 7.8 |
| xs_passive | 24.6 | 24.3 | 4.17 | 8.7 |
| xf_passive | 24.4 | 24.3 | 4.25 | 5.2 |

No deck flagged stopped while clk_sw ran at 50 MHz (largest stopped level 0.4 mV
or less).

keeper_vdstep: run high, clk_sw at 50 MHz, 100 uA drawn from vd and then pushed
into it. These runs were made just before the last change, which touched only the
strong shifter's upper inverters and capacitors, and that shifter is off in this
deck. xf_passive was not run.

| Corner | vd - vin/2 before the step (mV) | 100 uA sunk, settled (mV) | peak (mV) | 100 uA sourced, settled (mV) | peak (mV) |
| --- | --- | --- | --- | --- | --- |
| tt | -0.2 | -41.3 | -42.7 | 60.7 | 60.8 |
| ss_hot | -2.7 | -55.9 | -59.0 | 83.6 | 83.7 |
| ss_cold | -7.2 | -52.7 | -55.7 | 80.4 | 80.7 |
| ff_hot | 7.1 | -34.2 | -35.2 | 47.6 | 47.7 |
| ff_cold | 4.1 | -31.0 | -31.7 | 43.4 | 43.5 |
| xs_cold | -8.9 | -45.3 | -46.6 | 66.8 | 67.0 |
| xf_hot_lowv | 8.1 | -45.2 | -46.7 | 65.5 | 65.7 |
| xs_passive | -7.7 | -38.5 | -39.2 | 54.7 | 54.9 |

## Whole circuit

Runs of `signoff sim signoff/lifcap.toml BENCH --corner CORNER --samples 0` on
2026-12-22 with the whole-circuit decks that start from a supply ramp, and with the
keeper as committed here except for the run_stop NAND's input order, which was
swapped back afterwards. The ramp deck runs at 3.6 V.

| Bench | Corner | Figure | Result | Earlier keeper |
| --- | --- | --- | --- | --- |
| load | tt | vd_error_mv | -10.4 mV | +72.5 mV |
| load | tt | efficiency_pct | 75.77 % | 76.26 % |
| load | tt | ratio, ripple_mv | 0.476, 8.8 mV | |
| ramp | ff_hot, 3.6 V | largest abs(vd - vin/2), input ramp | 43.1 mV | 72.9 mV |
| ramp | ff_hot, 3.6 V | largest abs(vd - vin/2), wake-up to the end | 22.1 mV | 298 mV |
| ramp | ff_hot, 3.6 V | stress_v | 2.17 V, in the sequencer (x_48_, 11.9 us) | 2.39 V, run cascode |
| ramp | ss_cold, 3.6 V | largest abs(vd - vin/2), input ramp | 16.6 mV | |
| ramp | ss_cold, 3.6 V | largest abs(vd - vin/2), wake-up to the end | 35.7 mV | |
| ramp | ss_cold, 3.6 V | stress_v | 2.27 V, in the gate driver (xls.xc2, 10.2 us) | |
| powerdown | ff_hot | iin_ua | 7.08 uA | |

The earlier keeper's figures are the main branch's own load run at tt and a hand
run of the ramp deck at ff_hot with the same physical start and 1 ohm sensors in
each block's vd connection. The stress_v of the whole decks is set outside the
keeper: by nodes inside the sequencer's standard cells (2.17 V in the ramp at
ff_hot, 2.34 V in the load deck at tt) and by a coupling capacitor of the gate
driver's level shifter (2.27 V in the ramp at ss_cold). The keeper's own worst
device in the whole ramp deck was taken from a second run of the same deck whose
stress check saw only the keeper's devices. At ss_cold it is the weak floor nfet,
1.968 V from vin to vout at 12.1 us, the end of the 1 us in which the 4 mA load
stays on after en falls. The strong floor carries only about 2.5 mA at that
corner (see the open items), so vout sags past the stress window. At ff_hot the
same device reads 1.911 V (see the run_stop NAND below).

## Run-mode bias without the run pair

The plan keeps the run-mode bias only if vd cannot hold within 20 mV without it.
The load deck (supply ramped in 1 us, then 4 mA) was run by hand at every corner
with the gates of the run shifter, its pull-down switch and the delay stage tied
to ground, so the run pair never turned on while the detector still ran. The
keeper was the earlier one (res_xhigh_po divider, Cna on na).

| Corner | vd_error_mv | Largest vd - vin/2 in the window | Lowest vd - vin/2 during wake-up |
| --- | --- | --- | --- |
| tt | -72.1 | -108.6 mV | -148.4 mV |
| ss_hot | -81.8 | -119.6 mV | -165.0 mV |
| ss_cold | -73.8 | -111.9 mV | -150.5 mV |
| ff_hot | -57.5 | -95.9 mV | -145.5 mV |
| ff_cold | -61.1 | -95.5 mV | -137.3 mV |

vd fails the 20 mV at every corner, so the run pair stays. Current sensors of
1 ohm in series with each block's vd pin (same deck, ff_hot, run pair on) show
why. After power good the core draws 40 uA from vd and the gate driver returns
28 uA, and the sequencer draws 20 uA, so the keeper must source about 33 uA.
During wake-up the sequencer draws 66 uA. The idle pair cannot source either
within 20 mV.

## vd sag while the sequencer is clocked with the run bias off

In the whole ramp deck (ff_hot, 3.6 V, run by hand with the same sensors and a
physical start) vd fell 0.30 V below vin/2. The fall was not at run rising. It
came wherever the sequencer was clocked with the run bias off: 112 mV in reset
once the clock started (the sequencer drew 51 uA, carried by the idle pair), and
298 mV at the end of the 2 us load window after en fell (the sequencer drew
50 uA). At run rising vd moved up, to the run pair's own point. The run shifter's
edge order gave no dip. The run bias now follows pre_en as well as run, so it is
on in both stretches.

## Cascode stress at turn-on

When a chain switches on, ls_y falls from vd towards 0.85 V at once, while ls_w
still sits at vin - 0.32 V, the level that the pfet diode reaches on leakage.
The cascode then saw 2.19 V (strong shifter, keeper alone, ff_hot), 2.25 and
2.38 V (run shifter, keeper alone, ff_hot and ss_cold) and 2.39 V (run shifter,
whole ramp deck, ff_hot), all at 3.6 V. A bootstrap capacitor from ls_w to ls_y
carries ls_w down with ls_y: about 100 fF on the strong chain and 200 fF on the
run chain, whose ls_w also holds the mirror gate. On the keeper alone the
cascodes then stay below 1.5 V (strong) and 1.3 V (run), and neither is the worst
device in any block deck.

## ls_a above vin at turn-on

With the bootstrap the strong mirror turns on harder, ls_u rises in well under a
nanosecond and the gate-drain capacitance of the first upper inverter (then
L = 2) lifted ls_a to 0.2 V above vin, 2.02 V to vd at ff_hot (2.01 V without the
bootstrap as well). The first two inverters now use L = 0.5, and 50 fF holds ls_b
at vd against the kicks of its neighbours. The largest device voltage at wake-up
in the power-down deck is then 1.88 V (ff_hot) to 1.91 V (ss_cold).

## Strong floor still on after power good

A first fix of ls_a put 390 fF on ls_u instead. ls_u then fell through its 1 Mohm
pull-down with a time constant near 0.4 us, so the upper strong switch opened
0.46 us after pre_en fell, well after the sink. For that time the strong nfet
sourced the load from vin (0.96 mA at tt on the keeper alone), and the whole load
deck at tt read 61.3 % efficiency against 76.3 % with the earlier keeper. The
capacitor is gone, and the upper switch now opens 28 ns after pre_en falls, 8 ns
before the sink.

## Strong floor kept on in reset

`not (expired and rst_n)` masked the timer in reset, so with rst_n held low the
strong floor stayed on, 1.79 mA at ff_hot and 3.6 V. The timer now runs with an
extra 6.4 Mohm in series while rst_n is low. In a 10 us input ramp with rst_n
held low it expires 17 to 19 us after the ramp starts, so the ramp keeps the
strong floor and a long reset ends on the weak floor.

## Midpoint of the divider off by 0.1 V

With only the two reference diodes in the string, nm sat 90 mV (ss_hot) to
160 mV (ff_cold) above vin/2. The pfet_01v8 reference drops 0.8 to 1.1 V against
0.5 to 0.7 V for the nfet, and the difference moves with temperature. An extra
nfet diode, 200/0.5 and in a deep n-well, was added in the upper half. In the
divider alone nm is then within -7 mV (ss_cold) and +8 mV (ff_hot) of vin/2.

## Midpoint high after a fast supply ramp

The string capacitors set the string's charge at power-up. With Cna on na, the
charge balance put nm at vin/2 + (Vp - Vn)/4, where Vp and Vn are the pfet and
nfet reference drops, about 90 mV high at ff_hot after a 1 us ramp. The string
then settles through the megohm halves with a time constant near 11 us, so vd
was still 57 mV high 12 us after a 10 us ramp. Cna now sits on nx, whose offset
above nm equals that of nb below it, so the charges cancel and nm starts at
vin/2. The power-down deck of that time then showed 3 mV.

Without Cna on na, na no longer follows vin early in the ramp, so vd rises later
and the strong shifter, whose chain needs vd near 1 V, switched on late at the
cold slow corners. vin - vout reached 1.975 V at xs_cold. The strong chain's long
nfet is now L = 4 instead of 10, which brings it to 1.89 V.

## Level shifter dead below 2.7 V of vin

The first level shifter had a pfet cascode with its gate at vd above the nfet
cascode. With the pfet threshold near 1 V, the chain conducted only once vin
passed about 2.7 V. The strong floor stayed off through most of the ramp, and
vin - vout reached 2.34 V at tt. The pfet cascode was removed. The pfet diode
at vin keeps the chain's upper node within 1.8 V of the nfet cascode's source.

## vd pulled along by the run follower gates

Without capacitance on na and nb, the gate capacitance of the run followers
carried a vd step into the bias string. A 100 uA step moved vd by 56 to 60 mV
at ss_hot for a few hundred nanoseconds, although the settled error was 9 to
13 mV. Capacitors of 10 pF on the string hold it, and bring the peak down to the
settled value.

## A second operating point with vd at 2.2 V

The shifter's output node was first pulled to vd by an nfet biased from na. In
the power-down deck at ff_hot the operating point settled with vd at 2.22 V.
With vd that high the nfet was off, the output node sat between the rails, and
the upper inverter passed current from vin into vd, which held vd high. The
pull-down is now a resistor, which holds the node at vd whatever vd is.

## Run-mode bias cost 1.3 mW

The run followers were first sized for a 100 uA step within 20 mV: 320 and 300
reference widths, 0.40 mA from vin in run mode. In the first whole-circuit load
run at tt this took efficiency to 67 %. They now use 40 reference widths each.

## Stack nodes kicked past a rail

A NAND whose lower input falls while its upper input is low leaves the stack node
floating at ground, and the falling gate pulls it below ground. In the detector's
NAND (clk_sw low, runbias falling) the node reached -0.19 V, 2.04 V across the
upper nfet at ff_hot. There runbias now drives the device next to the output and
the clock the device next to ground, and in the runbias gate's pfet stack pre_en
drives the device next to vd. The same swap in the run_stop NAND (stopped next to
the output) made it worse in the whole ramp deck, where run falls before stopped
rises: 1.955 V across MNrsa at ff_hot (keeper-only stress, 11.13 us). That NAND
keeps run next to the output, so its stack node sits near vd - Vth when run falls.
With run next to the output, a hand run of the same deck at ff_hot with the
committed keeper puts the keeper's worst device at the weak floor nfet, 1.911 V
from vin to vout at 12.1 us.

## Trapezoidal ringing in the stress figure

With ngspice's default tolerances the block decks reported floating stack nodes
at 3.6 V and a switch gate ringing 30 mV above vin, which gave 1.95 to 3.62 V
across single devices. Both vanish with reltol = 1e-4 or with gear integration,
and the node voltages between the rails then agree with a dense resampling. Every
block deck runs with reltol = 1e-4.

## Open items

- The strong floor sources 1.96 mA (ss_hot) to 11.8 mA (ff_cold) at
  vout = vin - 1.95 V with vin at 3.6 V, below the 6 mA budget at tt and at every
  slow corner. In the whole ramp deck at ss_cold this lets vout sag to 1.968 V
  below vin while the load stays on after en falls, which fails the stress row. Its nfet gets only the 0.15 V between vd and vout above the
  reference's gate voltage. The earlier 12.3 mA at ss_hot was measured at 3.0 V,
  where vout is 0.45 V below vd. About three times the width of MNfs and MPsf, or
  a separate higher gate bias, would meet it. Neither has been tried.
- A 100 uA step on vd moves it by 31 to 56 mV (sunk) and 43 to 84 mV (sourced),
  against the plan's 20 mV, because the run pair has 40 reference units. The
  whole-circuit figure is vd_error_mv in the load deck.
- In settled power-down vd sits 28 to 43 mV below vin/2, because the idle pair is
  weak against the keeper's own logic leakage.
- Block decks at 3.6 V reach 1.84 to 1.91 V across single devices (the floor
  devices when the strong floor ends in reset, ls_a at wake-up), below 1.95 V but
  above the 1.85 V aim at most corners.
- The sequencer's clock gate is open in reset, where the sequencer draws about
  50 uA from vd. The run bias carries it until the reset timer ends (17 to 19 us
  after the start of a 10 us ramp). A longer reset with the reference clock
  running leaves vd on the idle pair and lets it fall.
- The run bias now also runs while pre_en is high, which costs the run pair's
  60 to 90 uA through reset and wake-up.
- The whole-circuit stress figures are set by nodes inside the sequencer's
  standard cells (2.17 V in the ramp at ff_hot, 2.34 V in the load at tt). In the
  keeper's own decks such readings came from trapezoidal ringing on floating
  nodes and vanished with reltol = 1e-4. The whole-circuit decks run with the
  default tolerance.
- Not run: mismatch samples, the clockstop, pdstop, pdsettle, wakeup, noload and
  recycle decks with this keeper, the load deck at corners other than tt, and
  the whole ramp deck at ss_hot and ff_cold.
