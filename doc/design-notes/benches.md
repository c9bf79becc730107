# Benches

## Step cap set the simulation time

ngspice caps the transient step at the print step. With `.tran 10p` every bench
took 10 ps steps throughout, and 1.5 us of the core took four minutes. Between
edges the truncation error allows far longer steps: at 200 ps the figures moved by
less than 0.1 mV and 0.1 point, and 1 ns removed another third of the points.
Every whole-circuit deck uses `.tran 1n`.

## Mismatch samples started by a single-corner run

`signoff sim ... load --corner tt` also starts the eight mismatch samples of the
efficiency_mismatch row. While working, `--samples 0` runs the nominal circuit
alone.

## A 1 ns step broke the sequencer's counter

With `.tran 1n` and default tolerances, the transistor-level sequencer lost a
counter carry (87 became 95), so the 25 MHz step came out short and power good came
80 ns early; a 0.2 ns step gives the right sequence. The cells' internal nodes
need the shorter step even though the analog figures do not, so every deck that
holds the sequencer runs `.tran 200p`.

## Operating points rescued by gmin stepping

The first whole-circuit decks started from a plain operating point in reset. At
every corner ngspice needed true gmin stepping to find it, and nodes inside
standard-cell stacks that have no DC path came out at arbitrary voltages, which
the stress measurement then reported (3.3 V in clockstop at ff_hot). At ff_hot the
load deck converged to a false solution with 1553 V on the keeper's run-shifter
node (next note).

Source stepping alone does not rescue these decks either. At the full supply in
reset it fails at tt (run of the load deck with `optran 0 0 1 0 0 0`), and a DC
sweep of the supply through the whole circuit stops near 0.6 V, while the keeper
alone and the gate driver alone with an ideal vd sweep to 3.6 V (hand runs at tt).
Nodesets on vd, vout and the divider midpoint made source stepping converge, but
onto the false branch: vd at 4.9 V and -1382 V on ls_u_run. The transient
operating point with ramped supplies (`optran 0 0 0 20n 15u 10u`) diverged in the
res_xhigh_po body expression.

Every whole-circuit deck now starts with all sources at 0 V and ramps the supply
in the transient itself: 1 us in reset for load, wakeup, noload, recycle,
clockstop, powerdown and pdstop, 10 us for ramp and pdsettle. At first the
operating point with every source at 0 V was left to ngspice. Direct iteration
failed there and source stepping converged, but after the keeper's run-bias
rework source stepping failed at 0 V too, with vd wandering to 307 V (pdsettle at
tt). The transient now starts from the unpowered circuit itself (`uic` with every
node at 0 V), which is the exact state of a circuit with no supply, so no
operating point is solved at all. The decks still set `gminsteps=0` and
`optran 0 0 1 0 0 0`, so an operating point that needs gmin stepping or a
transient stops the run with an error instead of being rescued if `uic` is ever
dropped. The stress measurement also fails the run when any node of a kit
primitive starts outside -0.5 V to vin + 0.5 V.

## Divider midpoint after a fast power-up

After the 1 us power-up ramp the keeper's divider midpoint nm sat 0.13 V above
vin/2 and decayed slowly (0.09 V 1.4 us later), and vd followed it, so the load
deck read a vd error of +72 mV at tt where the old operating-point start gave
-7 mV (hand run of the load deck at tt with a 1 ns step cap). The string carries
about 1 uA into 10 pF at na, nb and nm, so it needs microseconds to settle after a
fast ramp. The keeper's string capacitor Cna now goes to nx instead of na, so the
string's own charge at power-up puts nm at vin/2 (keeper note), and the load deck
reads -10 mV at tt with the reworked keeper.

## False operating point in the load deck at ff_hot

In the first whole sign-off run the load deck at ff_hot started from an operating
point with 1553 V on the node between the keeper's run level shifter mirror and
its 1 Mohm res_xhigh_po pull-down (ls_u_run). ngspice's dynamic gmin stepping
failed and true gmin stepping then converged to this solution, which the kit's
voltage-dependent resistor model allows. Power good never rose, so ratio,
efficiency and ripple were not measured at ff_hot. The other corners and the
clockstop deck at ff_hot, which also starts with the load attached, converged to
the physical point. A .nodeset on vd and vout was tried but its operating point
did not finish in the time available. The same run notes that the load and
recycle decks reached their operating point only through ngspice's transient
fallback at some corner. Both are gone with the start from the unpowered circuit
(above), and the ls_u_run node itself is gone with the keeper's run shifter.

