# Sequencer synthesis to sky130_fd_sc_hd

yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output_dir $root/build/sequencer
file mkdir $output_dir

# Read the cell views and the design
# The cells are read as blackboxes so that check sees their pin directions.
read_liberty -lib $liberty
read_slang $root/rtl/sequencer.sv
hierarchy -check -top sequencer
synth -top sequencer -flatten

# Map flip-flops and logic
# The low-power cells stay out, as in the kit's own flow.
dfflibmap -dont_use sky130_fd_sc_hd__lpflow_* -liberty $liberty

# Merge the reset inverters that dfflibmap adds, one per flip-flop
opt_merge

# Run with TMPDIR=/tmp, because abc can hang on the default temporary directory here.
abc -dont_use sky130_fd_sc_hd__lpflow_* -liberty $liberty
opt_clean -purge

# Tie constants and split buses
setundef -zero
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports -format _
opt_clean -purge

# Check and write
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output_dir/sequencer.v
