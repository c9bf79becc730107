# Non-overlap generator

## Scr window past the end of the lower deadtime

With the scr window taken from chain taps 2 and 6, and the short deadtime from tap 6,
the window closed 1.29 ns after a lower phase opened while the next phase closed
at 1.25 ns. Scr would have overlapped a bottom switch in every edge. The window
now ends at tap 4: it runs from 0.43 to 0.92 ns inside a 1.30 ns deadtime (block
run of two noc_gen cells with taper_buffer loads, tt, vd = 1.65 V).

## Deadtimes set by stage length

At L = 0.5 um a chain stage took 185 ps, so six stages gave 1.87 ns against the
1.2 ns wanted for the lower domain. L = 0.45 um gives about 150 ps a stage, and
1.30 ns (6 stages) and 1.95 ns (10 stages) with the kit's source and drain
resistance included, in the same block run.

## Nesting held by tuning

The lower domain took its clock through four L = 0.45 um inverters that were sized
to match the level shifter and add 0.3 ns, and the upper deadtime was four chain
stages longer than the lower one. The level shifter does not scale with the corner
as an inverter chain does, and its rise and fall differ, so the skew between the
two paths moved with the corner and the edge and took most of the difference
between the deadtimes. The nesting bench, then driven by an ideal pulse on clk_sw,
gave margins of 0.23 ns (open) and 0.19 ns (close) at tt and 0.14 and 0.18 ns at
ff_cold, with an scr guard of 0.22 ns at ff_cold.

The lower path now starts from a replica of the level shifter in gate_driver,
built from the same devices in the lower domain: the two input inverters, the
two 208 fF coupling capacitors, the latch and the two output inverters, with a
load that matches the dummy-load buffer on the real shifter's outb. Both domains
therefore see the same shifter delay and the same rise and fall mismatch at every
corner, and the nesting is set by counts of one chain stage instead of by two
different circuits that happen to match:

| Path | Stages after the shifter |
| --- | --- |
| lower domain, every edge | 4 |
| lower deadtime (tsa, tsb) | 8 |
| scr window | taps 3 to 5 of the lower chain |
| upper deadtime (tsa, tsb and eight skewed stages in gate_driver) | 16 |

The replica latch has no bridge restore, because its nodes can follow their own
drivers through 0.33 Mohm of res_xhigh_po. That sets it to clk_sw from power-up
on and draws no static current once it agrees. The Scr window moved from taps 2
and 4 to taps 3 and 5, so that it sits in the middle of the longer lower deadtime.

The nesting bench now drives clk_sw from a sky130_fd_sc_hd__clkbuf_2 in the vd
domain with 60 fF of wire, and starts from a 1 us supply ramp with the keeper in
reset, so the margins include the real level shifter's response to a standard-cell
edge.

| Corner | Open (ns) | Close (ns) | Scr guard (ns) | Upper deadtime (ns) | Lower deadtime (ns) | Scr window (ns) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.53 | 0.66 | 0.48 | 2.76 | 1.47 | 0.29 |
| ss_hot | 0.81 | 0.81 | 0.72 | 3.91 | 2.15 | 0.42 |
| ss_cold | 0.67 | 1.45 | 0.68 | 4.40 | 2.11 | 0.37 |
| ff_hot | 0.43 | 0.36 | 0.37 | 2.03 | 1.15 | 0.26 |
| ff_cold | 0.35 | 0.49 | 0.32 | 1.96 | 1.05 | 0.21 |

Margins at the switch gates from `signoff sim signoff/lifcap.toml nesting` at each
corner, 2026-12-22. In this bench vd sits 50 to 80 mV above vin/2, which lowers the
upper domain's supply and slows its chain. With vd at vin/2 the close margins would
be smaller, most of all at ff_hot.

The slip of the planted fault (the upper generator wired to the 8-stage taps)
gives a close margin of -0.5 ns at tt in the same bench.

## Upper deadtime against a quarter period

