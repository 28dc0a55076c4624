# no clock tree
# The 20 flops sit in a block some 66 um wide and are clocked at 5 MHz, so the
# clock port and any clock gate drive them over their routed nets alone. Every
# clock buffer would draw its switching current from VIN.
set clock_nets {}
foreach net [get_nets -of_objects [all_registers -clock_pins]] {
  lappend clock_nets [get_full_name $net]
}
set_cts_config -skip_nets [lsort -unique $clock_nets]
