# VCO calibration timing

current_design vco_cal
source /opt/signoff/sdc.tcl

# Fastest fout is about 1.33 GHz (code 31, 0.6 V control, ff_hot), so 1.5 GHz keeps a margin
set fout_period 0.667
set ref_period 10.0

# Clocks
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name fout -period $fout_period [get_ports fout]

# Create fout/2 on the buffer after the divider flop
# The flow inserts half_root after floorplanning, so synthesis sees no clock on the counter.
set vco_clocks [get_clocks fout]
if {[llength [get_cells -quiet half_root]]} {
  create_generated_clock -name half -source [get_ports fout] -divide_by 2 [get_pins half_root/X]
  lappend vco_clocks [get_clocks half]
}

# Separate the reference and VCO domains
# window reaches the half domain through two flops, the count is read two reference periods
# after the window closes, and divide clears the half domain asynchronously.
set_clock_groups -name reference_vco -asynchronous -group [get_clocks clk_ref] -group $vco_clocks

# Propagate the built trees
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derate both corners by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive ports as the chip and the benches do
# fout comes from the divider's output inverter (2 um and 4 um) with 20 fF of wire.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports clk_ref]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports en]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports fout]
set_load 0.020 [get_ports fout]

# Load outputs with a kit buffer and 20 fF of wire
set_load 0.022 [get_ports {band[*] hold done}]

# Budget ports against the reference tree
set outside [at_mean_arrival clk_ref]
set_input_delay {*}$outside -max 3.0 [get_ports en]
set_input_delay {*}$outside -min 0.5 [get_ports en]
set_output_delay {*}$outside -max 3.0 [get_ports {band[*] hold done}]
set_output_delay {*}$outside -min 0.0 [get_ports {band[*] hold done}]
