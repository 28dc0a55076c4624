DILAS pass unit current against VOUT at both supply ends and the corner's supply

* Each supply drives three arrays into the same swept VOUT: one with GATE_N0 at 0 V, one with the
* proportional group on alone and one with every unit off, so that one unit's current and the
* group's are each the difference from the last meter.
.param vin_low=1.62 vin_high=1.98

vsweep vout 0 1.2

vlow vin_low 0 {vin_low}
vmid vin_mid 0 {vdd}
vhigh vin_high 0 {vin_high}

* one unit on
xon_low vin_low out_on_low 0 vin_low vin_low vin_low vin_low vin_low vin_low vin_low
+ vin_low vin_low vin_low vin_low vin_low vin_low vin_low vin_low vin_low dilas_pass
xon_mid vin_mid out_on_mid 0 vin_mid vin_mid vin_mid vin_mid vin_mid vin_mid vin_mid
+ vin_mid vin_mid vin_mid vin_mid vin_mid vin_mid vin_mid vin_mid vin_mid dilas_pass
xon_high vin_high out_on_high 0 vin_high vin_high vin_high vin_high vin_high vin_high vin_high
+ vin_high vin_high vin_high vin_high vin_high vin_high vin_high vin_high vin_high dilas_pass

* proportional group on
xprop_low vin_low out_prop_low vin_low vin_low vin_low vin_low vin_low vin_low vin_low vin_low
+ vin_low vin_low vin_low vin_low vin_low vin_low vin_low vin_low 0 dilas_pass
xprop_mid vin_mid out_prop_mid vin_mid vin_mid vin_mid vin_mid vin_mid vin_mid vin_mid vin_mid
+ vin_mid vin_mid vin_mid vin_mid vin_mid vin_mid vin_mid vin_mid 0 dilas_pass
xprop_high vin_high out_prop_high vin_high vin_high vin_high vin_high vin_high vin_high vin_high vin_high
+ vin_high vin_high vin_high vin_high vin_high vin_high vin_high vin_high 0 dilas_pass

* every unit off
xoff_low vin_low out_off_low vin_low vin_low vin_low vin_low vin_low vin_low vin_low vin_low
+ vin_low vin_low vin_low vin_low vin_low vin_low vin_low vin_low vin_low dilas_pass
xoff_mid vin_mid out_off_mid vin_mid vin_mid vin_mid vin_mid vin_mid vin_mid vin_mid vin_mid
+ vin_mid vin_mid vin_mid vin_mid vin_mid vin_mid vin_mid vin_mid vin_mid dilas_pass
xoff_high vin_high out_off_high vin_high vin_high vin_high vin_high vin_high vin_high vin_high vin_high
+ vin_high vin_high vin_high vin_high vin_high vin_high vin_high vin_high vin_high dilas_pass

* meters, positive for current out of the array into VOUT
von_low out_on_low vout 0
von_mid out_on_mid vout 0
von_high out_on_high vout 0
vprop_low out_prop_low vout 0
vprop_mid out_prop_mid vout 0
vprop_high out_prop_high vout 0
voff_low out_off_low vout 0
voff_mid out_off_mid vout 0
voff_high out_off_high vout 0

.dc vsweep 0 2.0 0.02

.control
set num_threads=1
run
wrdata unit.txt v(vin_low) i(von_low) i(vprop_low) i(voff_low) v(vin_mid) i(von_mid) i(vprop_mid) i(voff_mid) v(vin_high) i(von_high) i(vprop_high) i(voff_high)
quit
.endc
.end
