yosys -import

set liberty $::env(SEQUENCER_LIBERTY)
set source $::env(SEQUENCER_SOURCE)
set output $::env(SEQUENCER_NETLIST)

read_liberty -lib $liberty
read_slang -D SYNTHESIS --top lifcap_sequencer $source
hierarchy -check -top lifcap_sequencer
synth -top lifcap_sequencer -flatten

dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
opt_clean -purge

# constant drivers become tie cells
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets
opt_clean -purge

check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
