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
       their bodies. Wire loads are plain elements named ``Cw_``.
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

Review of the first circuit
---------------------------

The first circuit was read again with block decks and whole-circuit runs. Each
finding is its own table below, with the run or test that now covers it.

F1. Level-shifter cascodes at turn-on

.. list-table::
   :header-rows: 1
   :widths: 40 14 31 15

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The cascodes of the keeper's run-bias and strong-floor shifters (MNls2run,
       MNls2strong) parked their drain at vin - 0.32 V while their source was
       pulled to about 0.85 V: 2.27 V and 2.24 V on the keeper alone at ff_hot
       and 3.6 V, 2.53 V in the whole ramp at ss_cold.
     - breaks the stress rows
     - The run shifter is gone (F3). The strong chain carries a 100 fF bootstrap
       capacitor from the cascode's drain to its source, and the run chain 200
       fF, so the drain follows the source. The first upper inverter after the
       chain, which then overshot vin by 0.2 V at turn-on, got L = 0.5 um and 50
       fF on its output. On the keeper alone the cascodes stay below 1.5 V and
       the block decks below 1.91 V at every corner.
     - keeper_ramp and keeper_powerdown (tb/blocks/blocks.toml), ramp

F2. vd dip as the run bias turns on

.. list-table::
   :header-rows: 1
   :widths: 40 14 31 15

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - vd fell 0.30 to 0.34 V below vin/2 in the whole ramp (ff_hot, ss_cold),
       which alone puts about 2.14 V on every upper-domain device.
     - breaks the stress rows
     - Current sensors on each block's vd connection showed the cause: the
       sequencer draws about 50 uA from vd whenever its clock runs outside steady
       state (in reset once the clock starts, and through the old 2 us load
       window after en fell), and only the idle followers carried it. The run
       bias now also runs while pre_en is high, and the sequencer's clock gate is
       closed in reset and power-down. In the whole ramp at ff_hot vd now stays
       within 22 mV of vin/2 from wake-up to the end, and within 43 mV during the
       input ramp.
     - ramp (vd_error_mv, vd_error_run_mv), load (vd_error_mv)

F3. Run-mode bias

.. list-table::
   :header-rows: 1
   :widths: 40 14 31 15

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The run bias was about 22 transistors, two 1 Mohm resistors and a delay
       stage switching 63 uA, missed its own 100 uA within 20 mV at 40 units, and
       held both turn-on faults.
     - degrades margin, holds F1 and F2
     - The whole load deck was run with the run bias held off: vd_error_mv was
       -57 to -82 mV and the worst point in the window -96 to -120 mV over the
       five corners, so the run bias stays. Its level shifter, the ls_u node and
       both 1 Mohm resistors are gone: a pfet mirror (95 times) of the switched
       chain current feeds the run nfet follower's drain. The change of
       architecture had its own review (below). The 100 uA step still moves vd by
       31 to 84 mV, and stays listed with the stress rows.
     - load with the run bias held off (keeper note), keeper_vdstep, load
       (vd_error_mv)

F4. False operating points

.. list-table::
   :header-rows: 1
   :widths: 40 14 31 15

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Plain and transient operating points converged onto the res_xhigh_po
       model's false branch (1553 V on ls_u_run in load at ff_hot, vd at 5.21 V
       on the keeper alone), and every whole-circuit deck needed true gmin
       stepping, which left standard-cell stack nodes at arbitrary voltages.
     - voids rows at some corners, gives false stress
     - Every whole-circuit deck now starts from the unpowered circuit (uic, every
       source and node at 0 V) and ramps the supply in the transient, with
       gminsteps=0 and optran 0 0 1 0 0 0 so that no rescued operating point can
       pass. Source stepping at the full supply, a DC sweep of the supply and the
       transient operating point were each tried first and failed (benches note).
       The stress measurement fails a run whose nodes start outside -0.5 V to vin
       + 0.5 V. The divider, the strong shifter's resistors and the detector
       ramps are res_high_po; only the timer keeps res_xhigh_po, and it never
       sees more than vd.
     - every whole-circuit deck; the stress measurement's tests first_point,
       first_point_high, first_point_low and first_point_norail

F5. Sequencer stack nodes