## Levers tried on the run time

Each lever was tried on one deck at tt and its figures compared with the
unchanged deck. Times are CPU time of the ngspice process on the 8-core
machine of this revision, most of them with other runs sharing it.

| Lever | Deck | Result |
| --- | --- | --- |
| `bypass=1` | load | 3.0 against 4.3 CPU-minutes, but efficiency 113 % and ratio 0.23: the device bypass gives wrong currents here, so it is not used |
| 1 ns cap with trtol=1 instead of 200 ps | load | 11.2 against 7.1 CPU-minutes, equal figures (efficiency 75.93 against 75.89 %, vd error 72.7 against 72.5 mV): trtol=1 costs more steps on the edges than the 200 ps cap costs between them |
| ramp without its 1 ns cap (20 ns), trtol=1 kept | ramp | 13.6 against 15.6 CPU-minutes, power good at the same 0.661 us, stress 2.44 against 2.45 V: taken |

## Trapezoidal ringing on stack nodes

ngspice's default trapezoidal rule does not damp a node whose capacitance is a
few tenths of a femtofarad, and the floating stack nodes inside the sequencer's
standard cells rang far beyond the rails after a gate edge (2.59 V for 9 ns in a
nand2b_1, see the sequencer note). Gear integration removed the ringing but cost
about 70 % more time. `xmu`, ngspice's damping factor for the trapezoidal rule
(0.5 is the plain rule), removes it at no cost, so every whole-circuit deck sets
`xmu=0.4`. Runs of `signoff sim` with and without it on 2026-12-22:

| Deck | Corner | Figure | xmu = 0.5 | xmu = 0.4 |
| --- | --- | --- | --- | --- |
| load | tt | stress_v | 2.769 V (nfet stack node of x_63_, 1.27 us) | 2.148 V (x_53_, 1.35 us) |
| load | tt | efficiency_pct | 72.58 % | 72.34 % |
| load | tt | ratio, ripple_mv | 0.4812, 10.58 mV | 0.4812, 10.50 mV |
| load | tt | power good | 1.8212 us | 1.8212 us |
| load | tt | CPU time | 226 s | 222 s |
| ramp | tt, 3.6 V | stress_v | not run | 2.243 V (x_53_, 10.56 us) |
| pdsettle | ss_cold, 3.6 V | result | stopped, time step too small in the level shifter | ran, stress_v 2.160 V at the keeper's xmnrsa |

The stress that remains inside the standard cells is the charge coupling of
the sequencer note, not the integration rule.

## Negative margins merged by compose

`compose NAME values $&a $&b` reads a negative second value as a subtraction
from the first, so `compose m values 5e-10 -1e-10 3e-10` holds two elements,
4e-10 and 3e-10, and vecmin returns 3e-10. The nesting and load decks took their
smallest open, close and Scr margins this way, and the nesting deck its lowest
bottom-plate voltage, so a negative margin in the second place read as a smaller
positive one. A sample of the deadtime deck with deadtimes of -0.165 and
-0.109 ns reported -0.109 ns. Every value in those lines is now in parentheses,
which ngspice keeps as a separate element.

## Operating point at zero supplies

The nesting deck was the only whole-circuit deck that solved an operating point
at time zero, by source stepping with every source at 0 V. That failed on one of
16 mismatch samples of the deadtime deck at ss_cold and, with the skewed upper
feedback stages in the gate driver, on the nesting deck at ff_cold. Both decks
start from the unpowered circuit with uic, as the others do.

## pdsettle on another machine

On the machine of 2026-12-23 the pdsettle deck with its 100 ns step cap, xmu=0.4
and default tolerances stopped with 'Timestep too small' at two or three of its
ten runs, each during the ramp with a res_xhigh_po of the level shifter's restore
(xrw1 or xrw3) driven past its physical branch, and several runs that finished
read spikes of 2.2 to 3.7 V on sequencer stack nodes at the end of the strong
floor (17 to 19 us). The revision before the skewed feedback stages did the same
at other corners. Hand runs of the ff_cold run at its own supply gave 3.72 V with
trtol=1 alone, and 1.945 V with trtol=1 and a 20 ns cap or with trtol=1 and
reltol=1e-4, the latter in 104 s against 241 s. The deck now sets trtol=1 and
reltol=1e-4.
