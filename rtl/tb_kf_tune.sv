`timescale 1ns/1ps

module tb_kf_tune;

  localparam int SEARCH_LIMIT = 100000;
  localparam real CLOCK_NS = 31.25;

  // parts beyond the slow and fast corners, with room left before code 63 and code 0
  // ss_cold ends near code 56, where a code moves the replica by 2 to 3 %
  localparam real SLOW_PART = 0.95;
  localparam real FAST_PART = 1.1;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en;
  logic       start;
  logic       track;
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
  int tt;
  int ss_cold;
  int ff_hot;
  int count_number;
  int repeated_windows;
  logic [7:0] counted [16];
  real count_error;
  real count_error_max;
  int edges_mark;
  int step_edges;
  int wrong_steps;
  realtime busy_time;
  real startup_us;
  int startup_periods;
  int busy_rises = 0;
  int enable_rises = 0;
  int lowest_counted;
  int highest_counted;
  int corners [3];
  int shifts [8] = '{-4, -3, -2, -1, 1, 2, 3, 4};

  always #(CLOCK_NS / 2.0) clk = ~clk;

  kf_tune dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .en       (en),
    .start    (start),
    .track    (track),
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

  // every count against the table, and 8 settling and 16 counted periods a step
  always @(posedge dut.gated_clock)
    if (dut.state == dut.COUNT && dut.rising && dut.periods == 15 && dut.clocks_next != 12'hfff
        && en === 1'b1) begin
      for (int index = 0; index < count_number && index < 16; index++)
        if (counted[index] === {trim, code})
          repeated_windows++;
      if (count_number < 16)
        counted[count_number] = {trim, code};
      count_number++;
      if (int'(code) < lowest_counted)
        lowest_counted = code;
      if (int'(code) > highest_counted)
        highest_counted = code;
      count_error = dut.clocks_next - table_count(code, trim);
      if (count_error < 0.0)
        count_error = -count_error;
      if (count_error > count_error_max)
        count_error_max = count_error;

      // an edge still in the synchroniser when the first wait ends falls in the first step
      step_edges = replica.edges - edges_mark;
      edges_mark = replica.edges;
      if (!(step_edges == 24 || (count_number == 1 && step_edges == 23)))
        wrong_steps++;
    end

  always @(posedge busy) begin
    busy_time = $realtime;
    busy_rises++;
  end

  always @(posedge repl_en)
    enable_rises++;

  always @(dut.state)
    if (dut.state == dut.SETTLE && startup_periods < 0) begin
      startup_us = ($realtime - busy_time) / 1000.0;
      startup_periods = replica.edges;
      edges_mark = replica.edges;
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

  // expected result from the table and the rule of the search, never from kf_tune's own code
  // a replica that does not run counts as slow, as a saturated count does
  function automatic real table_count(input int trial_code, input int trial_trim);
    real frequency;
    frequency = replica.frequency_mhz(trial_code, trial_trim);
    return frequency > 0.0 ? 16.0 * 1000.0 / CLOCK_NS / frequency : 1.0e9;
  endfunction

  function automatic bit slow_at(input int trial_code, input int trial_trim);
    return table_count(trial_code, trial_trim) > dut.THRESHOLD;
  endfunction

  // a count may be one clock off the table, so a decision whose count lies
  // within one clock of the threshold may go either way
  function automatic bit undecided(input int trial_code, input int trial_trim);
    real distance;
    distance = table_count(trial_code, trial_trim) - dut.THRESHOLD;
    return distance <= 1.0 && distance >= -1.0;
  endfunction

  // trim as the two decisions at code 32 take it
  function automatic int trim_rule();
    int upper;
    upper = slow_at(32, 2) ? 2 : 0;
    return upper + (slow_at(32, upper + 1) ? 1 : 0);
  endfunction

  function automatic bit trim_possible(input int trial_trim);
    int upper;
    upper = trial_trim & 2;
    return (slow_at(32, 2) == (upper != 0) || undecided(32, 2))
           && (slow_at(32, upper + 1) == trial_trim[0] || undecided(32, upper + 1));
  endfunction

  // the last slow code at that trim
  function automatic int code_rule(input int trial_trim);
    int last;
    last = 0;
    for (int c = 1; c < 64; c++)
      if (slow_at(c, trial_trim))
        last = c;
    return last;
  endfunction

  // or its neighbour where the count at the boundary is undecided
  function automatic int code_lowest(input int trial_trim);
    int last;
    last = code_rule(trial_trim);
    return last > 0 && undecided(last, trial_trim) ? last - 1 : last;
  endfunction

  function automatic int code_highest(input int trial_trim);
    int last;
    last = code_rule(trial_trim);
    return last < 63 && undecided(last + 1, trial_trim) ? last + 1 : last;
  endfunction

  function automatic bit result_right();
    if ($isunknown(code) || $isunknown(trim) || !trim_possible(trim))
      return 1'b0;
    return code >= code_lowest(trim) && code <= code_highest(trim);
  endfunction

  function automatic string expectation();
    int trim_expected;
    trim_expected = trim_rule();
    expectation = $sformatf("expected trim %b code %0d", trim_expected[1:0], code_rule(trim_expected));
    if (code_lowest(trim_expected) != code_highest(trim_expected))
      expectation = {expectation, $sformatf(" (%0d to %0d)", code_lowest(trim_expected),
                                            code_highest(trim_expected))};
    for (int t = 0; t < 4; t++)
      if (t != trim_expected && trim_possible(t))
        expectation = {expectation, $sformatf(" or trim %b code %0d to %0d", t[1:0], code_lowest(t),
                                              code_highest(t))};
  endfunction

  function automatic string found();
    return $sformatf("found trim %b code %0d", trim, code);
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

  task automatic use_part(input int corner, input real part);
    replica.corner = corner;
    replica.part = part;
  endtask

  task automatic search(output bit ok, output int clocks);
    bit started;
    bit ended;
    pulse_start(started);
    wait_end(ended, clocks);
    ok = started && ended;
  endtask

  // the part whose crossing at that trim lies half a code above the code
  function automatic real crossing_part(input int corner, input int trial_trim, input int trial_code);
    int kept_corner;
    real kept_part;
    real frequency;
    kept_corner = replica.corner;
    kept_part = replica.part;
    replica.corner = corner;
    replica.part = 1.0;
    frequency = (replica.frequency_mhz(trial_code, trial_trim)
                 + replica.frequency_mhz(trial_code + 1, trial_trim)) / 2.0;
    replica.corner = kept_corner;
    replica.part = kept_part;
    return 16.0 * 1000.0 / CLOCK_NS / dut.THRESHOLD / frequency;
  endfunction

  // the trim's own count at code 32 decides bit 5, so trim 00 alone counts a window for it
  task automatic good_search(input string name, input int corner, input real part,
                             input int trim_required, output bit ok, output int clocks);
    string expected;
    string margin;
    bit room;
    bit ran;
    int windows;
    use_part(corner, part);
    expected = expectation();
    room = code_lowest(trim_rule()) >= 1 && code_highest(trim_rule()) <= 62;
    margin = "";
    if (!room)
      margin = ", no room before code 0 or 63";
    count_number = 0;
    repeated_windows = 0;
    count_error_max = 0.0;
    wrong_steps = 0;
    startup_periods = -1;
    search(ran, clocks);
    windows = trim === 2'b00 ? 8 : 7;
    ok = ran && room && done === 1'b1 && err === 1'b0 && result_right()
         && count_number == windows && repeated_windows == 0 && count_error_max <= 1.0 && wrong_steps == 0
         && startup_us >= 24.0 && startup_periods >= 16
         && (trim_required < 0 || trim === trim_required[1:0]);
    report(name, ok, $sformatf({"table %s x %0.3f, %s, %s, done %b err %b%s, %0.1f us, first wait %0.1f us ",
                                "and %0d periods, %0d windows of %0d, %0d repeated, ",
                                "counts within %0.2f clocks of the table, %0d steps off 8 and 16 periods"},
                               replica.corner_names[corner], part, expected, found(), done, err,
                               margin, clocks * CLOCK_NS / 1000.0, startup_us, startup_periods,
                               count_number, windows, repeated_windows, count_error_max, wrong_steps));
  endtask

  task automatic failed_search(input real part, output bit ok, output int clocks,
                               output string detail);
    logic [5:0] code_before;
    logic [1:0] trim_before;
    bit ran;
    code_before = code;
    trim_before = trim;
    use_part(tt, part);
    search(ran, clocks);
    ok = ran && err === 1'b1 && done === 1'b0 && code === code_before && trim === trim_before;
    detail = $sformatf("%s, before code %0d trim %b, %0d clocks", outputs(), code_before,
                       trim_before, clocks);
  endtask

  task automatic pulse_track(output bit started);
    next_clock();
    track = 1'b1;
    next_clock();
    track = 1'b0;
    started = busy === 1'b1 && repl_en === 1'b1 && done === 1'b0 && err === 1'b0;
  endtask

  task automatic retune(output bit ok, output int clocks);
    bit started;
    bit ended;
    pulse_track(started);
    wait_end(ended, clocks);
    ok = started && ended;
  endtask

  task automatic clear_windows();
    count_number = 0;
    repeated_windows = 0;
    count_error_max = 0.0;
    wrong_steps = 0;
    startup_periods = -1;
    lowest_counted = 64;
    highest_counted = -1;
  endtask

  // the setting that a retune starts from, searched on the unshifted table
  task automatic held_search(input int corner, input real part, output bit ok);
    bit ran;
    int clocks;
    use_part(corner, part);
    replica.shift = 0.0;
    search(ran, clocks);
    ok = ran && done === 1'b1 && err === 1'b0 && result_right();
  endtask

  function automatic string shift_text(input int shift);
    string sign;
    sign = shift > 0 ? "+" : "";
    return $sformatf("%s%0d", sign, shift);
  endfunction

  // the retune ends on the last slow code at the held trim, as a code-only search at that trim would
  function automatic string retune_expectation(input int held_trim);
    retune_expectation = $sformatf("expected code %0d", code_rule(held_trim));
    if (code_lowest(held_trim) != code_highest(held_trim))
      retune_expectation = {retune_expectation, $sformatf(" (%0d to %0d)", code_lowest(held_trim),
                                                          code_highest(held_trim))};
  endfunction

  // a retune ends on codes 1 to 62 within four codes of the held code, and raises err otherwise
  function automatic bit reachable(input int held, input int candidate);
    return candidate >= 1 && candidate <= 62 && candidate >= held - 4 && candidate <= held + 4;
  endfunction

  // the held code's window and one a move, and going up the first fast code's as well
  function automatic int retune_windows(input int held, input int result);
    return result >= held ? result - held + 2 : held - result + 1;
  endfunction

  // a retune from the unshifted search, then a full search on the same shifted table,
  // which may take another trim and is compared by frequency within one code's step
  task automatic shifted_retune(input int corner, input int shift);
    string name;
    string expected;
    string comparison;
    int held;
    logic [1:0] held_trim;
    int lowest;
    int highest;
    int result;
    int windows;
    int counted_windows;
    int clocks;
    int search_clocks;
    bit windows_ok;
    logic retune_done;
    logic retune_err;
    bit held_ok;
    bit ran;
    bit searched;
    bit done_possible;
    bit err_possible;
    bit ended_ok;
    bit compared;
    real retune_mhz;
    real search_mhz;
    real step_mhz;

    name = shift < 0 ? "minus" : "plus";
    name = $sformatf("retune_%s_%s_%0d", replica.corner_names[corner], name, shift < 0 ? -shift : shift);
    held_search(corner, 1.0, held_ok);
    held = code;
    held_trim = trim;

    // retune
    replica.shift = shift;
    expected = retune_expectation(held_trim);
    lowest = code_lowest(held_trim);
    highest = code_highest(held_trim);
    done_possible = 1'b0;
    err_possible = 1'b0;
    for (int c = lowest; c <= highest; c++)
      if (reachable(held, c))
        done_possible = 1'b1;
      else
        err_possible = 1'b1;
    clear_windows();
    retune(ran, clocks);
    result = code;
    windows = retune_windows(held, result);
    counted_windows = count_number;
    retune_done = done;
    retune_err = err;
    windows_ok = repeated_windows == 0 && count_error_max <= 1.0 && wrong_steps == 0 && startup_us >= 24.0
                 && startup_periods >= 16;
    if (done === 1'b1)
      ended_ok = done_possible && err === 1'b0 && trim === held_trim && result >= lowest && result <= highest
                 && reachable(held, result) && counted_windows == windows;
    else
      ended_ok = err_possible && err === 1'b1 && done === 1'b0 && result == held && trim === held_trim;

    // full search on the shifted table
    search(searched, search_clocks);
    searched = searched && done === 1'b1 && err === 1'b0 && result_right();
    retune_mhz = replica.frequency_mhz(result, held_trim);
    search_mhz = replica.frequency_mhz(code, trim);
    step_mhz = replica.frequency_mhz(result + 1, held_trim) - retune_mhz;
    compared = ended_ok && searched && search_mhz - retune_mhz <= step_mhz
               && retune_mhz - search_mhz <= step_mhz;
    if (ended_ok && retune_err === 1'b1)
      compared = searched;
    comparison = $sformatf("full search trim %b code %0d, %0.2f %% from the retune, one code %0.2f %%",
                           trim, code,
                           100.0 * (search_mhz - retune_mhz) / retune_mhz, 100.0 * step_mhz / retune_mhz);
    replica.shift = 0.0;

    report(name, held_ok && ran && ended_ok && windows_ok && compared,
           $sformatf({"table %s shift %s, held trim %b code %0d, %s, found code %0d trim %b, ",
                      "done %b err %b, %0d windows of %0d, steps and counts %s, %0.1f us, %s"},
                     replica.corner_names[corner], shift_text(shift), held_trim, held, expected, result,
                     held_trim, retune_done, retune_err, counted_windows, windows,
                     windows_ok ? "right" : "wrong", clocks * CLOCK_NS / 1000.0, comparison));
  endtask

  // a retune whose result lies beyond its reach raises err and keeps the held setting
  task automatic failed_retune(input int corner, input real part, input int shift, output bit ok,
                               output string detail);
    string expected;
    int held;
    logic [1:0] held_trim;
    int clocks;
    bit held_ok;
    bit ran;
    bit beyond;
    held_search(corner, part, held_ok);
    held = code;
    held_trim = trim;
    replica.shift = shift;
    expected = retune_expectation(held_trim);
    beyond = 1'b1;
    for (int c = code_lowest(held_trim); c <= code_highest(held_trim); c++)
      if (reachable(held, c))
        beyond = 1'b0;
    clear_windows();
    retune(ran, clocks);
    ok = held_ok && beyond && ran && err === 1'b1 && done === 1'b0 && code == held && trim === held_trim;
    detail = $sformatf({"table %s x %0.3f shift %s, held trim %b code %0d, %s, %s, ",
                        "%0d windows on codes %0d to %0d, %0.1f us"},
                       replica.corner_names[corner], part, shift_text(shift), held_trim, held, expected,
                       outputs(), count_number, lowest_counted, highest_counted, clocks * CLOCK_NS / 1000.0);
    replica.shift = 0.0;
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
    logic [5:0] code_before;
    logic [1:0] trim_before;
    string detail;
    string table_path;
    string problem;

    // nonblocking, so the reset edge at time zero reaches every process
    rst_n <= 1'b0;
    en = 1'b0;
    start = 1'b0;
    track = 1'b0;

    // replica table
    if (!$value$plusargs("table=%s", table_path))
      problem = "no table given";
    else
      replica.load(table_path, problem);
    tt = replica.corner_index("tt");
    ss_cold = replica.corner_index("ss_cold");
    ff_hot = replica.corner_index("ff_hot");
    corners = '{tt, ss_cold, ff_hot};
    if (problem == "" && (tt < 0 || ss_cold < 0 || ff_hot < 0))
      problem = "the table lacks one of the corners tt, ss_cold and ff_hot";
    if (problem == "")
      detail = $sformatf("%s, %0d codes a trim value, threshold %0d", table_path, replica.code_count,
                         dut.THRESHOLD);
    else
      detail = problem;
    report("table", problem == "", detail);
    if (problem != "") begin
      $display("failures = %0d", failures);
      $fatal(1, "the replica table cannot be used");
    end

    // reset
    use_part(tt, 0.97);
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

    // track with no setting held, after the aborted search and again after a reset
    begin
      bit aborted_refused;
      bit reset_refused;
      bit unchanged;
      bit released;
      bit err_before_reset;
      int rises;
      int enable_rises_before;
      rises = busy_rises;
      enable_rises_before = enable_rises;
      code_before = code;
      trim_before = trim;
      next_clock();
      track = 1'b1;
      next_clock();
      aborted_refused = err === 1'b1 && done === 1'b0 && busy === 1'b0 && repl_en === 1'b0;
      wait_clocks(100);
      track = 1'b0;
      wait_clocks(3);
      toggles = gate_toggles;
      wait_clocks(100);
      released = gate_toggles == toggles;

      rst_n = 1'b0;
      next_clock();
      rst_n = 1'b1;
      wait_clocks(3);
      err_before_reset = err;
      next_clock();
      track = 1'b1;
      next_clock();
      reset_refused = err_before_reset === 1'b0 && err === 1'b1 && done === 1'b0 && busy === 1'b0
                      && repl_en === 1'b0;
      wait_clocks(100);
      track = 1'b0;
      wait_clocks(3);
      toggles = gate_toggles;
      wait_clocks(100);
      released = released && gate_toggles == toggles;
      unchanged = code === code_before && trim === trim_before && busy === 1'b0 && repl_en === 1'b0
                  && busy_rises == rises && enable_rises == enable_rises_before;
      report("refused", aborted_refused && reset_refused && unchanged && released,
             $sformatf({"track with no setting held raises err on its first edge and leaves busy and ",
                        "repl_en low, after the aborted search %b, after a reset (err %b before) %b, ",
                        "%s, %0d busy and %0d repl_en rises, gated clock stopped after track fell %b"},
                       aborted_refused, err_before_reset, reset_refused, outputs(), busy_rises - rises,
                       enable_rises - enable_rises_before, released));
    end

    // each corner's table
    toggles = gate_toggles;
    good_search("tt", tt, 1.0, -1, ok, clocks);
    search_toggles = gate_toggles - toggles;

    // clock gate
    wait_clocks(10);
    toggles = gate_toggles;
    wait_clocks(1000);
    idle_after_search = gate_toggles - toggles;
    begin
      int retune_clocks;
      int retune_toggles;
      int idle_after_retune;
      toggles = gate_toggles;
      retune(ran, retune_clocks);
      retune_toggles = gate_toggles - toggles;
      wait_clocks(10);
      toggles = gate_toggles;
      wait_clocks(1000);
      idle_after_retune = gate_toggles - toggles;
      report("clock_gate", idle_after_reset == 0 && idle_after_search == 0 && idle_after_retune == 0
             && search_toggles >= 2 * clocks && search_toggles <= 2 * clocks + 20
             && ran && done === 1'b1 && retune_toggles >= 2 * retune_clocks
             && retune_toggles <= 2 * retune_clocks + 20,
             $sformatf({"gated clock toggles idle %0d after reset, %0d after a search and %0d after ",
                        "a retune, %0d in a search of %0d clocks, %0d in a retune of %0d clocks"},
                       idle_after_reset, idle_after_search, idle_after_retune, search_toggles, clocks,
                       retune_toggles, retune_clocks));
    end

    // start rule
    begin
      bit asleep_ok;
      bit held_ok;
      bit released_ok;
      bit rearm_ok;
      use_part(tt, 0.97);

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
      held_ok = held_ok && done === 1'b1 && result_right();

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

    good_search("ss_cold", ss_cold, 1.0, -1, ok, clocks);
    good_search("ff_hot", ff_hot, 1.0, -1, ok, clocks);

    // slow part, the fully trimmed end
    good_search("slow", ss_cold, SLOW_PART, 3, ok, clocks);

    // a fast typical part whose trim 01 crosses at code 36
    good_search("trim01", tt, crossing_part(tt, 1, 36), 1, ok, clocks);

    // a slow typical part whose trim 10 crosses at code 36
    good_search("trim10", tt, crossing_part(tt, 2, 36), 2, ok, clocks);

    // ff with passives high, where 10 and 01 at code 32 are fast and trim 00 crosses at code 38
    // bit 5 needs the count at 00 and code 32, since the last trim window (01) was fast
    good_search("ff_passives_high", ff_hot, crossing_part(ff_hot, 0, 38), 0, ok, clocks);

    // dead replica
    replica.dead = 1'b1;
    failed_search(0.97, ok, clocks, detail);
    report("dead", ok && clocks == 4096, detail);
    replica.dead = 1'b0;

    // fast part, the untrimmed end
    good_search("fast", ff_hot, FAST_PART, 0, ok, clocks);

    // sleep while counting at a trial code
    begin
      bit reached;
      bit aborted;
      bit later;
      use_part(tt, 0.97);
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
      search(ran, clocks);
      later = ran && done === 1'b1 && err === 1'b0 && result_right();
      report("sleep", started && reached && counting && aborted && later,
             $sformatf("asleep while counting %b, aborted to code %0d trim %b %b, then %s, %s",
                       counting, code_before, trim_before, aborted, expectation(), found()));
    end

    // saturating counter
    use_part(tt, 0.1);
    saturated_seen = 1'b0;
    search(ran, clocks);
    report("saturating", ran && saturated_seen && trim_rule() == 3 && code_rule(3) == 63
           && code === 6'd63 && trim === 2'b11 && err === 1'b1 && done === 1'b0,
           $sformatf("table tt x 0.10, %s, %s, %s, counter saturated %b, %0.1f us", expectation(), found(),
                     outputs(), saturated_seen, clocks * CLOCK_NS / 1000.0));

    // replica stops after a few steps
    replica.stop_after = 90;
    failed_search(0.97, ok, clocks, detail);
    report("timeout", ok && dut.mask < 8'b0100_0000 && dut.mask > 8'b0000_0001,
           $sformatf("%s, stopped at step mask %b", detail, dut.mask));
    replica.stop_after = -1;

    // retune after a shift of the replica table, from each corner's search
    foreach (corners[index])
      foreach (shifts[step])
        shifted_retune(corners[index], shifts[step]);

    // six codes, beyond the four moves of a retune
    // going up, a slow count at the held code + 5 ends it, and going down a fast count at the held code - 4
    begin
      bit up_ok;
      bit down_ok;
      string up_detail;
      string down_detail;
      failed_retune(tt, 1.0, -6, up_ok, up_detail);
      up_ok = up_ok && count_number == 6 && lowest_counted == code && highest_counted == code + 5;
      failed_retune(tt, 1.0, 6, down_ok, down_detail);
      down_ok = down_ok && count_number == 5 && lowest_counted == code - 4 && highest_counted == code;
      report("retune_far", up_ok && down_ok, $sformatf("%s; %s", up_detail, down_detail));
    end

    // the walk reaches code 63 or code 1, where the rail ends
    begin
      bit top_ok;
      bit bottom_ok;
      string top_detail;
      string bottom_detail;
      failed_retune(ss_cold, crossing_part(ss_cold, 3, 61), -2, top_ok, top_detail);
      top_ok = top_ok && highest_counted == 63 && count_number == 64 - code;
      failed_retune(ff_hot, crossing_part(ff_hot, 0, 2), 2, bottom_ok, bottom_detail);
      bottom_ok = bottom_ok && lowest_counted == 1 && count_number == code;
      report("retune_railed", top_ok && bottom_ok, $sformatf("%s; %s", top_detail, bottom_detail));
    end

    // sleep while counting a window after the first move
    begin
      bit held_ok;
      bit reached;
      bit aborted;
      bit later;
      held_search(tt, 0.97, held_ok);
      code_before = code;
      trim_before = trim;
      replica.shift = -3.0;
      clear_windows();
      pulse_track(started);
      clocks = 0;
      while (!(dut.state == dut.COUNT && count_number >= 1) && clocks < SEARCH_LIMIT) begin
        next_clock();
        clocks++;
      end
      reached = clocks < SEARCH_LIMIT && code != code_before;
      repeat (6)
        @(posedge repl_clk);
      next_clock();
      counting = dut.state == dut.COUNT && code != code_before;
      en = 1'b0;
      wait_clocks(3);
      aborted = busy === 1'b0 && repl_en === 1'b0 && err === 1'b1 && done === 1'b0
                && code === code_before && trim === trim_before;
      wait_clocks(960);
      en = 1'b1;
      replica.shift = 0.0;
      wait_clocks(128);
      search(ran, clocks);
      later = ran && done === 1'b1 && err === 1'b0 && result_right();
      report("retune_sleep", held_ok && started && reached && counting && aborted && later,
             $sformatf("asleep while counting a moved code %b, aborted to code %0d trim %b %b, then %s, %s",
                       counting, code_before, trim_before, aborted, expectation(), found()));
    end

    // replica stops after the first move of a retune
    begin
      bit held_ok;
      held_search(ff_hot, 1.0, held_ok);
      code_before = code;
      trim_before = trim;
      replica.shift = -3.0;
      replica.stop_after = 60;
      clear_windows();
      retune(ran, clocks);
      replica.stop_after = -1;
      replica.shift = 0.0;
      report("retune_timeout", held_ok && ran && err === 1'b1 && done === 1'b0 && code === code_before
             && trim === trim_before && count_number == 1 && highest_counted == code_before,
             $sformatf({"table ff_hot shift -3, replica stopped after 60 periods, %s, ",
                        "before code %0d trim %b, %0d windows, %0d clocks"},
                       outputs(), code_before, trim_before, count_number, clocks));
    end

    // track while a search runs, at its start and in its middle
    begin
      bit alone_ok;
      bit together_ok;
      bit middle_ok;
      bit quiet;
      int rises;
      int windows;
      logic [5:0] code_alone;
      logic [1:0] trim_alone;
      held_search(ff_hot, 1.0, alone_ok);
      code_alone = code;
      trim_alone = trim;
      windows = trim_alone === 2'b00 ? 8 : 7;

      // start and track on one edge, and track held beyond the end
      clear_windows();
      next_clock();
      start = 1'b1;
      track = 1'b1;
      next_clock();
      start = 1'b0;
      started = busy === 1'b1 && code === 6'b100000 && trim === 2'b10;
      wait_end(ended, clocks);
      together_ok = started && ended && done === 1'b1 && err === 1'b0 && code === code_alone
                    && trim === trim_alone && count_number == windows;
      rises = busy_rises;
      wait_clocks(200);
      track = 1'b0;
      wait_clocks(200);
      quiet = busy_rises == rises && busy === 1'b0 && done === 1'b1;

      // track raised and dropped while the search counts
      clear_windows();
      pulse_start(started);
      while (count_number < 3)
        next_clock();
      track = 1'b1;
      wait_clocks(50);
      track = 1'b0;
      wait_end(ended, clocks);
      middle_ok = started && ended && done === 1'b1 && err === 1'b0 && code === code_alone
                  && trim === trim_alone && count_number == windows;
      rises = busy_rises;
      wait_clocks(200);
      quiet = quiet && busy_rises == rises && busy === 1'b0;
      report("track_during_search", alone_ok && together_ok && middle_ok && quiet,
             $sformatf({"table ff_hot x 1.000, %s, alone %s, with start %b, in the middle %b, ",
                        "no retune after %b, %0d windows of %0d"},
                       expectation(), alone_ok ? "right" : "wrong", together_ok, middle_ok, quiet,
                       count_number, windows));
    end

    // start while a retune runs, held beyond its end
    begin
      bit held_ok;
      bit ended_ok;
      bit quiet;
      int held;
      int rises;
      string expected;
      held_search(ff_hot, 1.0, held_ok);
      held = code;
      trim_before = trim;
      replica.shift = -2.0;
      expected = retune_expectation(trim_before);
      clear_windows();
      pulse_track(started);
      while (count_number < 2)
        next_clock();
      start = 1'b1;
      wait_end(ended, clocks);
      ended_ok = started && ended && done === 1'b1 && err === 1'b0 && trim === trim_before
                 && code >= code_lowest(trim_before) && code <= code_highest(trim_before)
                 && count_number == retune_windows(held, code);
      rises = busy_rises;
      wait_clocks(200);
      start = 1'b0;
      wait_clocks(200);
      quiet = busy_rises == rises && busy === 1'b0 && done === 1'b1;
      replica.shift = 0.0;
      report("start_during_retune", held_ok && ended_ok && quiet,
             $sformatf({"table ff_hot shift -2, held code %0d, %s, found code %0d trim %b, %0d windows, ",
                        "no search after %b"},
                       held, expected, code, trim, count_number, quiet));
    end

    report("known", unknown_edges == 0 && known_edges > 0,
           $sformatf("%0d unknown outputs in %0d clock edges after reset", unknown_edges, known_edges));

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #40ms;
    report("watchdog", 1'b0, "bench did not finish");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
