# Level shifter

## Restore current too high

The first DC restore pulled each bridge node down through a single 0.42/8 nfet. The
bridge then carried about 7 uA from vd to ground whenever clk_sw was static, which
alone takes a third of the power-down budget. Two 0.42/20 nfets in series bring it
to 1.4 uA at tt. The latch pull-ups went from 0.42/8 to 0.42/20 so that this weaker
restore still wins against them: a latch started in the wrong state is set to
clk_sw in 0.27 us with clk_sw static (block run at 3.6 V, tt).

## Pull-up length above the model's range

A pull-up of L = 30 um was tried first. ngspice stops with "could not find a valid
modelname", because the kit's pfet_01v8 bins end at L = 20 um. The pull-ups use
20 um.

## Floating node in the restore pull-down

The restore pull-down was two 0.42/20 nfets in series, both gated by the clock.
With the clock low both are off and the node between them has no DC path, so the
operating point of the whole circuit left it at 22.5 V, which the stress
measurement reported in the first load run at tt. The lower device's gate is now
tied to vd: it is always on and acts as the second half of the long channel, so
the node sits at ground whenever the switch above it is off.

## No valid model for 0.42/20 at the slow corner

The first runs at ss_hot and ss_cold stopped before the operating point: BSIM4
rejects the ss bin of both nfet_01v8 and pfet_01v8 at W = 0.42 um, L = 20 um
(Pclm negative). Every size in the design was then checked for a valid model at
ss, tt and ff, and only that one failed. The latch pull-ups and the restore
pull-downs are now 0.5/20, which keeps their ratio.

## Restore node pushed above vd by a long channel

With a 0.5/20 nfet next to the restore node f1, the whole-circuit load run at tt
reported 2.41 V from f1 to the substrate, and the nesting deck at ss_hot showed
f1 0.8 V above vd after every rising clk_sw edge, where the pfet junction clamped
it. The overshoot followed the device length: 0.5/20 gave 2.37 V, 0.42/4 gave
2.11 V, 0.42/1 gave 1.70 V (vd = 1.5 V). The quasi-static model moves all of a
20 um channel's charge at once, which a real channel that long could not do. The
current limit is now 1 Mohm of res_xhigh_po under a minimum switch, and f1 stays
within 0.08 V of vd after start-up at ss_hot.

## Restore barely stronger than the latch pull-up

With 1 Mohm under the restore switch, the restore sank 0.90 uA from a wrong latch
node held at the middle of the upper domain, while the 0.5/20 pull-up sourced
0.71 uA into it (ff_cold). The block bench driver_restore holds x at
(vin + vd)/2 and xb at vd with clk_sw low, reads the net current, and repeats with
clk_sw high, where the restore is off, to separate the two.

A stack of three 0.5/20 pull-ups was tried first. It gave ratios of 3.9 to 5.2, but
the whole-circuit nesting bench at tt did not finish in its 10 minutes. A copy run
by hand crawled from the first clock edge on, and without KLU it stopped there with
the time step too small at the bridge nfet. With a single pull-up the same copy ran
its first 0.1 us of switching in 41 s. The pull-up is a single 0.5/20 again, and the restore resistor is now
0.35 x 58 um (0.33 Mohm).

| Corner | Restore (uA) | Pull-up (uA) | Ratio |
| --- | --- | --- | --- |
| tt | 1.78 | 0.44 | 4.0 |
| ss_hot | 1.05 | 0.27 | 3.9 |
| ss_cold | 1.14 | 0.24 | 4.8 |
| ff_hot | 2.61 | 0.71 | 3.7 |
| ff_cold | 2.55 | 0.71 | 3.6 |

Currents from driver_restore at each corner, 2026-12-22.

A latch started in the wrong state with clk_sw low now clears in 0.12 to 0.20 us
(driver_restore, free copy of the cell). The restore conducts on one side whenever
clk_sw is static, so it adds to the power-down current. The powerdown bench at ff_hot gave 12.5 uA
(limit 20) with this restore and the larger switches and buffers of the same
revision, against 9.6 uA for the first-cut circuit.
