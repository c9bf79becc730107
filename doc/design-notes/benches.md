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

## Initial conditions and floating cell nodes

The first whole-circuit decks set `.ic` on vout, vd and the plates. ngspice then
had to fall back to gmin stepping, and nodes inside standard-cell stacks that had
no DC path came out of the operating point at arbitrary voltages, which the
stress measurement reported (3.3 V in clockstop at ff_hot). The decks that hold
the sequencer now start from a plain operating point in reset, which is the
frozen state by design: clk_sw low, SC1 with S2 and S4 on, SC2 with S1 and S3 on,
the floor strong.

## False operating point in the load deck at ff_hot

In the first whole sign-off run the load deck at ff_hot started from an operating
point with 1553 V on the node between the keeper's run level shifter mirror and
its 1 Mohm res_xhigh_po pull-down (ls_u_run). ngspice's dynamic gmin stepping
failed and true gmin stepping then converged to this solution, which the kit's
voltage-dependent resistor model allows. Power good never rose, so ratio,
efficiency and ripple were not measured at ff_hot. The other corners and the
clockstop deck at ff_hot, which also starts with the load attached, converged to
the physical point. A .nodeset on vd and vout was tried but its operating point
did not finish in the time available; the rows stand in signoff/pending.
The same run notes that the load and recycle decks reached their operating point
only through ngspice's transient fallback at some corner, so a node may start
unsettled there; their figures are taken after power good, hundreds of
nanoseconds later.
