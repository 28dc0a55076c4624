* dilas_cap
.subckt dilas_cap VOUT VSS
* eight 113 um squares, 25.6 pF each at nominal (2 fF/um2 on the grown plate)
xc1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=113 l=113
xc2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=113 l=113
xc3 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=113 l=113
xc4 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=113 l=113
xc5 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=113 l=113
xc6 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=113 l=113
xc7 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=113 l=113
xc8 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=113 l=113
.ends dilas_cap
