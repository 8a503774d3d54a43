`timescale 1ns/1ps

module kf_replica_model (
  input  logic       enable,
  input  logic       awake,
  input  logic [5:0] code,
  input  logic [1:0] trim,
  output logic       clock
);

  real part = 1.0;
  real startup_ns = 5000.0;
  real gain [4] = '{0.79, 0.89, 1.00, 1.12};
  real half_period_ns;
  bit  dead = 1'b0;
  int  stop_after = -1;
  int  edges = 0;

  function automatic real frequency_mhz(input int trial_code, input int trial_trim);
    return part * (1.0 + 0.026 * (trial_code - 32)) * gain[trial_trim];
  endfunction

  // the rail collapses in sleep, so the replica runs slow until it is stopped
  always @* begin
    half_period_ns = 500.0 / frequency_mhz(code, trim);
    if (awake !== 1'b1)
      half_period_ns = half_period_ns / 0.3;
  end

  // the header switch stops the oscillation at once when enable falls
  always begin
    clock = 1'b0;
    wait (enable === 1'b1);
    fork : running
      begin
        #(startup_ns);
        edges = 0;
        while (!dead && (stop_after < 0 || edges < stop_after)) begin
          #(half_period_ns);
          clock = 1'b1;
          edges = edges + 1;
          #(half_period_ns);
          clock = 1'b0;
        end
      end
      begin
        wait (enable !== 1'b1);
        disable running;
      end
    join
    clock = 1'b0;
    wait (enable !== 1'b1);
  end

endmodule

module tb_kf_tune;

  localparam int THRESHOLD = 505;
  localparam int SEARCH_LIMIT = 100000;
  localparam real CLOCK_NS = 31.25;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en;
  logic       start;
  logic       repl_clk;
  logic [5:0] code;
  logic [1:0] trim;
  logic       repl_en;
  logic       busy;
  logic       done;
  logic       err;

  int failures = 0;
  int gate_toggles = 0;
  int known_edges = 0;
  int unknown_edges = 0;
  bit watching = 1'b0;
  bit saturated_seen = 1'b0;
  int count_number;
  real count_error;
  real count_error_max;
  realtime busy_time;
  real startup_us;
  int startup_periods;

  always #(CLOCK_NS / 2.0) clk = ~clk;

  kf_tune #(.THRESHOLD(THRESHOLD)) dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .en       (en),
    .start    (start),
    .repl_clk (repl_clk),
    .code     (code),
    .trim     (trim),
    .repl_en  (repl_en),
    .busy     (busy),
    .done     (done),
    .err      (err)
  );

  kf_replica_model replica (
    .enable (repl_en),
    .awake  (en),
    .code   (code),
    .trim   (trim),
    .clock  (repl_clk)
  );

  // monitors
  always @(dut.gated_clock)
    gate_toggles++;

  always @(posedge clk)
    if (dut.clocks === 12'hfff)
      saturated_seen = 1'b1;

  // every count against the table, and the first wait
  always @(posedge dut.gated_clock)
    if (dut.state == dut.COUNT && dut.rising && dut.periods == 15 && dut.clocks_next != 12'hfff
        && en === 1'b1) begin
      count_number++;
      count_error = dut.clocks_next - table_count(code, trim);
      if (count_error < 0.0)
        count_error = -count_error;
      if (count_error > count_error_max)
        count_error_max = count_error;
    end

  always @(posedge busy)
    busy_time = $realtime;

  always @(dut.state)
    if (dut.state == dut.SETTLE && startup_periods < 0) begin
      startup_us = ($realtime - busy_time) / 1000.0;
      startup_periods = replica.edges;
    end

  always @(clk)
    if (watching) begin
      known_edges++;
      if (unknown_outputs())
        unknown_edges++;
    end

  // icarus gives 1 for $isunknown of a concatenation, so the outputs are
  // gathered in one vector first
  function automatic bit unknown_outputs();
    logic [11:0] gathered;
    gathered = {code, trim, repl_en, busy, done, err};
    return $isunknown(gathered);
  endfunction

  function automatic string outputs();
    return $sformatf("code %0d trim %b done %b err %b busy %b repl_en %b",
                     code, trim, done, err, busy, repl_en);
  endfunction

  task automatic report(input string name, input bit ok, input string detail);
    if (!ok)
      failures++;
    $display("%s %s %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  // expected result straight from the replica table
  function automatic real table_count(input int trial_code, input int trial_trim);
    return 16.0 * 1000.0 / CLOCK_NS / replica.frequency_mhz(trial_code, trial_trim);
  endfunction

  function automatic bit slow_at(input int trial_code, input int trial_trim);
    return table_count(trial_code, trial_trim) > THRESHOLD;
  endfunction

  function automatic bit clear_of_threshold(input int trial_code, input int trial_trim);
    real distance;
    distance = table_count(trial_code, trial_trim) - THRESHOLD;
    return distance > 2.0 || distance < -2.0;
  endfunction

  // a count may be one off, so the code may be one step away only where a
  // count that decides it lies within two of the threshold
  task automatic expect_result(output int code_expected, output int trim_expected,
                               output int tolerance);
    bit clear;
    trim_expected = 0;
    clear = 1'b1;
    for (int t = 0; t < 4; t++) begin
      if (slow_at(32, t))
        trim_expected = t;
      clear = clear && clear_of_threshold(32, t);
    end
    code_expected = 0;
    for (int c = 1; c < 64; c++)
      if (slow_at(c, trim_expected))
        code_expected = c;
    for (int c = code_expected; c <= code_expected + 1; c++)
      if (c >= 1 && c <= 63)
        clear = clear && clear_of_threshold(c, trim_expected);
    tolerance = clear ? 0 : 1;
  endtask

  function automatic bit near(input int value, input int target, input int tolerance);
    return value >= target - tolerance && value <= target + tolerance;
  endfunction

  // stimulus changes just after the rising edge of clk
  task automatic next_clock();
    @(posedge clk);
    #2;
  endtask

  task automatic wait_clocks(input int count);
    repeat (count)
      next_clock();
  endtask

  task automatic pulse_start(output bit started);
    next_clock();
    start = 1'b1;
    next_clock();
    start = 1'b0;
    started = busy === 1'b1 && repl_en === 1'b1 && done === 1'b0 && err === 1'b0;
  endtask

  task automatic wait_end(output bit ended, output int clocks);
    clocks = 0;
    while (busy !== 1'b0 && clocks < SEARCH_LIMIT) begin
      next_clock();
      clocks++;
    end
    ended = busy === 1'b0 && repl_en === 1'b0;
  endtask

  task automatic search(input real part, output bit ok, output int clocks);
    bit started;
    bit ended;
    replica.part = part;
    pulse_start(started);
    wait_end(ended, clocks);
    ok = started && ended;
  endtask

  task automatic good_search(input string name, input real part, input int trim_required,
                             input int clocks_low, input int clocks_high, output bit ok);
    int code_expected;
    int trim_expected;
    int tolerance;
    int clocks;
    bit ran;
    replica.part = part;
    expect_result(code_expected, trim_expected, tolerance);
    count_number = 0;
    count_error_max = 0.0;
    startup_periods = -1;
    search(part, ran, clocks);
    ok = ran && done === 1'b1 && err === 1'b0 && trim === trim_expected[1:0]
         && near(code, code_expected, tolerance) && clocks >= clocks_low && clocks <= clocks_high
         && count_number == 8 && count_error_max <= 1.5 && startup_us >= 24.0
         && startup_periods >= 16 && (trim_required < 0 || trim === trim_required[1:0]);
    report(name, ok, $sformatf({"%s, expected code %0d (+/-%0d) trim %b, %0.1f us, ",
                                "first wait %0.1f us and %0d periods, %0d counts within %0.2f of the table"},
                               outputs(), code_expected, tolerance, trim_expected[1:0],
                               clocks * CLOCK_NS / 1000.0, startup_us, startup_periods,
                               count_number, count_error_max));
  endtask

  task automatic failed_search(input real part, output bit ok, output int clocks,
                               output string detail);
    logic [5:0] code_before;
    logic [1:0] trim_before;
    bit ran;
    code_before = code;
    trim_before = trim;
    search(part, ran, clocks);
    ok = ran && err === 1'b1 && done === 1'b0 && code === code_before && trim === trim_before;
    detail = $sformatf("%s, before code %0d trim %b, %0d clocks", outputs(), code_before,
                       trim_before, clocks);
  endtask

  initial begin
    bit ok;
    bit ran;
    bit started;
    bit ended;
    bit values_ok;
    bit counting;
    int clocks;
    int toggles;
    int idle_after_reset;
    int idle_after_search;
    int search_toggles;
    int reset_edges;
    int reset_unknown;
    int code_expected;
    int trim_expected;
    int tolerance;
    logic [5:0] code_before;
    logic [1:0] trim_before;
    string detail;

    // nonblocking, so the reset edge at time zero reaches every process
    rst_n <= 1'b0;
    en = 1'b0;
    start = 1'b0;

    // reset
    reset_edges = 0;
    reset_unknown = 0;
    started = 1'b0;
    values_ok = 1'b0;
    fork
      repeat (1200) begin
        @(clk);
        reset_edges++;
        if (unknown_outputs())
          reset_unknown++;
      end
      begin
        wait_clocks(20);
        rst_n = 1'b1;
        wait_clocks(10);
        values_ok = code === 6'b100000 && trim === 2'b10 && repl_en === 1'b0
                    && busy === 1'b0 && done === 1'b0 && err === 1'b0;
        wait_clocks(20);
        en = 1'b1;
        wait_clocks(100);
        replica.part = 0.97;
        pulse_start(started);
      end
    join

    // sleep ends the search started in the window
    en = 1'b0;
    wait_end(ended, clocks);
    en = 1'b1;
    watching = 1'b1;
    report("reset", reset_unknown == 0 && reset_edges == 1200 && values_ok && started && ended,
           $sformatf("%0d unknown outputs in %0d clock edges, reset values %s",
                     reset_unknown, reset_edges, values_ok ? "right" : "wrong"));

    // idle after reset
    wait_clocks(10);
    toggles = gate_toggles;
    wait_clocks(1000);
    idle_after_reset = gate_toggles - toggles;

    // typical part, a little slow so that the result differs from the reset code
    toggles = gate_toggles;
    good_search("right", 0.97, -1, 5760, 8000, ok);
    search_toggles = gate_toggles - toggles;

    // clock gate
    wait_clocks(10);
    toggles = gate_toggles;
    wait_clocks(1000);
    idle_after_search = gate_toggles - toggles;
    report("clock_gate", idle_after_reset == 0 && idle_after_search == 0 && search_toggles > 12800,
           $sformatf("gated clock toggles idle %0d after reset and %0d after a search, %0d in a search",
                     idle_after_reset, idle_after_search, search_toggles));

    // start rule
    begin
      bit asleep_ok;
      bit held_ok;
      bit released_ok;
      bit rearm_ok;
      replica.part = 0.97;
      expect_result(code_expected, trim_expected, tolerance);

      en = 1'b0;
      start = 1'b1;
      toggles = gate_toggles;
      wait_clocks(100);
      asleep_ok = busy === 1'b0 && gate_toggles == toggles;
      start = 1'b0;
      en = 1'b1;
      wait_clocks(10);

      start = 1'b1;
      next_clock();
      started = busy === 1'b1;
      wait_end(ended, clocks);
      held_ok = started && ended;
      repeat (200) begin
        next_clock();
        if (busy !== 1'b0)
          held_ok = 1'b0;
      end
      held_ok = held_ok && done === 1'b1 && trim === trim_expected[1:0]
                && near(code, code_expected, tolerance);

      start = 1'b0;
      wait_clocks(3);
      toggles = gate_toggles;
      wait_clocks(100);
      released_ok = gate_toggles == toggles && done === 1'b1;

      pulse_start(rearm_ok);
      wait_end(ended, clocks);
      rearm_ok = rearm_ok && ended && done === 1'b1;

      report("start_rule", asleep_ok && held_ok && released_ok && rearm_ok,
             $sformatf("asleep %b, held %b, released %b, rearmed %b",
                       asleep_ok, held_ok, released_ok, rearm_ok));
    end

    // slow part, 0.76 rather than 0.75 keeps every deciding count clear of the threshold
    good_search("slow", 0.76, 3, 6000, 9000, ok);

    // dead replica
    replica.dead = 1'b1;
    failed_search(0.97, ok, clocks, detail);
    report("dead", ok && clocks == 4096, detail);
    replica.dead = 1'b0;

    // fast part
    good_search("fast", 1.3, 0, 5000, 8000, ok);

    // sleep while counting at a trial code
    begin
      bit reached;
      bit aborted;
      bit later;
      replica.part = 0.97;
      code_before = code;
      trim_before = trim;
      pulse_start(started);
      clocks = 0;
      while (!(dut.state == dut.COUNT && dut.mask == 8'b0000_1000) && clocks < SEARCH_LIMIT) begin
        next_clock();
        clocks++;
      end
      reached = clocks < SEARCH_LIMIT;
      repeat (6)
        @(posedge repl_clk);
      next_clock();
      counting = dut.state == dut.COUNT;
      en = 1'b0;
      wait_clocks(3);
      aborted = busy === 1'b0 && repl_en === 1'b0 && err === 1'b1 && done === 1'b0
                && code === code_before && trim === trim_before;
      wait_clocks(960);
      en = 1'b1;
      wait_clocks(128);
      expect_result(code_expected, trim_expected, tolerance);
      search(0.97, ran, clocks);
      later = ran && done === 1'b1 && err === 1'b0 && trim === trim_expected[1:0]
              && near(code, code_expected, tolerance);
      report("sleep", started && reached && counting && aborted && later,
             $sformatf("asleep while counting %b, aborted to code %0d trim %b %b, then %s",
                       counting, code_before, trim_before, aborted, outputs()));
    end

    // saturating counter
    replica.part = 0.1;
    expect_result(code_expected, trim_expected, tolerance);
    saturated_seen = 1'b0;
    search(0.1, ran, clocks);
    report("saturating", ran && saturated_seen && code_expected == 63 && trim_expected == 3
           && code === 6'd63 && trim === 2'b11 && err === 1'b1 && done === 1'b0,
           $sformatf("%s, counter saturated %b, %0.1f us", outputs(), saturated_seen,
                     clocks * CLOCK_NS / 1000.0));

    // replica stops after a few steps
    replica.stop_after = 90;
    failed_search(0.97, ok, clocks, detail);
    report("timeout", ok && dut.mask < 8'b0100_0000 && dut.mask > 8'b0000_0001,
           $sformatf("%s, stopped at step mask %b", detail, dut.mask));
    replica.stop_after = -1;

    report("known", unknown_edges == 0 && known_edges > 0,
           $sformatf("%0d unknown outputs in %0d clock edges after reset", unknown_edges, known_edges));

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #20ms;
    report("watchdog", 1'b0, "bench did not finish");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
