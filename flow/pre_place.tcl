# own driver for prop_n[1]
# Synthesis buffers prop_n[1] from prop_n[0], because a SPICE subcircuit cannot
# join two of its ports without a device between them. The buffer is made the
# smallest one and kept, since global placement removes buffers.
set pins [get_pins -of_objects [get_nets {prop_n[1]}] -filter "direction == output"]
set driver [get_cells -of_objects $pins]
if {[llength $driver] != 1} {
  error "prop_n\[1\] has no single driver"
}
replace_cell $driver sky130_fd_sc_hd__buf_1
set_dont_touch $driver