.. list-table::
   :header-rows: 1
   :widths: 40 14 31 15

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The worst stress in load was inside sequencer cells (2.33 V at tt, 3.04 V
       at ff_cold), and 3.38 to 3.60 V in clockstop: floating stack nodes with
       about 0.1 um2 of diffusion stepped past the rails when a gate edge coupled
       into them.
     - breaks the stress rows
     - Not fixed. Synthesis now keeps cells with three or more pfets in series
       out of the netlist (o32ai_1, nor3_1 and others), and the sequencer lost
       its window counter (723 to 588 transistors), but stack nodes still pass
       1.95 V in every cell with a series stack. Part of the figure is the
       trapezoidal integration on such small nodes: method=gear gave 2.19 V
       against 3.04 V in load at tt, and the sequencer alone still reached 2.10
       to 2.26 V with gear. The clockstop case has the same cause, reached during
       wake-up before the clock stops. The stress measurement now prints the time
       of the worst point. Three attempts are in the sequencer note.
     - load_stress, clockstop_stress, stress (pending)

F6. Stress at the corner's own supply

.. list-table::
   :header-rows: 1
   :widths: 40 14 31 15

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - In load at ss_cold and 3.0 V, Scr saw 2.04 V outside the measured window,
       and no row judged stress at a corner's own supply.
     - unjudged mode
     - load_stress judges load.stress_v over the whole run (power-up in reset,
       wake-up and steady state at 4 mA) at every corner's own supply, and
       pdsettle_stress_own the input ramp and a long reset at it.
     - load_stress, pdsettle_stress_own

F7. Settled power-down

.. list-table::
   :header-rows: 1
   :widths: 40 14 31 15

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Settled power-down was never judged for stress; vout's time constant on
       the weak floor is near 90 us, so a short transient cannot show a failing
       leak.
     - unjudged mode
     - An operating point by source stepping and a DC sweep of the supply both
       failed on the whole circuit (benches note), so the pdsettle deck reaches
       the settled state by a transient instead: the 10 us input ramp in reset
       with the clock stopped, then 400 us at rest with a 0.3 uA leak on vout,
       which needs no short steps and costs about one minute. The weak floor
       carries 1.6 to 3.1 uA of leak at vin - vout = 1.90 V (keeper_floor), so
       0.3 uA is the leak that the datasheet will allow.
     - pdsettle_stress (3.6 V), pdsettle_stress_own
   * - A load left on vout past the keeper's window draws from vin through
       SC2's S1 and S2, and the power-down row fails.
     - breaks powerdown
     - The README asks for the load off within 3.97 us of en falling and at
       most 0.3 uA after.
     - documents only

F8. Strong floor held by reset

.. list-table::
   :header-rows: 1
   :widths: 40 14 31 15

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - rst_n held low kept the strong floor on for good (1.79 mA at ff_hot and
       3.6 V), because not (expired and rst_n) masked the timer.
     - breaks the power-down current in use
     - strong = (pre_en or (run and stopped)) and not expired. The timer gets 6.4
       Mohm more in series while rst_n is low, so a 10 us input ramp in reset
       stays strong (it ends 17.4 to 19.2 us in) and a long reset then settles to
       the weak floor: the keeper draws 2.8 to 4.2 uA after a long reset.
     - pdsettle (fails unless the strong floor is off at the end),
       keeper_powerdown

F9. Unexercised sequences

.. list-table::
   :header-rows: 1
   :widths: 40 14 31 15

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - rst_n falling in a high half of clk_sw cut the half to any width; an en
       glitch shorter than the synchroniser restarted the count and stepped fsw
       back to 6.25 MHz; window_done was not cleared at power-up unless rst_n was
       low.
     - can move the lower switches without the upper ones, drops the rail under
       load
     - Reset clears clk_sw only while the gated clock is low, so a cut high half
       lasts at least the high time of clk. en must be seen at two clock edges in
       a row to start or to stop, and the counter stops at its last count, so a
       glitch leaves the rate at 50 MHz. The window counter is gone; rst_n must
       be low at power-up, and from any other state the logic reaches a safe
       state within a few clock edges. The sequencer's own Icarus bench
       (tb/sequencer) checks each sequence.
     - clockstop (a 4 ns en glitch and rst_n 3 ns into a high half of clk_sw,
       judged by clockstop_stress), ramp (en falling with the load attached),
       sequencer (reset test: the same three sequences from unknown state)

F10. Nesting by tuning

