// header in another order than the netlist
module pair(a, y, clk);
  input a;
  output [1:0] y;
  input clk;
endmodule