A cross-coupled pair with delayed feedback only works while its deadtime is
shorter than a quarter of the period (5 ns at 50 MHz). Beyond that the feedback of
one phase still shows the other phase off when the clock changes, and the phase
turns on, off and on again within a half period. The nesting bench at ss_cold did
this with the first sizing of the gate driver's dummy load: the dummy returned
more charge to vd than the lower domain used, the keeper sank 120 uA, vd rose to
1.66 V (vin/2 + 160 mV), and the upper chain, running from 1.34 V, stretched past
5 ns. The dummy is now 20 x 20 um and leaves the domains slightly short, which the
keeper sources. With plain chain stages in the feedback the same limit was met
again at ss_cold with vd near vin/2 (Runt from the upper feedback at ss_cold),
and the upper feedback stages are now skewed so that it no longer applies.

## Close margin after the keeper's rework

With the reworked keeper in place, vd sits near vin/2 in the nesting bench
(-17 mV at tt) instead of 50 to 80 mV above it. The upper chain then runs faster
and the lower one slower, and with 14 upper stages the close margin fell to
0.06 ns at tt (open 0.70 ns). The upper deadtime was given two more chain stages
(16), which leaves four stages on each side of the nesting by count:

| Corner | Open (ns) | Close (ns) | Scr guard (ns) |
| --- | --- | --- | --- |
| tt | 0.71 | 0.26 | 0.52 |
| ss_hot | 1.04 | 0.36 | 0.72 |
| ss_cold | 1.12 | 0.12 | 0.79 |
| ff_hot | 0.51 | 0.33 | 0.39 |
| ff_cold | 0.48 | 0.28 | 0.36 |

`signoff sim signoff/lifcap.toml nesting` at each corner, 2026-12-22, after the
merge of the keeper, sequencer and gate-driver repairs. The close margin is still
short of 0.3 ns at tt, ss_cold and ff_cold. The open side keeps more than it needs,
because a lower edge moves with vd in both directions while the count on each side
is the same, so the nesting still depends on the vd error. A shorter lower-path
delay would trade the open margin at the fast corners for the close margin, and
more upper stages would push the upper deadtime at ss_cold past the quarter
period. nesting_close stays in signoff/pending with these figures. Attempts so
far: the replica of the level shifter (first table), the 14-stage upper deadtime
(0.06 ns at tt after the keeper's rework) and the 16-stage upper deadtime (this
table).

## Close margin negative at ss_cold

In the sign-off run of commit 4e980bf, the first with the drawn core's extraction
in every deck and the keeper's wider strong floor, the nesting deck gave a close
margin of -0.12 ns at ss_cold (0.20 to 0.27 ns at the other corners), so the
lower switches close after the upper ones there. The schematic with the previous
keeper gave 0.12 ns. A `signoff sim` of the nesting deck at ss_cold on the
schematic core with the new keeper (commit 055cd2d) gave 0.07 ns, and the same on
the drawn core with the previous keeper (commit d00d34a) stopped at its operating
point. So the keeper's change costs about 0.05 ns and the drawn core about 0.2 ns
at ss_cold, most likely through the switch gates' loads, which the schematic
estimated at 40 fF a gate. The cause in the extraction is not found yet.
nesting_close_order, and the planted deadtime slip aimed at it, are listed in
signoff/pending.

## Runt from the upper feedback at ss_cold

The deadtime deck (tb/deadtime.sp) runs the gate driver and the extracted core
with vd set from the bench. At ss_cold with vd at vin/2 + 20 mV the upper
generator fired a 0.47 ns runt on S2a and S1b in every period, overlapping S1a
and S2b by 0.13 ns, and 12 of 16 mismatch samples did the same. With vd at vin/2
the nominal circuit was clean but its feedback was already 0.12 ns late.

The phase of S1a and S2b is the shorter upper phase, 8.5 ns of clk_hi high at
ss_cold, because the buffer that drives clk_sw and the level shifter both rise
more slowly than they fall. That phase begins one deadtime after the clk_hi edge,
and its feedback (fb_hi) must fall before clk_hi falls again. With plain chain
stages the feedback took a second full deadtime, 16 stages of about 0.26 ns, so
the two together filled the phase. A higher vd lowers the upper supply and
slows both, which is why a few millivolts decided the case.

