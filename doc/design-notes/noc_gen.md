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
