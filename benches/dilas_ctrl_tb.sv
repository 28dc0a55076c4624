`timescale 1ns / 1ps

module dilas_ctrl_tb;

  // bands of the mean VOUT and undershoot rows
  localparam real NEAR_V = 0.06;
  localparam real UNDERSHOOT_V = 0.2;
  localparam real FULL_STEP_LOW_V = 0.8;

  logic clk = 1'b1;
  logic rst_n = 1'b1;
  logic force_en = 1'b0;
  logic [4:0] force_code = '0;
  real vin = 1.8;
  real iload = 0;
  real vout_start = 1.2;
  real vout;
  logic up;
  logic cmp_out;
  logic [15:0] gate_n;
  logic prop_n;
  int units_on;

  dilas_loop dut (.*);

  // 5 MHz
  // The edges sit half a model step off the model's 1 ns grid, so that no edge meets a
  // change of up and the samples taken here and in the controller are the same.
  initial begin
    #0.5;
    forever #100 clk = ~clk;
  end

  // bookkeeping of cases
  string case_name = "start";
  string case_note;
  int case_errors;
  int failures = 0;
  bit checking = 0;

  task automatic flag(input string what);
    if (!checking) return;
    if (case_errors == 0) case_note = $sformatf("%s at %0.1f ns", what, $realtime);
    case_errors++;
  endtask

  task automatic begin_case(input string name);
    checking = 1;
    case_name = name;
    case_errors = 0;
    case_note = "";
  endtask

  task automatic end_case;
    if (case_errors == 0)
      $display("case %s: pass", case_name);
    else begin
      if (case_errors > 1) $display("case %s: fail (%s, %0d errors in all)", case_name, case_note, case_errors);
      else $display("case %s: fail (%s)", case_name, case_note);
      failures++;
    end
  endtask

  function automatic logic [15:0] thermometer(input int units);
    for (int i = 0; i < 16; i++) thermometer[i] = i < units;
  endfunction

  function automatic int code_now();
    code_now = 0;
    for (int i = 0; i < 16; i++) code_now += gate_n[i] === 1'b0;
  endfunction

  // reference of the controller, from the rule alone
  logic fall_seen;
  logic rise_seen;
  int sync_edges = 0;
  int expected = 0;
  int last_code = 0;
  int code_moves = 0;
  bit starting_seen = 1;
  int divider_seen = 0;
  int steps_asked = 0;
  int code_clocks = 0;
  int soft_clocks = 0;
  int code_clocks_checked = 0;
  logic released_seen;

  assign released_seen = rst_n === 1'b1 && sync_edges >= 2;

  task automatic clear_reference;
    expected = 0;
    sync_edges = 0;
    starting_seen = 1;
    divider_seen = 0;
  endtask

  always @(negedge rst_n) clear_reference();

  // soft start climb: 32 clocks to the first unit, 8 to the second, 4 to each later one
  function automatic bit climb_due(input int code, input int count);
    int period;
    period = code >= 2 ? 4 : (code == 1 ? 8 : 32);
    return count % period == period - 1;
  endfunction

  // the register's and the divider's gated clocks
  always @(posedge dut.ctrl.code_clk) code_clocks++;
  always @(posedge dut.ctrl.soft_clk) if (rst_n === 1'b1) soft_clocks++;

  always @(negedge clk) fall_seen = up;

  always @(posedge clk) begin
    bit step_up, step_down, advance;
    advance = 0;
    if (rst_n !== 1'b1)
      clear_reference();
    else begin
      step_up = fall_seen === 1'b1 && rise_seen === 1'b1;
      step_down = fall_seen === 1'b0 && rise_seen === 1'b0;
      if (released_seen && force_en === 1'b0) begin
        if ((fall_seen ^ rise_seen) === 1'bx) flag("unknown comparator sample");
        else if (step_up && expected < 16 && (!starting_seen || climb_due(expected, divider_seen))) begin
          expected++;
          advance = 1;
        end else if (step_down && expected > 0) begin
          expected--;
          advance = 1;
        end
      end
      if (starting_seen && force_en === 1'b0) begin
        if (sync_edges >= 1 && !step_up) starting_seen = 0;
        divider_seen = (divider_seen + 1) % 32;
      end
      steps_asked += advance;
      if (sync_edges < 2) sync_edges++;
    end
    rise_seen = up;

    // the register at every rising edge
    #0.2;
    if (force_en === 1'b0) begin
      if ((^gate_n) === 1'bx) flag($sformatf("gate_n %b unknown", gate_n));
      else if (gate_n !== ~thermometer(code_now())) flag($sformatf("gate_n %b not thermometer", gate_n));
      else if (code_now() != expected) flag($sformatf("code %0d, rule gives %0d", code_now(), expected));
      if (rst_n === 1'b1) begin
        if ((code_clocks != code_clocks_checked) != (code_now() != last_code))
          flag($sformatf("register clocked %0d times for a move from %0d to %0d", code_clocks - code_clocks_checked,
                         last_code, code_now()));
      end
      if (code_now() != last_code) code_moves++;
      last_code = code_now();
    end
    code_clocks_checked = code_clocks;
  end

  // outputs between the edges, twice a model step
  initial begin
    #0.25;
    forever begin
      if (prop_n !== ~(up & released_seen & ~force_en))
        flag($sformatf("prop_n %b with up %b, released %b, force_en %b", prop_n, up, released_seen, force_en));
      if (cmp_out !== (up & force_en))
        flag($sformatf("cmp_out %b with up %b, force_en %b", cmp_out, up, force_en));
      if (force_en === 1'b1 && gate_n !== ~thermometer(force_code > 16 ? 16 : force_code))
        flag($sformatf("gate_n %b with force_code %0d", gate_n, force_code));
      if (force_en === 1'b0 && gate_n !== ~thermometer(expected))
        flag($sformatf("gate_n %b, rule gives code %0d", gate_n, expected));
      #0.5;
    end
  end

  // stimulus helpers, all off the model's grid
  real vref;

  // A case that went wrong leaves the reference apart from the register, so checking stops
  // until reset has brought both back to code 0.
  task automatic reset_now();
    checking = 0;
    @(posedge clk) #50;
    rst_n = 1'b0;
    force_en = 1'b0;
    #0.1 checking = 1;
  endtask

  // reset and release, leaving the soft start to run
  task automatic release_from(input real start_v, input real load_a);
    reset_now();
    iload = load_a;
    dut.vout = start_v;
    repeat (2) @(posedge clk);
    #50 rst_n = 1'b1;
  endtask

  // reset, release with no load and wait for the soft start to end
  task automatic restart(input real start_v);
    int waited;
    release_from(start_v, 0);
    repeat (3) @(posedge clk);
    waited = 0;
    while (starting_seen && waited < 20) begin
      @(posedge clk);
      waited++;
    end
    #50;
    if (starting_seen) flag("soft start still running 20 clocks after a release with no load");
  endtask

  task automatic ramp_load(input real to_a, input int steps_ns);
    real from_a;
    from_a = iload;
    for (int i = 1; i <= steps_ns; i++) #1 iload = from_a + (to_a - from_a) * i / steps_ns;
  endtask

  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
    #50;
  endtask

  // mean and extremes of VOUT and the mean code over a whole number of clocks
  real mean_v, low_v, high_v, mean_code;

  task automatic window(input int count);
    real sum_v, sum_code;
    sum_v = 0;
    sum_code = 0;
    low_v = 1e9;
    high_v = -1e9;
    for (int i = 0; i < count * 200; i++) begin
      #1;
      sum_v += vout;
      sum_code += code_now();
      if (vout < low_v) low_v = vout;
      if (vout > high_v) high_v = vout;
    end
    mean_v = sum_v / (count * 200);
    mean_code = sum_code / (count * 200);
  endtask

  task automatic check_settled(input string when);
    window(20);
    if (mean_v < vref - NEAR_V || mean_v > vref + NEAR_V)
      flag($sformatf("%s mean VOUT %.4f V, VREF %.4f V", when, mean_v, vref));
  endtask

  // longest run of single steps in one direction, one at every edge, over the next count edges
  int steps_run;

  task automatic follow_steps(input int direction, input int count);
    int previous, now_code, run;
    steps_run = 0;
    run = 0;
    @(posedge clk) #0.5;
    previous = code_now();
    repeat (count) begin
      @(posedge clk) #0.5;
      now_code = code_now();
      if (now_code == previous + direction) run++;
      else run = 0;
      if (run > steps_run) steps_run = run;
      previous = now_code;
    end
  endtask

  task automatic override_up(input logic value);
    if (value) force dut.up = 1'b1;
    else force dut.up = 1'b0;
  endtask

  // from 50 ns after a rising edge to 50 ns after the next one
  task automatic drive_up(input logic before_fall, input logic before_rise, input int count);
    repeat (count) begin
      override_up(before_fall);
      @(negedge clk) #50 override_up(before_rise);
      @(posedge clk) #50;
    end
  endtask

  task automatic expect_prop(input logic value, input string when);
    if (prop_n !== value) flag($sformatf("prop_n %b %s", prop_n, when));
  endtask

  // sequence of cases
  real full_load;
  int start_code;
  int moves;
  logic seen_low, seen_high;

  initial begin
    @(posedge clk) #50;
    // four times what the array and the proportional group give at VREF
    vref = dut.vref_v;
    full_load = 4 * (16 * dut.current(0, vin, vref) + dut.current(1, vin, vref));

    begin_case("run_up");
    restart(vref);
    iload = 200e-6;
    follow_steps(1, 20);
    if (steps_run < 3) flag($sformatf("longest climb of single steps %0d clocks", steps_run));
    clocks(40);
    check_settled("after the climb");
    if (mean_code < 1) flag($sformatf("mean code %.2f at 200 uA", mean_code));
    end_case();

    begin_case("run_down");
    restart(vref);
    iload = 200e-6;
    clocks(40);
    start_code = code_now();
    if (start_code < 3) flag($sformatf("code %0d at 200 uA, too low to descend", start_code));
    iload = 10e-6;
    follow_steps(-1, 20);
    if (steps_run < 3) flag($sformatf("longest descent of single steps %0d clocks", steps_run));
    clocks(60);
    check_settled("after the descent");
    if (mean_code >= start_code) flag($sformatf("mean code %.2f at 10 uA from %0d", mean_code, start_code));
    end_case();

    begin_case("saturate_16");
    restart(vref);
    iload = full_load;
    clocks(40);
    if (code_now() != 16) flag($sformatf("code %0d after 40 clocks at %.0f uA", code_now(), full_load * 1e6));
    moves = code_moves;
    seen_low = 0;
    repeat (20) begin
      clocks(1);
      if (up !== 1'b1) seen_low = 1;
    end
    if (seen_low) flag("up fell at full load");
    if (code_moves != moves || gate_n !== 16'h0000) flag($sformatf("gate_n %b after 20 clocks held at 16", gate_n));
    end_case();

    begin_case("saturate_0");
    restart(vref);
    iload = 200e-6;
    clocks(30);
    start_code = code_now();
    if (start_code < 3) flag($sformatf("code %0d at 200 uA, too low to descend", start_code));
    iload = 0;
    dut.vout = 1.5;
    clocks(40);
    if (code_now() != 0) flag($sformatf("code %0d after 40 clocks from 1.5 V with no load", code_now()));
    moves = code_moves;
    seen_high = 0;
    repeat (20) begin
      clocks(1);
      if (up !== 1'b0) seen_high = 1;
    end
    if (seen_high) flag("up rose with no load");
    if (code_moves != moves || gate_n !== 16'hffff || prop_n !== 1'b1)
      flag($sformatf("gate_n %b, prop_n %b after 20 clocks held at 0", gate_n, prop_n));
    end_case();

    // up is overridden so that the two samples of each clock differ
    begin_case("hold_alternate");
    restart(vref);
    drive_up(1, 1, 6);
    drive_up(1, 0, 2);
    moves = code_moves;
    start_code = code_now();
    drive_up(1, 0, 8);
    if (code_moves != moves) flag($sformatf("code moved %0d times from %0d, up high at falling edges only", code_moves - moves, start_code));
    drive_up(0, 1, 2);
    moves = code_moves;
    start_code = code_now();
    drive_up(0, 1, 8);
    if (code_moves != moves) flag($sformatf("code moved %0d times from %0d, up high at rising edges only", code_moves - moves, start_code));
    release dut.up;
    end_case();

    // agreeing samples move the register at every edge
    begin_case("agree_moves");
    restart(vref);
    drive_up(1, 0, 4);
    drive_up(1, 1, 1);
    start_code = code_now();
    drive_up(1, 1, 4);
    if (code_now() != start_code + 4) flag($sformatf("code %0d after 4 clocks of up from %0d", code_now(), start_code));
    drive_up(0, 0, 1);
    start_code = code_now();
    drive_up(0, 0, 3);
    if (code_now() != start_code - 3) flag($sformatf("code %0d after 3 clocks of down from %0d", code_now(), start_code));
    release dut.up;
    end_case();

    // a reversal waits only for its two samples to agree
    begin_case("every_edge");
    restart(vref);
    drive_up(1, 0, 3);
    drive_up(1, 1, 1);
    start_code = code_now();
    moves = code_moves;
    drive_up(1, 1, 12);
    if (code_now() != start_code + 12 || code_moves - moves != 12)
      flag($sformatf("%0d moves to code %0d in 12 agreeing edges from %0d", code_moves - moves, code_now(), start_code));
    start_code = code_now();
    drive_up(0, 0, 1);
    if (code_now() != start_code) flag($sformatf("code %0d on disagreeing samples, from %0d", code_now(), start_code));
    drive_up(0, 0, 1);
    if (code_now() != start_code - 1) flag($sformatf("code %0d on the first agreeing edge down, from %0d", code_now(), start_code));
    drive_up(0, 0, 1);
    if (code_now() != start_code - 2) flag($sformatf("code %0d on the second agreeing edge down, from %0d", code_now(), start_code));
    release dut.up;
    end_case();

    // up held high from the release, so that both samples agree at every edge
    begin_case("soft_climb");
    override_up(1);
    release_from(vref, 0);
    begin
      int edge_count, last_seen;
      int climbs [$];
      last_seen = 0;
      for (edge_count = 1; edge_count <= 52; edge_count++) begin
        @(posedge clk) #0.5;
        if (code_now() != last_seen) climbs.push_back(edge_count);
        last_seen = code_now();
      end
      if (climbs.size() != 5 || climbs[0] != 32 || climbs[1] != 40 || climbs[2] != 44 || climbs[3] != 48 || climbs[4] != 52) begin
        string listed;
        listed = "";
        foreach (climbs[i]) listed = {listed, $sformatf(" %0d", climbs[i])};
        flag($sformatf("climbs at edges%s after the release, not 32, 40, 44, 48 and 52", listed));
      end
    end
    if (!starting_seen) flag("soft start ended with up held high");
    // a disagreeing pair, VOUT crossing VREF, holds the code and ends the soft start
    start_code = code_now();
    moves = code_moves;
    drive_up(1, 0, 2);
    if (code_moves != moves) flag($sformatf("code moved from %0d with disagreeing samples in the soft start", start_code));
    if (starting_seen) flag("soft start still running after a disagreeing pair");
    override_up(1);
    clocks(6);
    if (code_now() != start_code + 5) flag($sformatf("code %0d 6 clocks after agreement returned, from %0d", code_now(), start_code));
    release dut.up;
    end_case();

    begin_case("soft_end");
    override_up(1);
    release_from(vref, 0);
    clocks(45);
    start_code = code_now();
    if (start_code < 2) flag($sformatf("code %0d 45 clocks into the soft start", start_code));
    // one pair agreeing on down ends it, and the register then runs at the normal rate
    // (the pair is the rise sample of one edge and the fall sample before the next)
    drive_up(1, 0, 2);
    drive_up(0, 1, 2);
    if (starting_seen) flag("soft start still running after a pair agreeing on down");
    if (code_now() != start_code - 1) flag($sformatf("code %0d after the pair agreeing on down, from %0d", code_now(), start_code));
    start_code = code_now();
    drive_up(1, 1, 8);
    if (code_now() != start_code + 8) flag($sformatf("code %0d after 8 agreeing edges up in normal mode, from %0d", code_now(), start_code));
    release dut.up;
    end_case();

    begin_case("soft_test_mode");
    override_up(1);
    release_from(vref, 0);
    clocks(34);
    start_code = code_now();
    if (start_code != 1) flag($sformatf("code %0d 34 clocks into the soft start, not 1", start_code));
    force_code = 9;
    force_en = 1'b1;
    clocks(20);
    if (gate_n !== ~thermometer(9)) flag($sformatf("gate_n %b with force_code 9 in the soft start", gate_n));
    force_en = 1'b0;
    #0.2;
    if (code_now() != start_code) flag($sformatf("code %0d on leaving test mode, %0d on entering", code_now(), start_code));
    // the divider held too, so the next climb comes 6 edges later
    clocks(5);
    if (code_now() != start_code) flag($sformatf("code %0d 5 clocks after test mode, from %0d", code_now(), start_code));
    clocks(1);
    if (code_now() != start_code + 1) flag($sformatf("code %0d 6 clocks after test mode, from %0d", code_now(), start_code));
    if (!starting_seen) flag("soft start ended in test mode");
    release dut.up;
    end_case();

    begin_case("soft_from_0v");
    release_from(0.0, 10e-6);
    begin
      real peak_v;
      int waited;
      peak_v = 0;
      waited = 0;
      while (starting_seen && waited < 400) begin
        clocks(1);
        waited++;
        if (vout > peak_v) peak_v = vout;
      end
      if (starting_seen) flag("soft start still running 400 clocks after a release from 0 V at 10 uA");
      repeat (100) begin
        clocks(1);
        if (vout > peak_v) peak_v = vout;
      end
      if (peak_v > vref + 0.1) flag($sformatf("peak %.3f V after a release from 0 V at 10 uA", peak_v));
    end
    check_settled("after the soft start from 0 V");
    end_case();

    // the register's clock gate against the rule, in normal mode and in the soft start
    begin_case("gate_random");
    restart(vref);
    begin
      int seed, asked, clocked, moved_before, soft_before;
      seed = 7;
      asked = steps_asked;
      clocked = code_clocks;
      moved_before = code_moves;
      soft_before = soft_clocks;
      repeat (200) drive_up($urandom(seed) % 2, $urandom(seed) % 2, 1);
      if (steps_asked - asked == 0) flag("no step asked for in 200 random edges");
      if (code_moves - moved_before != steps_asked - asked || code_clocks - clocked != steps_asked - asked)
        flag($sformatf("%0d steps asked, %0d moves, %0d register clocks", steps_asked - asked,
                       code_moves - moved_before, code_clocks - clocked));
      if (soft_clocks != soft_before) flag($sformatf("divider clocked %0d times after the soft start", soft_clocks - soft_before));
      release dut.up;
      override_up(1);
      release_from(vref, 0);
      clocks(36);
      asked = steps_asked;
      clocked = code_clocks;
      moved_before = code_moves;
      repeat (100) drive_up(1, $urandom(seed) % 4 != 0, 1);
      if (code_moves - moved_before != steps_asked - asked || code_clocks - clocked != steps_asked - asked)
        flag($sformatf("in the soft start %0d steps asked, %0d moves, %0d register clocks", steps_asked - asked,
                       code_moves - moved_before, code_clocks - clocked));
    end
    release dut.up;
    end_case();

    begin_case("load_step");
    restart(vref);
    ramp_load(20e-6, 4000);
    clocks(30);
    window(20);
    begin
      real before_v, before_code;
      before_v = mean_v;
      before_code = mean_code;
      ramp_load(60e-6, 50);
      window(20);
      if (before_v - low_v > UNDERSHOOT_V) flag($sformatf("undershoot %.1f mV", (before_v - low_v) * 1e3));
      clocks(30);
      check_settled("after the step");
      if (mean_code <= before_code) flag($sformatf("mean code %.2f at 60 uA, %.2f at 20 uA", mean_code, before_code));
    end
    end_case();

    // the whole load range with 50 ns edges: the register climbs at every edge
    begin_case("full_step");
    restart(vref);
    ramp_load(10e-6, 4000);
    clocks(30);
    ramp_load(200e-6, 50);
    fork
      follow_steps(1, 12);
      window(16);
    join
    if (steps_run < 4) flag($sformatf("longest climb of single steps %0d clocks after the step", steps_run));
    if (low_v < FULL_STEP_LOW_V) flag($sformatf("VOUT down to %.3f V after the step", low_v));
    clocks(30);
    check_settled("after the step to 200 uA");
    ramp_load(10e-6, 50);
    clocks(60);
    check_settled("after the step back to 10 uA");
    end_case();

    begin_case("reset_mid_run");
    restart(vref);
    ramp_load(100e-6, 1000);
    clocks(40);
    start_code = code_now();
    if (start_code == 0) flag("code 0 before reset, nothing to clear");
    rst_n = 1'b0;
    #0.2;
    if (gate_n !== 16'hffff) flag($sformatf("gate_n %b just after reset", gate_n));
    expect_prop(1'b1, "just after reset");
    seen_high = 0;
    repeat (3) begin
      clocks(1);
      if (up === 1'b1) seen_high = 1;
      if (gate_n !== 16'hffff) flag($sformatf("gate_n %b in reset", gate_n));
      expect_prop(1'b1, "in reset");
    end
    if (!seen_high) flag("up never high in reset, the gate untested");
    rst_n = 1'b1;
    @(posedge clk) #1;
    expect_prop(1'b1, "one edge after release");
    if (gate_n !== 16'hffff) flag($sformatf("gate_n %b one edge after release", gate_n));
    @(posedge clk) #1;
    expect_prop(~up, "two edges after release");
    if (gate_n !== 16'hffff) flag($sformatf("gate_n %b two edges after release", gate_n));
    clocks(29);
    // at 100 uA the proportional group may bring VOUT back to VREF and end the soft start sooner
    if (starting_seen && code_now() != 0) flag($sformatf("code %0d 31 clocks after release, before the soft start's first unit", code_now()));
    clocks(219);
    if (starting_seen) flag("soft start still running 250 clocks after the reset at 100 uA");
    check_settled("after the restart");
    if (mean_code < 1) flag($sformatf("mean code %.2f at 100 uA after the restart", mean_code));
    end_case();

    begin_case("test_mode");
    restart(vref);
    ramp_load(100e-6, 1000);
    clocks(40);
    start_code = code_now();
    if (start_code == 0) flag("code 0 before test mode, nothing to hold");
    seen_low = 0;
    seen_high = 0;
    force_code = 16;
    force_en = 1'b1;
    for (int step = 0; step < 4; step++) begin
      force_code = (step % 2) ? 0 : 16;
      repeat (2000) begin
        #1;
        if (cmp_out === 1'b1) seen_high = 1;
        if (cmp_out === 1'b0) seen_low = 1;
      end
    end
    force_code = 5;
    clocks(5);
    if (!seen_low || !seen_high) flag("cmp_out did not follow the comparator both ways");
    force_en = 1'b0;
    #0.2;
    if (code_now() != start_code) flag($sformatf("code %0d on leaving test mode, %0d on entering", code_now(), start_code));
    clocks(60);
    check_settled("after test mode");
    end_case();

    begin_case("force_code_high");
    force_en = 1'b1;
    for (int value = 0; value < 32; value++) begin
      force_code = value;
      #1;
      if (gate_n !== ~thermometer(value > 16 ? 16 : value))
        flag($sformatf("gate_n %b with force_code %0d", gate_n, value));
    end
    force_en = 1'b0;
    end_case();

    begin_case("prop_gate");
    reset_now();
    override_up(1);
    #1 expect_prop(1'b1, "in reset with up high");
    clocks(2);
    rst_n = 1'b1;
    #1 expect_prop(1'b1, "on release with up high");
    @(posedge clk) #1 expect_prop(1'b1, "one edge after release with up high");
    @(posedge clk) #1 expect_prop(1'b0, "two edges after release with up high");
    #50 override_up(0);
    #0.2 expect_prop(1'b1, "with up low");
    #10 override_up(1);
    #0.2 expect_prop(1'b0, "with up high again");
    #10 force_en = 1'b1;
    #0.2 expect_prop(1'b1, "in test mode with up high");
    #10 force_en = 1'b0;
    #0.2 expect_prop(1'b0, "after test mode with up high");
    #10 rst_n = 1'b0;
    #0.2 expect_prop(1'b1, "at reset with up high");
    release dut.up;
    end_case();

    $display("failures = %0d", failures);
    $finish(0);
  end

  // the run is bounded in simulated time
  initial begin
    #2e6;
    $fatal(1, "dilas_ctrl_tb: stuck in case %s", case_name);
  end

endmodule
