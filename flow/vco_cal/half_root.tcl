# Root buffer of the fout/2 tree

# Move the counter's clock pins from the divider flop onto half_root
# The flop keeps only its own feedback inverter, and fout/2 is created on half_root/X,
# because a generated clock on the flop's own output crashes the tree builder.
set half_net [get_nets half]
set half_sinks {}
foreach pin [get_pins -of_objects $half_net -filter "direction == input"] {
  if {[get_property $pin lib_pin_name] eq "CLK"} {
    lappend half_sinks $pin
  }
}
if {[llength $half_sinks] == 0} {
  error "half_root.tcl: no clock pins on net half"
}

# Insert a buffer that the tree builder takes for netlist logic
# It skips a net driven by one of its own buffers (buf_4 and buf_8) or by a cell that
# timing repair inserted, so the buffer is a buf_2 and is marked as from the netlist.
set root [insert_buffer -buffer_cell sg13g2_buf_2 -net $half_net -load_pins $half_sinks \
  -buffer_name half_root]

# Rename the buffer, which insert_buffer numbers
set root_inst [[ord::get_db_block] findInst [get_full_name $root]]
$root_inst rename half_root
$root_inst setSourceType NETLIST

# Read the constraints again, now with fout/2
source $::env(VCO_CAL_SDC)