.. list-table::
   :header-rows: 1
   :widths: 40 14 31 15

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The nesting held by tuning: margins of 0.13 to 0.14 ns against the plan's
       0.3 ns, because the lower-path delay and the level shifter differed by
       0.21/0.31 ns at tt and 0.37/0.55 ns at ss_cold.
     - degrades margin
     - The lower path starts from a replica of the level shifter in the lower
       domain, and the nesting is set by counts of one chain stage: 4 stages of
       lower-path delay, 8 of lower deadtime and 16 of upper deadtime. The
       nesting deck drives clk_sw through sky130_fd_sc_hd__clkbuf_2 and the real
       level shifter, and the rows are at 0.3 ns. The load deck prints the same
       margins, so its mismatch samples report them. The close margin is still
       0.12 to 0.28 ns at tt, ss_cold and ff_cold, because the nesting moves with
       the vd error; it stays pending (noc_gen note).
     - nesting (nesting_open, nesting_close, scr_guard, and the planted deadtime
       slip), load (nest_open_ns, nest_close_ns, scr_guard_ns)
   * - At ss_cold the upper feedback crossed 16 plain stages after a 16-stage
       deadtime, so with vd at vin/2 + 20 mV S2a and S1b fired 0.47 ns runts.
     - overlap
     - Eight skewed feedback stages, 1.10 ns of margin.
     - deadtime (upper_deadtime, upper_deadtime_mismatch)

F11. Level-shifter restore margin

.. list-table::
   :header-rows: 1
   :widths: 40 14 31 15

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The DC restore beat the latch pull-up by only 1.27 times at ff_cold, and a
       wrong latch took about 1.4 us to clear.
     - degrades margin
     - The restore resistor is 0.33 Mohm: the ratio is 3.6 to 4.8 at the five
       corners and 3.4 to 6.3 at the crossings, and a wrong latch clears in 0.12
       to 0.20 us.
     - driver_restore (tb/blocks/blocks.toml), crossings

F12. Switch resistance against the comments

.. list-table::
   :header-rows: 1
   :widths: 40 14 31 15

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1 to S4 measured 16.2, 9.3, 17.2 and 9.6 ohm at tt against comments of 14
       and 8, Rout was about 19 ohm against 16, and Scr was 134 ohm at tt (264
       ohm at ss_hot) against a comment of 30, with a time constant as long as
       its window.
     - degrades margin
     - A block bench measures each switch at its own gate drive. S1 and S3 are
       480/0.18 um, S2 and S4 190 um, Scr 400 um with a three-stage driver: 10.0,
       4.8, 10.7, 5.0 and 26 ohm at tt, Rfsl 10.5 ohm at tt and 16.1 ohm at
       ss_hot. Every comment was checked against its value. The wider gates cost
       efficiency at tt (72.9 % against 75.8 %), so the 75 % stretch row is no
       longer met; Scr at ss_cold is still 181 ohm.
     - stage_ron (tb/blocks/blocks.toml), load

F13. Load current

.. list-table::
   :header-rows: 1
   :widths: 40 14 31 15

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The load resistor was sized from vdd/2 - 70 mV, so the load rows drew 3.90
       mA at the ss corners.
     - rows judged below their condition
     - The resistor is sized from vdd/2 - 120 mV in every deck that applies the 4
       mA load, and the load deck fails when the load current is below 4.0 mA.
     - load (iout_ma and its check), wakeup, clockstop, pdstop

F14. Stress tests that pass a tool skipping standard cells

.. list-table::
   :header-rows: 1
   :widths: 40 14 31 15

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A copy of the stress measurement that skipped every sky130_fd_sc cell
       passed the tests, because the kit case checked only the figure's range.
     - a measurement fault would pass
     - The kit case checks the number of primitives (6) and that the worst device
       lies inside the standard cell. A copy that skips standard cells fails it
       (tried by hand on a patched copy).
     - the stress measurement's tests (kit)

F15. Block decks per corner

.. list-table::
   :header-rows: 1
   :widths: 40 14 31 15

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - tb/blocks held one copy of each keeper deck per corner with the kit's path
       written out.
     - maintenance
     - One deck per block test, listed in tb/blocks/blocks.toml with the five
       corners and four crossing corners, run with signoff sim at any corner.
     - tb/blocks/blocks.toml, make crossings

F16. CPU time

.. list-table::
   :header-rows: 1
   :widths: 40 14 31 15

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A whole sign-off took 43 minutes on 8 cores (about 277 CPU-minutes), and
       would not finish within CI's 120 minutes on 2 cores.
     - CI cannot land on a 2-core machine
     - Not met. The deck start from the unpowered circuit added about 1 us to
       every run, and new rows added stress runs, so the whole sign-off took 349
       CPU-minutes on the 8-core machine of this revision (55 minutes). Levers
       tried and recorded: the ramp without its 1 ns cap where nothing switches
       (13 % less, taken), a sequencer of 588 instead of 723 transistors (taken),
       device bypass (wrong currents, rejected) and a 1 ns cap with trtol=1 on
       the load deck (60 % slower, rejected). Listed in signoff/pending
       (ci_time).
     - README (Run time), benches note (levers tried)

