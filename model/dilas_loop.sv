`timescale 1ns / 1ps

// Real-number model of the regulator loop around the controller's own RTL.
// C dVOUT/dt = N_on * I_unit(VIN, VOUT) + P_on * I_prop(VIN, VOUT) - I_load, in fixed steps.
module dilas_loop #(
  parameter real STEP_NS = 1.0
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       force_en,
  input  logic [4:0] force_code,
  input  real        vin,
  input  real        iload,
  input  real        vout_start,
  output real        vout,
  output logic       up,
  output logic       cmp_out,
  output logic [15:0] gate_n,
  output logic       prop_n,
  output int         units_on
);

  localparam int MAX_ROWS = 8;
  localparam int MAX_POINTS = 512;

  // characterised at the corner
  real cap_f;
  real vref_v;
  real offset_v;
  real hyst_v;
  real lag_fall_ns;
  real load_floor_v;

  // comparator delay against the input's ramp rate (V/s), falling input then rising input
  real delay_rate [2][MAX_ROWS];
  real delay_ns [2][MAX_ROWS];
  int  delays [2];

  // current tables of one array unit (0) and of the proportional group (1): rows of VIN, each on
  // the same uniform VOUT grid
  real row_vin [2][MAX_ROWS];
  real table_a [2][MAX_ROWS][MAX_POINTS];
  int  rows [2];
  int  columns [2];
  int  points;
  real vout_first;
  real vout_step;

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

  // parameter file
  task automatic read_params(input string path);
    int fd;
    int found;
    string key;
    real a, b, c;
    int which;
    int edge_index;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "dilas_loop: cannot open %s", path);

    cap_f = -1;
    vref_v = -1;
    offset_v = 1e9;
    hyst_v = -1;
    lag_fall_ns = -1;
    load_floor_v = 0.2;
    delays[0] = 0;
    delays[1] = 0;
    rows = '{0, 0};
    columns = '{0, 0};
    points = 0;

    while (!$feof(fd)) begin
      found = $fscanf(fd, "%s", key);
      if (found != 1) break;
      if (key.substr(0, 0) == "#") begin
        void'($fgets(key, fd));
        continue;
      end
      if (key == "unit" || key == "prop") begin
        which = key == "prop";
        if ($fscanf(fd, "%f %f %f", a, b, c) != 3) $fatal(1, "dilas_loop: bad %s line in %s", key, path);
        if (rows[which] == 0 || a != row_vin[which][rows[which] - 1]) begin
          if (rows[which] > 0 && columns[which] != points)
            $fatal(1, "dilas_loop: %s row at %g V has %0d points, not %0d", key, row_vin[which][rows[which] - 1],
                   columns[which], points);
          if (rows[which] == MAX_ROWS) $fatal(1, "dilas_loop: more than %0d VIN rows of %s", MAX_ROWS, key);
          if (rows[which] > 0 && a <= row_vin[which][rows[which] - 1]) $fatal(1, "dilas_loop: VIN rows must rise");
          row_vin[which][rows[which]] = a;
          rows[which]++;
          columns[which] = 0;
        end
        if (columns[which] == MAX_POINTS) $fatal(1, "dilas_loop: more than %0d VOUT points", MAX_POINTS);
        if (which == 0 && rows[0] == 1) begin
          if (columns[0] == 0) vout_first = b;
          if (columns[0] == 1) vout_step = b - vout_first;
          points = columns[0] + 1;
        end
        if (columns[which] > 0 && (b - (vout_first + columns[which] * vout_step)) ** 2 > 1e-12)
          $fatal(1, "dilas_loop: VOUT grid not uniform at %g V", b);
        table_a[which][rows[which] - 1][columns[which]] = c;
        columns[which]++;
      end else if (key == "delay_fall" || key == "delay_rise") begin
        edge_index = key == "delay_rise";
        if ($fscanf(fd, "%f %f", a, b) != 2) $fatal(1, "dilas_loop: bad %s line in %s", key, path);
        if (delays[edge_index] == MAX_ROWS) $fatal(1, "dilas_loop: more than %0d %s lines", MAX_ROWS, key);
        if (a <= 0 || b <= 0) $fatal(1, "dilas_loop: %s needs a positive rate and delay", key);
        if (delays[edge_index] > 0 && a <= delay_rate[edge_index][delays[edge_index] - 1])
          $fatal(1, "dilas_loop: %s rates must rise", key);
        delay_rate[edge_index][delays[edge_index]] = a;
        delay_ns[edge_index][delays[edge_index]] = b;
        delays[edge_index]++;
      end else begin
        if ($fscanf(fd, "%f", a) != 1) $fatal(1, "dilas_loop: no value for %s", key);
        if (key == "cap_f") cap_f = a;
        else if (key == "vref_v") vref_v = a;
        else if (key == "offset_v") offset_v = a;
        else if (key == "hyst_v") hyst_v = a;
        else if (key == "lag_fall_ns") lag_fall_ns = a;
        else if (key == "load_floor_v") load_floor_v = a;
        else $fatal(1, "dilas_loop: unknown parameter %s", key);
      end
    end
    $fclose(fd);

    for (int t = 0; t < 2; t++)
      if (rows[t] > 0 && columns[t] != points) $fatal(1, "dilas_loop: last VIN row has %0d points, not %0d", columns[t], points);
    if (cap_f <= 0 || vref_v <= 0 || offset_v > 1 || hyst_v < 0 || lag_fall_ns < 0 || delays[0] == 0 || delays[1] == 0)
      $fatal(1, "dilas_loop: %s lacks a parameter or holds a bad one", path);
    if (rows[0] < 2 || points < 2 || vout_step <= 0) $fatal(1, "dilas_loop: %s needs two VIN rows of unit current", path);
    if (rows[1] != rows[0]) $fatal(1, "dilas_loop: %s needs the proportional group's current at each VIN of the unit's", path);
    for (int r = 0; r < rows[0]; r++)
      if (row_vin[1][r] != row_vin[0][r]) $fatal(1, "dilas_loop: the group's VIN rows differ from the unit's");
  endtask

  // current of one unit (0) or of the group (1), bilinear in VIN and VOUT
  function automatic real current(input int which, input real supply, input real output_v);
    int row;
    int index;
    real along;
    real across;
    real low;
    real high;

    if (supply < row_vin[which][0] - 1e-3 || supply > row_vin[which][rows[which] - 1] + 1e-3)
      $fatal(1, "dilas_loop: VIN %g V outside the characterised %g to %g V", supply, row_vin[which][0],
             row_vin[which][rows[which] - 1]);
    row = 0;
    while (row < rows[which] - 2 && supply > row_vin[which][row + 1]) row++;
    across = (supply - row_vin[which][row]) / (row_vin[which][row + 1] - row_vin[which][row]);
    if (across < 0) across = 0;
    if (across > 1) across = 1;

    along = (output_v - vout_first) / vout_step;
    if (along < 0) along = 0;
    if (along > points - 1) along = points - 1;
    index = int'($floor(along));
    if (index > points - 2) index = points - 2;
    along = along - index;

    low = table_a[which][row][index] + along * (table_a[which][row][index + 1] - table_a[which][row][index]);
    high = table_a[which][row + 1][index] + along * (table_a[which][row + 1][index + 1] - table_a[which][row + 1][index]);
    return low + across * (high - low);
  endfunction

  // delay at a ramp rate, log-log between the characterised rates and held beyond them
  function automatic real delay_at(input int edge_index, input real rate);
    int i;
    real share;

    if (rate <= delay_rate[edge_index][0] || delays[edge_index] == 1) return delay_ns[edge_index][0];
    if (rate >= delay_rate[edge_index][delays[edge_index] - 1]) return delay_ns[edge_index][delays[edge_index] - 1];
    i = 0;
    while (rate > delay_rate[edge_index][i + 1]) i++;
    share = $ln(rate / delay_rate[edge_index][i]) / $ln(delay_rate[edge_index][i + 1] / delay_rate[edge_index][i]);
    return $exp($ln(delay_ns[edge_index][i]) + share * $ln(delay_ns[edge_index][i + 1] / delay_ns[edge_index][i]));
  endfunction

  function automatic int ones(input logic [15:0] gates_n);
    ones = 0;
    for (int i = 0; i < 16; i++) ones += !gates_n[i];
  endfunction

  string params_path;
  real load_now;
  real settle_ns;
  real wait_ns;
  real delay_scale;
  real last_vout;
  real sensed;
  real lag_ns;
  logic decision;
  logic started;

  initial begin
    if (!$value$plusargs("model_params=%s", params_path)) $fatal(1, "dilas_loop: no +model_params=FILE");
    read_params(params_path);

    // for the study of delay limits alone
    delay_scale = 1.0;
    void'($value$plusargs("delay_scale=%f", delay_scale));
    started = 1'b0;
  end

  // output node and comparator, one fixed step at a time
  // The comparator decides at its trip points and its output follows after the delay taken at
  // the ramp rate of that moment. An excursion shorter than the delay is lost, as in the core.
  // The falling decision sees VOUT through a first-order lag that follows a rise at once, so a
  // fall that comes soon after the comparator last switched is decided sooner than a long ramp
  // from rest, as in the core; the tabled delay less the lag follows the decision.
  always #(STEP_NS) begin
    // the start level is taken at the first step, once the testbench has set it
    if (!started) begin
      vout = vout_start;
      sensed = vout_start;
      lag_ns = delay_scale * lag_fall_ns;
      decision = vout < vref_v + offset_v;
      up = decision;
      settle_ns = 0;
      wait_ns = 0;
      started = 1'b1;
    end

    units_on = ones(gate_n);
    load_now = iload * ((vout > load_floor_v) ? 1.0 : ((vout > 0) ? vout / load_floor_v : 0.0));
    last_vout = vout;
    vout += (units_on * current(0, vin, vout) + (prop_n ? 0.0 : current(1, vin, vout)) - load_now)
            * STEP_NS * 1e-9 / cap_f;

    if (vout < sensed && lag_ns > STEP_NS) sensed += (vout - sensed) * STEP_NS / lag_ns;
    else sensed = vout;

    if (!decision && sensed < vref_v + offset_v - hyst_v / 2) begin
      decision = 1'b1;
      wait_ns = delay_scale * (delay_at(0, (last_vout - vout) / (STEP_NS * 1e-9)) - lag_fall_ns);
    end
    if (decision && vout > vref_v + offset_v + hyst_v / 2) begin
      decision = 1'b0;
      wait_ns = delay_scale * delay_at(1, (vout - last_vout) / (STEP_NS * 1e-9));
    end

    if (decision == up) settle_ns = 0;
    else begin
      settle_ns += STEP_NS;
      if (settle_ns >= wait_ns) begin
        up = decision;
        settle_ns = 0;
      end
    end
  end

endmodule
