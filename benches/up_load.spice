* the controller's input cells on up, with the route to them
cup up 0 10f
xsample_rise clk_tie up 0 0 vin vin q_rise sky130_fd_sc_hd__dfxtp_1
xsample_fall clk_tie up 0 0 vin vin q_fall sky130_fd_sc_hd__dfxtp_1
xgate_nand up vin 0 0 vin vin y_nand sky130_fd_sc_hd__nand2_1
xgate_and 0 up 0 0 vin vin y_and sky130_fd_sc_hd__and2_0
rclk clk_tie 0 1k
cq_rise q_rise 0 5f
cq_fall q_fall 0 5f
cy_nand y_nand 0 5f
cy_and y_and 0 5f