The upper feedback now leaves noc_gen at the 8-stage taps (tsa, tsb) and passes
eight skewed stages in gate_driver. Each keeps the chain's L = 0.45 um device for
the edge that ends a phase, which sets the deadtime, and takes an L = 0.15 um
device for the edge that starts it, so that edge crosses the eight stages in a
few gate delays. The lower generator is
unchanged. Sizes tried for the fast devices (pfet/nfet, um), with the deadtime at
vd = vin/2 and the feedback margin at vin/2 + 20 mV, both at ss_cold:

| Fast devices | Upper deadtime (ns) | Feedback margin (ns) | Result |
| --- | --- | --- | --- |
| plain chain (before) | 4.11 | -0.41 | runts |
| 1.0 / 0.5 | 3.80 | 1.35 | deadtime shorter than before |
| 1.25 / 0.63 | 3.94 | | deadtime shorter than before |
| 1.5 / 0.75 | 4.07 | 1.22 | deadtime shorter than before |
| 1.6 / 0.8 | 4.11 | | 0.04 to 0.05 ns shorter at the other four corners |
| 1.8 / 0.9 | 4.22 | 1.10 | taken |
| 2.0 / 1.0 | 4.33 | 0.99 | |
| 3.0 / 1.5 | 4.85 | 0.47 | |

A stronger fast device lengthens the slow edge, because it is still partly on
while the slow input passes, so the deadtime grows and the margin shrinks. A
deadtime shorter than the plain chain's at any corner would cut the close
margin, so 1.8/0.9 um is the smallest size that keeps every corner at or above
it (tt +0.03, ss_hot +0.05, ss_cold +0.11, ff_hot and ff_cold +0.01 ns). The
margins of the table were read from the waveforms of hand runs; the taken size
is also in the deadtime deck's fb_margin_ns.

| Corner | Upper deadtime, vd -20 / 0 / +20 mV (ns) | Feedback margin, vd +20 mV (ns) | Shortest conduction pulse (ns) |
| --- | --- | --- | --- |
| tt | 2.69 / 2.76 / 2.85 | 4.44 | 6.51 |
| ss_hot | 3.87 / 4.00 / 4.14 | 1.95 | 4.84 |
| ss_cold | 4.03 / 4.22 / 4.42 | 1.10 | 4.15 |
| ff_hot | 2.05 / 2.10 / 2.13 | 5.85 | 7.41 |
| ff_cold | 1.91 / 1.95 / 2.00 | 6.05 | 7.53 |

`signoff sim signoff/lifcap.toml deadtime`, 2026-12-23. Over the 16 mismatch
samples at ss_cold and vin/2 + 20 mV the deadtime is 4.36 to 4.46 ns, the
feedback margin 0.97 to 1.50 ns and the shortest pulse 4.06 ns. At ss_cold the
feedback margin is 0.81, 0.50 and 0.04 ns with vd 40, 60 and 85 mV above vin/2,
the last being the keeper's settled step for 100 uA sourced into vd
(keeper_vdstep), so no runt fires anywhere in the keeper's range. With the step
cap halved and reltol 1e-4 the ss_cold run at +20 mV gives 4.44 ns and 1.09 ns,
and the plain chain still fires its runts (-0.13 ns).

In the nesting deck the close margin moved from -0.15 to -0.07 ns at ss_cold,
0.15 to 0.25 ns at ss_hot and 0.20 to 0.23 ns at tt, and the other margins by
0.07 ns or less, from the longer upper deadtime (both runs started unpowered,
2026-12-23).

In the load deck's sign-off run of commit 715d43b at ss_hot, the stack node of the
upper generator's input NAND read 1.96 V (xnoc_hi.xmna1 d-s), where the previous
gate driver's run gave 1.88 V at a sequencer cell. The same run with the step cap
halved and reltol 1e-4 gives 1.89 V, at a skewed stage (xub6n d-s), so the 1.96 V
is numerical.
