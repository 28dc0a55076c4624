`timescale 1ns / 1ps

// One controller for every combination of held inputs, each starting from an unknown state.
// The count is of output bits seen unknown at least once from the first reset on.
module dilas_ctrl_reset_tb;

  localparam int CODES = 6;
  localparam int RUNS = 2 * 3 * 2 * CODES;
  localparam int BITS = 18;
  localparam logic [CODES*5-1:0] CODE_VALUES = {5'd31, 5'd17, 5'd16, 5'd9, 5'd1, 5'd0};

  // 5 MHz, and a second clock that starts only after the first reset
  logic clk_free = 1'b0;
  logic clk_gated = 1'b0;
  logic gate_open = 1'b0;
  logic rst_n = 1'b1;
  logic up_toggling = 1'b0;

  initial forever #100 clk_free = ~clk_free;
  always @(clk_free) clk_gated = gate_open ? clk_free : 1'b0;
  initial forever #65 up_toggling = ~up_toggling;

  logic [BITS-1:0] outputs [RUNS];
  bit watching = 0;
  bit unknown_seen [RUNS][BITS];

  for (genvar run = 0; run < RUNS; run++) begin : dut
    localparam int CLOCK_MODE = run / (3 * 2 * CODES);
    localparam int UP_MODE = (run / (2 * CODES)) % 3;
    localparam int FORCE_MODE = (run / CODES) % 2;
    localparam int CODE_INDEX = run % CODES;

    wire clk = CLOCK_MODE ? clk_gated : clk_free;
    wire up = UP_MODE == 2 ? up_toggling : UP_MODE[0];
    wire force_en = FORCE_MODE[0];
    wire [4:0] force_code = CODE_VALUES[CODE_INDEX*5 +: 5];
    wire [15:0] gate_n;
    wire prop_n;
    wire cmp_out;

    dilas_ctrl ctrl (
      .clk(clk),
      .rst_n(rst_n),
      .force_en(force_en),
      .force_code(force_code),
      .up(up),
      .gate_n(gate_n),
      .prop_n(prop_n),
      .cmp_out(cmp_out)
    );

    assign outputs[run] = {cmp_out, prop_n, gate_n};
  end

  // sampled every 10 ns, away from the clock and input edges
  int samples = 0;
  int unknown_before = 0;

  initial begin
    #5.3;
    forever begin
      if (!watching)
        for (int run = 0; run < RUNS; run++)
          if ((^outputs[run]) === 1'bx) unknown_before++;
      if (watching) begin
        for (int run = 0; run < RUNS; run++)
          for (int bit_index = 0; bit_index < BITS; bit_index++)
            if (outputs[run][bit_index] !== 1'b0 && outputs[run][bit_index] !== 1'b1)
              unknown_seen[run][bit_index] = 1;
        samples++;
      end
      #10;
    end
  end

  // first reset from the unknown state, then a short pulse while running
  string level;
  int unknown;

  initial begin
    if (!$value$plusargs("level=%s", level)) $fatal(1, "dilas_ctrl_reset_tb: no +level=NAME");

    #1250.5 rst_n = 1'b0;
    watching = 1;
    #1000 rst_n = 1'b1;
    #700 gate_open = 1'b1;
    #3000 rst_n = 1'b0;
    #30 rst_n = 1'b1;
    #4000;

    if (samples < 800) $fatal(1, "dilas_ctrl_reset_tb: only %0d samples", samples);
    if (unknown_before == 0) $fatal(1, "dilas_ctrl_reset_tb: no output unknown before the first reset, so the start was not unknown");
    unknown = 0;
    for (int run = 0; run < RUNS; run++)
      for (int bit_index = 0; bit_index < BITS; bit_index++)
        if (unknown_seen[run][bit_index]) begin
          if (unknown < 10) $display("%s: run %0d, output bit %0d unknown", level, run, bit_index);
          unknown++;
        end
    $display("%s: %0d unknown of %0d output bits in %0d runs", level, unknown, RUNS * BITS, RUNS);
    $finish(0);
  end

endmodule
