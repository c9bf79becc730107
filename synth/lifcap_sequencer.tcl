yosys -import

set liberty $::env(SEQUENCER_LIBERTY)
set source $::env(SEQUENCER_SOURCE)
set output $::env(SEQUENCER_NETLIST)

read_liberty -lib $liberty
read_slang -D SYNTHESIS --top lifcap_sequencer $source
hierarchy -check -top lifcap_sequencer
synth -top lifcap_sequencer -flatten

# no cell with three or more pfets in series
# The node between two series pfets has about 0.1 um2 of diffusion, and while
# the pfets on both sides are off, gate edges push it outside the rails. The
# deep stacks hold the most such nodes (2.3 V across an o32ai_1 in the load deck
# at tt).
set deep_stacks {a2111o a2111oi a211o a211oi a221o a221oi a222oi a311o a311oi fa
    nor3 nor3b nor4 nor4b nor4bb o311a o311ai o31a o31ai o32a o32ai o41a o41ai
    or3 or3b or4 or4b or4bb}
set dont_use {-dont_use sky130_fd_sc_hd__lpflow_*}
foreach family $deep_stacks {
    lappend dont_use -dont_use sky130_fd_sc_hd__${family}_*
}

dfflibmap -liberty $liberty
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# constant drivers become tie cells
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets
opt_clean -purge

check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
