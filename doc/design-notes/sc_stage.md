# Power stage

## Power-down current from switch leakage

The first powerdown run at ff_hot drew 21.7 uA against 20. Measuring each block's
vin current in the power-down state at ff_hot put 12.0 uA in the core, 5.0 uA in
the keeper and 0.6 uA in the gate driver. In the frozen phase one off switch
stands between vin and vout (S1 of SC1) and one between vout and ground (S3 of
SC1), and a 300 um pfet_01v8 at L = 0.15 um leaks 8.7 uA at ff, 85 C and 1.8 V,
against 0.034 uA at L = 0.18 um (the 100 um nfets leak under 1 nA). S1 and S3, and
the pfets of the last two taper_buffer stages, now use L = 0.18 um. The powerdown
run at ff_hot then gave 9.6 uA, and load efficiency at tt stayed at 75.8 %.

## Switch resistance above its comments

The switches were sized from hand estimates of 14 ohm for the pfets and 8 ohm for
the nfets. The block bench stage_ron puts each switch in its on state behind its
own taper_buffer, with vin, vd = vin/2 and vout = vin/2 - 70 mV from the bench,
and reads the resistance from two operating points at +0.1 and -0.1 mA. It gave
16.0, 9.2, 17.1 and 9.4 ohm for S1 to S4 at tt and 19.9, 12.3, 21.6 and 12.9 ohm at
ss_hot, so Rfsl was 15.7 and 20.3 ohm against 12 and 17. Scr (80 um) gave 132 ohm
at tt and 381 ohm at ss_hot with both plates at vout/2. There its gate sees only
vd and its source sits 0.7 V above its body, so with the two 4 pF plates in series
its time constant (0.26 and 0.76 ns) was as long as its window.

The switches now take S1 and S3 at 480/0.18 um and S2 and S4 at 190 um, near the
width ratio that gives the least gate charge for a given resistance, and the last
taper_buffer stage grows to 24/48 um for the larger gates. Scr is 400 um with a
three-stage driver. The nesting change (see the noc_gen notes) lengthened the upper
deadtime to 2.76 ns at tt and 3.91 ns at ss_hot, which leaves conduction duties of
0.72 and 0.61, so the switches were sized against those duties rather than the 0.82 of
a 1.8 ns deadtime.

| Corner | S1 | S2 | S3 | S4 | Mean | Rfsl | Scr | Scr time constant |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 10.0 | 4.8 | 10.7 | 5.0 | 7.6 | 10.5 | 26 | 0.05 ns |
| ss_hot | 12.5 | 6.5 | 13.5 | 6.8 | 9.8 | 16.1 | 68 | 0.14 ns |
| ss_cold | 12.8 | 5.3 | 14.2 | 5.6 | 9.5 | 16.9 | 181 | 0.36 ns |
| ff_hot | 8.5 | 5.2 | 8.9 | 5.3 | 7.0 | 8.8 | 10 | 0.02 ns |
| ff_cold | 8.2 | 3.7 | 8.6 | 3.7 | 6.0 | 7.5 | 8 | 0.02 ns |

Resistances are in ohm (stage_ron at each corner, 2026-12-22). Rfsl is the mean
switch resistance divided by the conduction duty that the nesting bench gives at
that corner.

Scr at ss_cold stays slow. At 0 C on the slow corner its gate overdrive with the
plates at vout/2 is close to zero, and a time constant of a third of its 0.37 ns
window would take about 1.2 mm, three times the gate charge. At 400 um the plates
share about two thirds of their charge at that corner. This is not met.

The larger gates and Scr cost efficiency. The load bench gave 72.9 % at tt,
73.3 % at ss_hot, 73.6 % at ss_cold and 70.5 % at ff_hot (ff_cold not run), against 75.8 % at tt for the first-cut circuit, so the stretch row
of 75 % at tt is no longer met. No-load input power at tt rose from 1.76 to 2.25 mW.
The width is set by the Rfsl budget at ss_hot with the longer deadtime, so a
smaller switch would win back efficiency only by missing that budget. Scr still
gains 5.4 points at 1 mA in the recycle bench at tt (7.6 points before).
