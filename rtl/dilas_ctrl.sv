module dilas_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        force_en,
  input  logic [4:0]  force_code,
  input  logic        up,
  output logic [15:0] gate_n,
  output logic [1:0]  prop_n,
  output logic        cmp_out
);

  logic [1:0]  reset_sync;
  logic        released;
  logic        fall_sample;
  logic        rise_sample;
  logic [15:0] code;
  logic [15:0] forced;
  logic        step_up;
  logic        step_down;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign released = reset_sync[1];

  // comparator samples
  // up is asynchronous to clk. Each sample is used only at the next rising
  // edge, so it has at least half a clock to settle before it reaches code.
  always_ff @(negedge clk)
    fall_sample <= up;

  always_ff @(posedge clk)
    rise_sample <= up;

  // thermometer register with hold rule
  assign step_up   =  fall_sample &  rise_sample;
  assign step_down = ~fall_sample & ~rise_sample;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      code <= '0;
    else if (released && !force_en) begin
      if (step_up)        code <= {code[14:0], 1'b1};
      else if (step_down) code <= {1'b0, code[15:1]};
    end

  // force decoder and mux
  always_comb
    for (int i = 0; i < 16; i++)
      forced[i] = force_code > 5'(i);

  assign gate_n = ~(force_en ? forced : code);

  // proportional pair and test output
  assign prop_n  = {2{~(up & released & ~force_en)}};
  assign cmp_out = up & force_en;

endmodule