Review of the keeper and sequencer rework
-----------------------------------------

The rework of F2, F3, F8 and F9 changed the plan's keeper and sequencer: a
mirror-fed run bias, bootstrapped cascodes, res_high_po resistors, a timer that
ends the strong floor in reset, and a sequencer without its window counter. A
review that had only the specification, the plan and a description of the
change worked cases through it by hand, with single-device checks of the kit's
models, and found the faults below. The cases that did not fail (the run chain's
headroom at ss_cold, off-state leakage, the timer through the 10 us ramp, the en
filter and the reset of clk_sw among them) are not repeated here. The review
was held after the rework had been built and simulated, not before it, so its
open findings are to be taken up by the next change to the keeper.

.. list-table::
   :header-rows: 1
   :widths: 5 35 14 31 15

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - K1
     - The run chain's mirror loads its cascode's drain with about 96 gate
       units, so a 100 fF bootstrap would leave the cascode at 2.0 to 2.3 V for
       up to 150 ns at a wake-up from power-down at 3.6 V (hand calculation
       with assumed unit sizes).
     - breaks the stress rows if it holds
     - Not reproduced: the run chain carries 200 fF, and the keeper's block
       decks, which simulate the mirror's real gate load, keep both cascodes
       below 1.5 V at the nine corners of tb/blocks/blocks.toml.
     - keeper_ramp, keeper_powerdown, ramp and the stress rows
   * - K2
     - The divider moved to res_high_po, while the specification names a
       res_xhigh_po divider for the keeper's bias.
     - breaks a requirement of the specification
     - Fixed: the divider is res_xhigh_po again, 0.35 x 75 um a half (553
       kohm at tt), now that every deck starts from the unpowered circuit and
       the false branch cannot be reached (keeper note).
     - pending
   * - K3
     - The plan's stress rule names only res_xhigh_po among the resistors, so
       resistors moved to res_high_po would drop out of the check, and a pull-
       up over the substrate could hold 3.6 V to its body unseen.
     - a violation could pass unseen
     - The measurement judges every sky130_fd_pr primitive, res_high_po
       included, with its body terminal as the schematic connects it. A test
       case with a res_high_po body now checks this.
     - the stress measurement's tests (resbody_high)
   * - K4
     - The mirror node is slow (about 250 ns to turn on, microseconds to turn
       off), while the run pair's sink switches within 40 ns, so the sink can
       pull vd down for about 250 ns at wake-up and the mirror can push charge
       into vd after turn-off.
     - degrades margin
     - Not changed yet. The whole ramp at ff_hot keeps vd within 22 mV of vin/2
       from wake-up to the end (keeper note), and the ramp deck prints
       vd_error_run_mv at every corner.
     - ramp (vd_error_run_mv), stress rows
   * - K5
     - The run pair can source at most its mirror current (60 to 90 uA), so 100
       uA drawn from vd moves it by far more than 20 mV in the sourcing
       direction.
     - breaks the plan's keeper budget
     - Confirmed by keeper_vdstep (43 to 87 mV sourced, 30 to 54 mV sunk
       settled, with the wider strong floor). The
       domains are balanced within a few microamperes by the dummy load, so the
       whole-circuit vd error stays small; the budget miss is recorded in the
       keeper note.
     - keeper_vdstep, load and ramp (vd_error_mv)
   * - K6
     - 1 Mohm of res_high_po carries about 142 fF against 19 fF for
       res_xhigh_po, which slows the strong floor's shifter by about 15 ns,
       about 24 mV of vout sag in a clock stop at 4 mA.
     - degrades margin
     - Not changed yet; the clockstop deck prints the headroom to 1.95 V and
       clockstop_stress judges it.
     - clockstop (headroom_v, clockstop_stress)

Review of the model and flow plan
---------------------------------

Before the real-number model and the sequencer's flow were built, a review that
had only the specification and the plan read their part of the plan: the model,
its parameter bench and charge-balance cases, the flow, and the sequencer's
bench and reset test insofar as they rest on the model. Its findings are below.
The model and its bench are not built yet, so most of them stand as
requirements on that work.

