yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build/seq

# ELABORATE
read_liberty -lib $liberty
read_slang rtl/gain_sequencer.sv --top gain_sequencer
synth -top gain_sequencer -flatten

# MAP TO THE KIT CELLS
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# Buffer any port that a bare wire would join, so the netlist holds cells only.
insbuf -buf sky130_fd_sc_hd__buf_1 A X
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert
tee -o build/seq/gain_sequencer.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec build/seq/gain_sequencer.v
