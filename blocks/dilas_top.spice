* dilas_top

* The synthesised controller is included here rather than listed as a cell, because a listed
* parent would hide the extracted layout of the kit cells inside it.
.include build/ctrl/dilas_ctrl.spice

.subckt dilas_top VIN VSS VOUT VREF CLK RST_N FORCE_EN FORCE_CODE0 FORCE_CODE1 FORCE_CODE2
+ FORCE_CODE3 FORCE_CODE4 CMP_OUT

xcore VIN VSS VREF VOUT_SENSE UP dilas_core

xctrl VIN VSS CLK RST_N FORCE_EN FORCE_CODE0 FORCE_CODE1 FORCE_CODE2 FORCE_CODE3 FORCE_CODE4 UP
+ GATE_N0 GATE_N1 GATE_N2 GATE_N3 GATE_N4 GATE_N5 GATE_N6 GATE_N7
+ GATE_N8 GATE_N9 GATE_N10 GATE_N11 GATE_N12 GATE_N13 GATE_N14 GATE_N15
+ PROP_N CMP_OUT dilas_ctrl

xpass VIN VOUT GATE_N0 GATE_N1 GATE_N2 GATE_N3 GATE_N4 GATE_N5 GATE_N6 GATE_N7
+ GATE_N8 GATE_N9 GATE_N10 GATE_N11 GATE_N12 GATE_N13 GATE_N14 GATE_N15
+ PROP_N dilas_pass

xcap VOUT VSS dilas_cap

* estimated wire loads
* sense line from the capacitor to the comparator, about 300 um of met2
rsense VOUT VOUT_SENSE 2
csense VOUT_SENSE VSS 30f
* comparator output across to the controller, about 100 um
cup UP VSS 10f
* gate lines from the controller to the pass array, about 150 um each
cg0 GATE_N0 VSS 15f
cg1 GATE_N1 VSS 15f
cg2 GATE_N2 VSS 15f
cg3 GATE_N3 VSS 15f
cg4 GATE_N4 VSS 15f
cg5 GATE_N5 VSS 15f
cg6 GATE_N6 VSS 15f
cg7 GATE_N7 VSS 15f
cg8 GATE_N8 VSS 15f
cg9 GATE_N9 VSS 15f
cg10 GATE_N10 VSS 15f
cg11 GATE_N11 VSS 15f
cg12 GATE_N12 VSS 15f
cg13 GATE_N13 VSS 15f
cg14 GATE_N14 VSS 15f
cg15 GATE_N15 VSS 15f
cp PROP_N VSS 15f
.ends dilas_top