.. list-table::
   :header-rows: 1
   :widths: 5 35 14 31 15

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - M1
     - The charge-balance cases name no stage count or deadtime. At 1.8 V in
       and 850 mV out, one 1 nF stage gives Rssl = 5 ohm (10 mA) and 1 ohm
       switches give Rfsl = 2 ohm (25 mA); two stages in parallel, or the
       plan's 82 % conduction duty, give 20 mA, 50 mA or 20.5 mA. A range
       guard at 3.0 to 3.6 V would refuse the case.
     - breaks model_ssl and model_fsl
     - Open: model_core is to run one stage, no deadtime, no bottom-plate or
       gate loss and no range guard, averaging over whole periods.
     - model_core (model_ssl, model_fsl)
   * - M2
     - The plan does not fix how Rssl and Rfsl combine. The exact form,
       Rssl coth(Rssl/Rfsl), differs from the root of the sum of squares by
       about 0.9 ohm (4 mV at 4 mA) and is undefined at Rssl = 0.
     - degrades model_agreement
     - Open: the model is to state its form, with cases at both limits and one
       mixed point against a hand calculation.
     - model_core, the model's own tests
   * - M3
     - The plan does not list the model's parameters or the netlist they come
       from. Typical Ron at ss_hot gives Rout 16.3 ohm against 20.2 ohm, about
       16 mV of the 20 mV budget; a sampled against an averaged vout differs by
       up to 7.5 mV with 15 mV of ripple.
     - breaks model_agreement
     - Open: each parameter from its block at the corner, vout as the mean
       over whole periods, the netlist (extracted core) printed.
     - model (model_agreement at five corners)
   * - M4
     - S3 charges each bottom plate from vout: two 4 pF plates at 1.6 V and
       50 MHz draw 0.64 mA, 10 mV at 16 ohm, halved by Scr. Booked only as
       input power it costs half of the agreement budget.
     - degrades model_agreement
     - Open: the model is to draw bottom-plate charge from vout.
     - model, with recycle high and low
   * - M5
     - Only vout is compared, so a gate-drive or bottom-plate loss term off by
       a factor of 2 passes, while the datasheet's efficiency curves come from
       the model.
     - degrades the datasheet
     - Open: the model bench is to print its efficiency beside the
       transistors' at 4 mA.
     - model
   * - M6
     - Wake-up has no model form. At 6.25 MHz Rssl is about 80 ohm, which
       holds vout near 1.37 V against the 396 ohm load, so the wake-up time is
       set by the floor's current and the step counts.
     - degrades the datasheet
     - Open: the model's wake-up time at each corner's parameters, printed
       beside the wakeup deck's figure.
     - model, wakeup
   * - M7
     - vout_error_mv is product code without tests; the bench repeats a 4 mA
       transistor run (about 6 CPU-minutes a corner); a circuit slip such as a
       narrow S2 is followed by the characterisation, so vout_error does not
       move.
     - breaks the fault and CPU rules if left
     - Open: tests for the measurement, the planted circuit slip aimed at a
       model parameter the bench prints, the run counted in the CPU table.
     - model, fault_model_circuit, ci_time
   * - W1
     - vd runs from about 1.48 to 1.82 V, so library corners near 1.8 V do not
       bound the sequencer; at low supply cold can be slower than hot.
     - breaks flow_slack_slow
     - The flow times the two corners the specification names,
       ss_100C_1v40 and ff_n40C_1v95, prints the Liberty file of each and
       stops when one is missing (flow note). Open: the kit's slow library at
       the cold end, ss_n40C_1v40, is not timed yet.
     - flow
   * - W2
     - The plan gives no clock, generated clocks, clock-gating check, false
       paths for en and rst_n, derate form, or meaning of a violation;
       unconstrained paths report infinite slack.
     - breaks flow_slack_slow and flow_slack_fast
     - flow/constraint.sdc declares the 10 ns clock, clk_sw as a clock
       divided by 2, en and rst_n as asynchronous with a 5 ns bound, and the
       derate on cells and nets; the clock gates are checked from their
       Liberty. The script fails on a non-empty check_setup, and the parser's
       tests include an unconstrained report, which must fail (flow note).
     - flow
   * - W3
     - Routing adds buffers and resizes cells, but the decks and the reset
       test simulate the synthesised netlist, not the routed one.
     - degrades the stress and sequencer rows
     - Open: the decks simulate the synthesised netlist; the routed netlist is
       not simulated yet.
     - none yet
   * - W4
     - The floor must be strong during the input ramp, possibly before any
       clock edge, so reset must be asynchronous and the outputs known from
       time zero; a gate-level clock-gate latch is unknown until the first
       low clock phase.
     - breaks sequencer_reset
     - The reset test runs the RTL and the gate-level netlist with the clock
       stopped and running, rst_n released in a high half and an en glitch.
     - sequencer (sequencer_reset)
   * - W5
     - The sequencer bench's checks and its model parameters are not stated.
     - degrades sequencer_bench
     - Open: the bench around the model is not built yet.
     - sequencer_bench
