yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/ctrl

# elaborate and map
read_liberty -lib -ignore_miss_dir -setattr blackbox $liberty
read_slang rtl/dilas_ctrl.sv
hierarchy -check -top dilas_ctrl
synth -top dilas_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge

# constants and port aliases
# Outputs that share a net get their own buffer, because a SPICE subcircuit
# can't join two of its ports without a device between them.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert

tee -o $out/stat.txt stat -liberty $liberty
write_json $out/dilas_ctrl.json
write_verilog -noattr $out/dilas_ctrl.v
