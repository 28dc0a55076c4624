`timescale 1ns / 1ps

// Runs the loop model as the loop bench runs the transistors, and prints the mean and ripple
// of VOUT over the window, and when the soft start ended. Plus-arguments (SI units): vin,
// iload, vout_start, load_start, load_rise, rst_release, t_from, t_to, delay_scale, a load
// step (step_at, step_load, back_at, step_edge), and wave=FILE for VOUT, the comparator and
// the units on.
module dilas_loop_tb;

  logic clk = 1'b1;
  logic rst_n = 1'b0;
  logic force_en = 1'b0;
  logic [4:0] force_code = '0;
  real vin = 1.8;
  real iload_final = 100e-6;
  real iload = 0;
  real vout_start = 1.2;
  real load_start = 0;
  real load_rise = 4e-6;
  real rst_release = 300e-9;
  real t_from = 4e-6;
  real t_to = 8e-6;
  real step_at = -1;
  real step_load = 0;
  real back_at = -1;
  real step_edge = 50e-9;
  real vout;
  logic up;
  logic cmp_out;
  logic [15:0] gate_n;
  logic prop_n;
  int units_on;

  dilas_loop dut (.*);

  // 5 MHz, starting high as the bench's clock driver does
  always #100 clk = ~clk;

  string wave_path;
  int wave = 0;
  real sum = 0;
  real low = 1e9;
  real high = -1e9;
  longint count = 0;
  int code;
  int code_low = 99;
  int code_high = -1;
  real now_s;
  real start_end_s = -1;

  // the soft start's end, read inside the controller
  always @(negedge dut.ctrl.starting)
    if (rst_n === 1'b1) start_end_s = $realtime * 1e-9;

  initial begin
    void'($value$plusargs("vin=%f", vin));
    void'($value$plusargs("iload=%f", iload_final));
    void'($value$plusargs("vout_start=%f", vout_start));
    void'($value$plusargs("load_start=%f", load_start));
    void'($value$plusargs("load_rise=%f", load_rise));
    void'($value$plusargs("rst_release=%f", rst_release));
    void'($value$plusargs("t_from=%f", t_from));
    void'($value$plusargs("t_to=%f", t_to));
    void'($value$plusargs("step_at=%f", step_at));
    void'($value$plusargs("step_load=%f", step_load));
    void'($value$plusargs("back_at=%f", back_at));
    void'($value$plusargs("step_edge=%f", step_edge));
    if (t_to <= t_from || load_rise <= 0 || load_start < 0) $fatal(1, "dilas_loop_tb: bad window or load ramp");
    // a step starts from the ramped load, and a step back follows its step
    if (step_at >= 0 && (step_at < load_start + load_rise || step_edge <= 0 || step_load < 0))
      $fatal(1, "dilas_loop_tb: a step needs a positive edge, a load and a start after the ramp");
    if (back_at >= 0 && (step_at < 0 || back_at < step_at + step_edge))
      $fatal(1, "dilas_loop_tb: a step back needs a step before it");
    if ($value$plusargs("wave=%s", wave_path)) begin
      wave = $fopen(wave_path, "w");
      if (wave == 0) $fatal(1, "dilas_loop_tb: cannot write %s", wave_path);
    end

    #(rst_release * 1e9) rst_n = 1'b1;
  end

  function automatic real ramp(input real from_s, input real span_s);
    return (from_s < 0 || now_s < from_s) ? 0.0 : (now_s < from_s + span_s) ? (now_s - from_s) / span_s : 1.0;
  endfunction

  // load ramp, step and window statistics on the model's own step
  always #1 begin
    now_s = $realtime * 1e-9;
    iload = iload_final * ramp(load_start, load_rise)
            + (step_load - iload_final) * (ramp(step_at, step_edge) - ramp(back_at, step_edge));
    if (now_s >= t_from && now_s <= t_to) begin
      sum += vout;
      count++;
      if (vout < low) low = vout;
      if (vout > high) high = vout;
      code = 16 - $countones(gate_n);
      if (code < code_low) code_low = code;
      if (code > code_high) code_high = code;
    end
    if (wave != 0 && $realtime % 5 == 0)
      $fwrite(wave, "%.7e %.6f %0d %0d\n", now_s, vout, up, units_on);
    if (now_s >= t_to) begin
      if (count == 0) $fatal(1, "dilas_loop_tb: empty window");
      $display("model_mean_v = %.6f", sum / count);
      $display("model_ripple_mv = %.4f", (high - low) * 1e3);
      $display("model_code_low = %0d", code_low);
      $display("model_code_high = %0d", code_high);
      $display("model_start_end_us = %.3f", (start_end_s < 0) ? -1.0 : start_end_s * 1e6);
      if (wave != 0) $fclose(wave);
      $finish;
    end
  end

endmodule
