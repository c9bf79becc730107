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
