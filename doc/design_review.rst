Design review
=============

Before design work the plan was checked against the requirements alone, by
working concrete cases through it: headroom, range, start-up at the worst corner,
the logic's sequences and the CPU time of the longest run. The table keeps each
fault found, its severity, the fix that the design carries and the run that covers
it. A second reading of the plan and the specification added C1 to C3, which the
first circuit takes in.

.. list-table::
   :header-rows: 1
   :widths: 5 40 14 26 15

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - With run low, S3 was forced on in both stages, so one stage held its flying
       capacitor at 0 V. At 3.6 V the first clock edge closed S1 on the empty
       capacitor with S3 on, put about 2.7 V on a bottom plate and pushed vout to
       about 2.0 V.
     - breaks the stress rows
     - No switch is forced. clk_sw is held low in reset and power-down, which
       freezes SC1 with S2 and S4 on and SC2 with S1 and S3 on, so both capacitors
       rest near vin/2. The level shifter's DC restore (bridge nfets with gate and
       p-well at vd, fed by weak lower inverters) sets its latch to clk_sw whenever
       clk_sw is static, from power-up on.
     - ramp (stress at 3.6 V, five corners and eight mismatch samples), wakeup
   * - R2
     - A weak output floor lags 0.2 to 0.27 V while lifting 2 nF during the input
       ramp, and lets vout fall 1.8 mV/ns when switching stops with the load
       attached, so vin - vout passes 1.95 V.
     - breaks the stress rows
     - The keeper's floor is strong in reset, from en rising (asynchronously),
       through wake-up, for the load-disconnect window after en falls, and
       whenever the clock-activity detector sees clk_sw stop while run is high.
     - ramp, clockstop, powerdown
   * - R3
     - Lower-domain loads with no upper counterpart (sequencer, scr driver,
       matching delay) draw 50 to 80 uA from vd, and an idling vd follower lags
       0.13 to 0.18 V supplying them.
     - breaks the stress rows
     - Only the divider is clocked after power good. An upper-domain dummy load
       returns the lower-only charge. The vd followers get a run-mode bias.
       vd - vin/2 is printed.
     - load, noload, ramp (vd_error_mv), stress rows
   * - R4
     - A clock running in power-down toggles the synchroniser and clock root at
       100 MHz, 8 to 11 uA drawn from vin.
     - breaks the powerdown row
     - Raw en opens a latch-based clock gate (sky130_fd_sc_hd__dlclkp_1) at the
       sequencer's clock input, with the synchroniser behind it.
     - powerdown
   * - R5
     - Equal, co-centred deadtimes with 0.2 ns of skew let a top switch of one
       stage close before the bottom switches, so the open Scr sees 1.96 V, and
       any overlap of Scr with an upper switch costs 0.37 mW per 0.1 ns.
     - breaks the stress rows, can remove the recycle gain
     - Nested deadtimes: the upper noc_gen takes its long taps, the lower one
       its short taps, the lower path is delayed to place the lower deadtime
       inside the upper one, and the Scr window lies inside the lower deadtime.
       At the switch gates at tt the deadtimes are 1.87 and 1.33 ns and the Scr
       window 0.53 ns (nesting deck, whole sign-off run); the nesting rows hold
       every margin to at least 0.1 ns at every corner.
     - nesting (own rows nesting_open, nesting_close, scr_guard, and the
       planted deadtime slip), load (bot_min_v, bot_max_v, scr_overlap_ns),
       recycle, stress rows
   * - R6
     - The bottom-plate budget left out the coupling between the interleaved
       stages and the top plate of one stage over the other's bottom plate.
     - degrades margin
     - The wire loads carry both couplings (Cw_bot12, Cw_top1bot2, Cw_top2bot1)
       and 2.4 pF of metal3 plate on each bottom plate.
     - load, recycle, noload
   * - R7
     - A stress figure over every element of the flattened netlist measures the
       wire-load estimates and bench sources too.
     - breaks the stress row by definition
     - The measurement judges only instances of sky130_fd_pr primitives, with
       their bodies. Wire loads are plain elements named Cw_.
     - the stress measurement's own tests (a 3.6 V wire load ignored, a 2.0 V MIM
       flagged)
   * - R8
     - The ramp deck runs ten times longer than the load deck, and the stress and
       efficiency rows add eight mismatch samples each.
     - misses the CI aim
     - Each bench has a CPU budget, runs are bounded by cycle counts, and the run
       times are recorded.
     - the CI log's run times, recorded in the README
   * - C1
     - The wake-up and function rows can pass while the keeper's floor, not the
       converter, carries the load: a start stalled at 6.25 MHz keeps vout near
       vd and within 3 % of itself.
     - rows pass on a stalled start
     - The wakeup deck fails unless power good has risen, pre_en is low and
       clk_sw runs at 20 ns at the end, and the input current is below 0.75 of
       the load current. The settled output is taken from that converting end
       state, and the wake-up time is the later of power good and the last entry
       into its 3 % band, since before power good the floor may hold the rail.
     - wakeup
   * - C2
     - A user who stops clk shortly after en falls leaves the strong floor on for
       good, because only the clocked sequencer ends the load-disconnect window;
       it idles at 0.18 mA or more against 20 uA.
     - breaks the powerdown row in use
     - A clock-independent timer in the keeper ends the window after en has been
       low for its delay, and also removes the run-mode bias and the detector's
       request.
     - pdstop (own row: from steady state, clk stopped 100 ns after en falls,
       input current 9 to 10 us later at ff_hot)
   * - C3
     - No planned bench judges ratio and efficiency on the extracted core, so a
       layout that adds switching loss would pass on the schematic figures.
     - rows judged on the wrong netlist
     - Not built yet: the drawn core gets a configuration of kind analog whose
       load deck places the extracted core in the whole circuit and holds ratio
       and efficiency to the same limits. Listed as pending.
     - pending (drawn core, extracted-core configuration)
