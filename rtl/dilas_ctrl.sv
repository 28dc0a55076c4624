module dilas_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        force_en,
  input  logic [4:0]  force_code,
  input  logic        up,
  output logic [15:0] gate_n,
  output logic        prop_n,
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
  logic        starting;
  logic [4:0]  divider;
  logic        climb_due;
  logic        advance;
  logic        code_clk;
  logic        soft_enable;
  logic        soft_clk;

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

  // thermometer register
  // The register steps at every rising edge where the two samples agree, with
  // no held edge after a move, so that a full-range load step is followed at
  // one unit a clock.
  assign step_up   =  fall_sample &  rise_sample;
  assign step_down = ~fall_sample & ~rise_sample;

  // soft start climb
  // The first unit waits 32 clocks and the second 8, which keeps a start at light load
  // near VREF. Later units come every 4 clocks, for heavy loads.
  assign climb_due = code[1] ? &divider[1:0] : code[0] ? &divider[2:0] : &divider;

  assign advance = released & ~force_en
                 & ((step_up & ~code[15] & (~starting | climb_due)) | (step_down & code[0]));

  // clock gates
  // Each enable comes from flops that change on the rising edge or from the
  // falling-edge sample, and from force_en, which is static in use, so it has
  // settled by the time the gate's latch closes.
  assign soft_enable = starting & ~force_en;

  sky130_fd_sc_hd__dlclkp_1 code_gate (.CLK(clk), .GATE(advance), .GCLK(code_clk));
  sky130_fd_sc_hd__dlclkp_1 soft_gate (.CLK(clk), .GATE(soft_enable), .GCLK(soft_clk));

  // The register is clocked only for a step, so its direction is the falling
  // sample alone.
  always_ff @(posedge code_clk or negedge rst_n)
    if (!rst_n)           code <= '0;
    else if (fall_sample) code <= {code[14:0], 1'b1};
    else                  code <= {1'b0, code[15:1]};

  // The soft start ends at the first pair of samples that does not agree on up,
  // so at VOUT crossing VREF as well as at a pair agreeing on down: a proportional
  // group that carries the load alone keeps the samples apart with no pair on down.
  // It may end one edge before the register is released, so that a start from
  // above VREF ends it at the first pair of samples after the release.
  always_ff @(posedge soft_clk or negedge rst_n)
    if (!rst_n) begin
      starting <= 1'b1;
      divider <= '0;
    end else begin
      starting <= ~(reset_sync[0] & ~step_up);
      divider <= divider + 5'd1;
    end

  // force decoder and mux
  always_comb
    for (int i = 0; i < 16; i++)
      forced[i] = force_code > 5'(i);

  assign gate_n = ~(force_en ? forced : code);

  // proportional group and test output
  assign prop_n  = ~(up & released & ~force_en);
  assign cmp_out = up & force_en;

endmodule
