# Sequencer

## Standard-cell stack nodes beyond the rails

The first load and clockstop runs reported 2.6 V (load, tt) and 4.4 V (clockstop,
ff_hot, 3.6 V) between the gate and source of a pfet inside a sequencer cell
(o32ai_1 and nor2b_1). The node was the middle of a pfet stack. The kit's cell
netlists give no junction areas, so such a node has only gate overlap
capacitance: with its stack off, every gate edge moves it, and nothing holds it
between the rails. The cells are now simulated from the kit's own layouts,
extracted with their diffusion and wiring capacitance (`parasitics = "c"`). The
build writes that list of cells from the synthesised netlist
(synth/cell_list.tcl), so it always names exactly the cells in use.

## Counter wrong at a 1 ns step

See the benches note: the transistor-level counter needs a 0.2 ns step cap, or
trtol=1 at a 1 ns cap.
