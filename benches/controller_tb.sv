// ------------------------------------------------------------------------------
// controller_tb.sv  controller against the real-number channel model
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

// The parameter file comes in as a macro, because Icarus cannot pass a module
// parameter on to a string parameter of the model.
`ifndef CHANNEL_PARAMS
`define CHANNEL_PARAMS "model/params_tt.txt"
`endif

module controller_tb #(
    parameter int    R0_OHMS      = 10000,
    parameter int    START_CLOCKS = 12,
    parameter int    READY_CLOCKS = 12,
    parameter int    STEP_CLOCKS  = 1
);

  localparam int  HALF   = 5000;
  localparam int  PERIOD = 2 * HALF;
  localparam real R0     = R0_OHMS;

  // ----------------------------------------------------------------------------
  // controller and model
  // ----------------------------------------------------------------------------
  logic        clk   = 1'b0;
  logic        rst_n = 1'b1;
  logic        cmp, above, below;

  logic [7:0]  coarse, source, sink;
  logic        track, overrange;
  logic [2:0]  state;
  logic        sink_selected;
  logic [7:0]  baseline_code;
  logic        baseline_valid;
  logic [19:0] baseline_sum;
  logic [11:0] baseline_count;
  logic        window_valid;
  logic [1:0]  window_index;
  logic [7:0]  window_coarse;
  logic [19:0] window_sum;
  logic [11:0] window_count;

  controller #(
      .START_CLOCKS (START_CLOCKS),
      .READY_CLOCKS (READY_CLOCKS),
      .SETTLE_CLOCKS(4),
      .STEP_CLOCKS  (STEP_CLOCKS),
      .SUM_BITS     (20),
      .COUNT_BITS   (12)
  ) dut (.*);

  channel_model #(.PARAMS(`CHANNEL_PARAMS)) model (
      .coarse (coarse),
      .source (source),
      .sink   (sink),
      .track  (track),
      .cmp    (cmp),
      .above  (above),
      .below  (below)
  );

  localparam logic [2:0] RESET         = 3'd0;
  localparam logic [2:0] COARSE_SEARCH = 3'd1;
  localparam logic [2:0] DITHER        = 3'd2;
  localparam logic [2:0] HOLD          = 3'd3;
  localparam logic [2:0] FINE_SEARCH   = 3'd4;
  localparam logic [2:0] TRACK         = 3'd5;
  localparam logic [2:0] COARSE_CHECK  = 3'd6;

  localparam int STATES = 7;
  string state_names [STATES] = '{"reset", "coarse search", "dither", "hold",
                                  "fine search", "track", "coarse check"};

  always #(HALF) clk = ~clk;

  // ----------------------------------------------------------------------------
  // checks, counted by group
  // ----------------------------------------------------------------------------
  localparam int GROUPS = 10;
  string group_names [GROUPS] = '{"monitors", "states", "rs_ratio", "fine_dacs", "window_exit",
                                  "overrange", "dither_exit", "reset", "release", "check_exit"};
  int group_checks   [GROUPS];
  int group_failures [GROUPS];
  int group    = 0;
  int checks   = 0;
  int failures = 0;

  task automatic check(input string name, input bit ok);
    checks = checks + 1;
    group_checks[group] = group_checks[group] + 1;
    if (!ok) begin
      failures = failures + 1;
      group_failures[group] = group_failures[group] + 1;
      $display("controller FAIL %0s: %0s at %0d us", group_names[group], name, $time / 1000);
    end
  endtask

  task automatic open_group(input string name);
    group = -1;
    for (int g = 0; g < GROUPS; g++)
      if (group_names[g] == name) group = g;
    if (group < 0) $fatal(1, "controller: no check group %0s", name);
  endtask

  task automatic note(input string text);
    $display("controller %0s: %0s", group_names[group], text);
  endtask

  // ----------------------------------------------------------------------------
  // monitors
  // ----------------------------------------------------------------------------
  // Each monitor counts its violations and is judged once at the end.
  int  edge_violations   = 0;
  int  search_violations = 0;
  int  rise_violations   = 0;
  int  follow_violations = 0;
  int  step_violations   = 0;
  int  pace_violations   = 0;
  int  window_violations = 0;
  int  dither_violations = 0;
  int  visits [STATES];

  int  fine_searches   = 0;
  int  fine_restarts   = 0;
  int  coarse_restarts = 0;
  int  releases        = 0;
  int  outside_samples = 0;

  logic [2:0] state_last  = RESET;
  logic [7:0] coarse_last = 8'h00;
  logic [7:0] fine_last   = 8'h00;
  logic       track_last  = 1'b0;
  int         step_age    = 0;

  function automatic logic [7:0] window_code(input logic [7:0] held, input logic sink_dac,
                                             input logic [1:0] index);
    int code;
    code = sink_dac ? held + index : held - index;
    if (code > 255) code = 255;
    if (code < 0) code = 0;
    return code[7:0];
  endfunction

  always @(coarse, source, sink, track)
    if (rst_n && $time > 0 && $time % PERIOD != HALF) edge_violations = edge_violations + 1;

  // Read on the falling edge, before the controller takes its new samples, so
  // the samples seen here are those that the last rising edge acted on.
  always @(negedge clk) begin
    logic       in_window;
    logic [7:0] fine;

    in_window = !dut.above_sample && !dut.below_sample;
    fine   = sink_selected ? sink : source;
    if (state < STATES) visits[state] = visits[state] + 1;

    if (rst_n) begin
      if ((state == RESET || state == COARSE_SEARCH || state == COARSE_CHECK || state == FINE_SEARCH) && track)
        search_violations = search_violations + 1;
      if (track && !track_last && !in_window)
        rise_violations = rise_violations + 1;
      if (state_last == HOLD && state == HOLD && track != (dut.have_base_q && in_window))
        follow_violations = follow_violations + 1;
      if (state_last == TRACK && state == TRACK && track != in_window)
        follow_violations = follow_violations + 1;
      if (state_last == TRACK && state == TRACK) begin
        if (fine > fine_last + 1 || fine_last > fine + 1) step_violations = step_violations + 1;
        if ((sink_selected ? source : sink) != 8'h00) step_violations = step_violations + 1;
        step_age = step_age + 1;
        if (fine != fine_last) begin
          if (step_age < STEP_CLOCKS) pace_violations = pace_violations + 1;
          step_age = 0;
        end
      end else if (state == TRACK) begin
        step_age = 0;
      end
      if (state == TRACK && coarse != window_code(baseline_code, sink_selected, dut.window_q))
        window_violations = window_violations + 1;
      if (state_last == DITHER && state == DITHER &&
          (coarse > coarse_last + 1 || coarse_last > coarse + 1))
        dither_violations = dither_violations + 1;

      if (state_last == FINE_SEARCH && state == TRACK) fine_searches = fine_searches + 1;
      if (state_last == TRACK && state == FINE_SEARCH) fine_restarts = fine_restarts + 1;
      if ((state_last == COARSE_CHECK || state_last == DITHER) && state == RESET)
        coarse_restarts = coarse_restarts + 1;
      if (state_last == TRACK && state == HOLD) releases = releases + 1;
      if (state_last == TRACK && state == TRACK && dut.wait_q == 0 && !in_window)
        outside_samples = outside_samples + 1;
    end

    state_last  = state;
    coarse_last = coarse;
    fine_last   = fine;
    track_last  = track;
  end

  // ----------------------------------------------------------------------------
  // baseline and window records
  // ----------------------------------------------------------------------------
  localparam int RECORDS = 4096;

  real        baseline_mean = 0.0;
  int         baselines     = 0;
  int         windows       = 0;
  int         record_index  [RECORDS];
  logic       record_sink   [RECORDS];
  int         record_coarse [RECORDS];
  real        record_mean   [RECORDS];

  always @(negedge clk) begin
    if (baseline_valid) begin
      baseline_mean = real'(baseline_sum) / baseline_count;
      baselines     = baselines + 1;
    end
    if (window_valid && windows < RECORDS) begin
      record_index[windows]  = window_index;
      record_sink[windows]   = sink_selected;
      record_coarse[windows] = window_coarse;
      record_mean[windows]   = real'(window_sum) / window_count;
      windows = windows + 1;
    end
  end

  // First run of windows 0, 1 and 2 of one DAC from record `from` on, or -1
  function automatic int first_set(input int from);
    for (int i = from; i + 2 < windows; i++)
      if (record_index[i] == 0 && record_index[i + 1] == 1 && record_index[i + 2] == 2 &&
          record_sink[i + 1] == record_sink[i] && record_sink[i + 2] == record_sink[i])
        return i;
    return -1;
  endfunction

  // Rs/R0 of a window set, reduced as the channel's logs are
  function automatic real set_ratio(input real baseline, input int first);
    real total = 0.0;
    real denominator;
    for (int i = first; i < first + 3; i++) begin
      denominator = record_sink[i] ? record_coarse[i] - 0.75 * record_mean[i]
                                   : record_coarse[i] + 3.0 * record_mean[i];
      if (denominator <= 0.0) return -1.0;
      total = total + baseline / denominator;
    end
    return total / 3.0;
  endfunction

  // ----------------------------------------------------------------------------
  // stimulus helpers
  // ----------------------------------------------------------------------------
  real rs_base = R0;
  int  code_list [3] = '{80, 127, 144};

  localparam int TRACK_CLOCKS = 150;

  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
    #(1000);
  endtask

  // Sensor changes land 2 us after a rising edge, ahead of the next sample.
  task automatic set_rs(input real ohms);
    @(posedge clk);
    #(2000) model.rs_ohm = ohms;
  endtask

  task automatic wait_state(input logic [2:0] wanted, input int limit, output bit reached);
    int waited = 0;
    while (state != wanted && waited < limit) begin
      clocks(1);
      waited = waited + 1;
    end
    reached = (state == wanted);
  endtask

  task automatic assert_reset();
    @(negedge clk);
    #(1000) rst_n = 1'b0;
    #(10);
  endtask

  // Event counters move on the falling edge, so read them after it.
  task automatic past_falling_edge();
    @(negedge clk);
    #(100);
  endtask

  task automatic release_reset();
    clocks(2);
    @(negedge clk);
    #(1000) rst_n = 1'b1;
  endtask

  // Reset, then a baseline with the sensor at `ohms`; ends in hold or at a limit.
  task automatic start(input real ohms, output bit held);
    int waited = 0;
    rs_base = ohms;
    assert_reset();
    model.rs_ohm = ohms;
    release_reset();
    while (!(state == HOLD && (dut.have_base_q || overrange)) && waited < START_CLOCKS + 400) begin
      clocks(1);
      waited = waited + 1;
    end
    held = (state == HOLD);
    past_falling_edge();
  endtask

  task automatic wait_tracking(output bit reached);
    int waited = 0;
    while (!(state == TRACK && dut.wait_q == 0) && waited < 100) begin
      clocks(1);
      waited = waited + 1;
    end
    reached = (state == TRACK && dut.wait_q == 0);
  endtask

  task automatic wait_ready();
    while (!dut.ready) clocks(1);
    clocks(2);
  endtask

  // Sensor resistance at which the baseline lands on coarse code `code`
  real code_at_r0 = 144.0;

  function automatic real ohms_for_code(input real code);
    return R0 * code_at_r0 / code;
  endfunction

  // Quantisation bound of a reduced Rs/R0 in percent: half a coarse LSB on the
  // baseline, half a fine step on the window current, and 0.5 % for the model.
  function automatic real tolerance_pct(input real baseline, input real ratio);
    real step;
    real bound;
    step  = (ratio > 1.0) ? 0.75 : 3.0;
    bound = 100.0 * (0.5 / baseline + 0.5 * step * ratio / baseline) + 0.5;
    return (bound < 5.0) ? bound : 5.0;
  endfunction

  // Baseline at `ohms`, then a gas step of `ratio`; checks the reduced Rs/R0
  // against the model's own and leaves the channel tracking.
  task automatic gas_case(input string label, input real ohms, input real ratio,
                          input int code, output real measured);
    gas_step(label, ohms, ratio, code, 1'b1, measured);
  endtask

  // A step beyond a fine DAC's full scale ends tracking at 255 with no window.
  task automatic full_scale_case(input string label, input real ohms, input real ratio, input int code);
    real unused;
    gas_step(label, ohms, ratio, code, 1'b0, unused);
  endtask

  task automatic gas_step(input string label, input real ohms, input real ratio, input int code,
                          input bit windowed, output real measured);
    bit  held;
    int  from;
    int  first;
    int  waited;
    int  searches_before;
    real error;
    real tolerance;

    measured = -1.0;
    start(ohms, held);
    check({label, ": baseline reaches hold"}, held && dut.have_base_q);
    check({label, ": no overrange at the baseline"}, !overrange);
    if (code > 0)
      check($sformatf("%0s: baseline lands within one code of %0d (found %0d)", label, code, baseline_code),
            baseline_code >= code - 1 && baseline_code <= code + 1);
    if (!held || !dut.have_base_q) return;

    wait_ready();
    from = windows;
    searches_before = fine_searches;
    set_rs(ohms * ratio);

    if (!windowed) begin
      wait_state(TRACK, 400, held);
      check({label, ": fine search ends in track"}, held);
      past_falling_edge();
      check({label, ": one fine search"}, fine_searches - searches_before == 1);
      return;
    end

    first  = -1;
    waited = 0;
    while (first < 0 && waited < 600) begin
      clocks(1);
      waited = waited + 1;
      first = first_set(from);
    end
    check({label, ": three windows latched after the gas step"}, first >= 0);
    if (first < 0) return;

    check({label, ": one fine search"}, fine_searches - searches_before == 1);
    check({label, ": fine DAC matches the direction of the step"}, record_sink[first] == (ratio > 1.0));
    check({label, ": first window at the held code"}, record_coarse[first] == baseline_code);

    measured  = set_ratio(baseline_mean, first);
    error     = 100.0 * (measured - ratio) / ratio;
    tolerance = tolerance_pct(baseline_mean, ratio);
    note($sformatf("%0s: baseline %0.2f at code %0d, %0s, Rs/R0 %0.4f against %0.4f, error %0.2f %% (bound %0.2f %%)",
                   label, baseline_mean, baseline_code, record_sink[first] ? "sink" : "source",
                   measured, ratio, error, tolerance));
    check($sformatf("%0s: Rs/R0 within %0.2f %% of the model", label, tolerance),
          measured > 0.0 && error <= tolerance && error >= -tolerance);
  endtask

  // ----------------------------------------------------------------------------
  // sequences
  // ----------------------------------------------------------------------------
  initial begin
    bit         held;
    bit         reached;
    real        measured;
    int         restarts_before;
    int         searches_before;
    int         windows_before;
    int         releases_before;
    int         outside;
    int         code;
    logic [2:0] wanted;

    model.r0_setting = R0;
    model.rs_ohm     = R0;
    for (int s = 0; s < STATES; s++) visits[s] = 0;
    for (int g = 0; g < GROUPS; g++) begin
      group_checks[g]   = 0;
      group_failures[g] = 0;
    end
    $display("controller R0 %0d Ohm, start %0d, ready %0d, step %0d clocks, parameters %0s",
             R0_OHMS, START_CLOCKS, READY_CLOCKS, STEP_CLOCKS, `CHANNEL_PARAMS);

    // ------------------------------------------------------------------------
    // search and baseline at R0
    // ------------------------------------------------------------------------
    open_group("states");
    assert_reset();
    check("reset holds every code at zero", coarse == 0 && source == 0 && sink == 0 && !track);
    release_reset();
    clocks(START_CLOCKS - 1);
    check("coarse code held through the start count", state == RESET && coarse == 8'h00);
    clocks(1);
    check("MSB set after the start count", state == COARSE_SEARCH && coarse == 8'h80);
    clocks(15);
    check("coarse search still running before its last decision", state == COARSE_SEARCH);
    clocks(1);
    check("coarse search takes 16 clocks", state == COARSE_CHECK && !track);
    clocks(2);
    check("track rises after the window check", state == DITHER && track);
    wait_state(HOLD, 200, reached);
    check("dither ends in hold", reached && dut.have_base_q);
    past_falling_edge();
    check("baseline latched", baselines > 0);
    code_at_r0 = baseline_mean;
    check($sformatf("baseline at R0 within 122 to 166 (mean %0.2f)", baseline_mean),
          baseline_mean >= 122.0 && baseline_mean <= 166.0);
    check("held code is the search result", coarse == baseline_code && source == 0 && sink == 0);
    clocks(10);
    check("hold keeps the fine DACs off and senses VS", state == HOLD && source == 0 && sink == 0 && track);

    // ------------------------------------------------------------------------
    // Rs/R0 from the window means
    // ------------------------------------------------------------------------
    open_group("rs_ratio");
    gas_case("Rs/R0 = 0.25", R0, 0.25, 0, measured);
    gas_case("Rs/R0 = 0.5",  R0, 0.5,  0, measured);
    gas_case("Rs/R0 = 2",    R0, 2.0,  0, measured);
    gas_case("Rs/R0 = 4",    R0, 4.0,  0, measured);

    // ------------------------------------------------------------------------
    // both fine DACs
    // ------------------------------------------------------------------------
    open_group("fine_dacs");
    gas_case("source DAC at Rs/R0 = 0.7", R0, 0.7, 0, measured);
    check("source DAC selected below R0", !sink_selected && source != 0 && sink == 0);
    gas_case("sink DAC at Rs/R0 = 1.4", R0, 1.4, 0, measured);
    check("sink DAC selected above R0", sink_selected && sink != 0 && source == 0);

    // ------------------------------------------------------------------------
    // window-exit rule
    // ------------------------------------------------------------------------
    // At Rs/R0 = 4 and low coarse codes a dither extreme leaves the window for
    // one step, which must not start a search.
    open_group("window_exit");
    foreach (code_list[i]) begin
      code = code_list[i];
      gas_case($sformatf("code %0d, Rs/R0 = 4", code), ohms_for_code(code), 4.0, code, measured);
      searches_before = fine_searches;
      restarts_before = fine_restarts;
      windows_before  = windows;
      outside         = outside_samples;
      clocks(TRACK_CLOCKS);
      outside = outside_samples - outside;
      note($sformatf("code %0d: %0d samples outside the window over %0d clocks of tracking", code, outside,
                     TRACK_CLOCKS));
      if (code < 90)
        check($sformatf("code %0d: dither extremes leave the window", code), outside > 0);
      check($sformatf("code %0d: no search again over %0d clocks of tracking", code, TRACK_CLOCKS),
            fine_restarts == restarts_before && fine_searches == searches_before && state == TRACK);
      check($sformatf("code %0d: windows keep latching", code), windows - windows_before >= 6);
    end

    // one sample outside the window from a short sensor spike
    gas_case("spike at R0", R0, 2.0, 0, measured);
    wait_tracking(reached);
    check("tracking settles after the search", reached);
    restarts_before = fine_restarts;
    set_rs(rs_base * 2.0 * 1.2);
    @(posedge clk);
    #(2000) model.rs_ohm = rs_base * 2.0;
    clocks(4);
    check("one sample above the window is ignored", state == TRACK && fine_restarts == restarts_before);
    wait_tracking(reached);
    set_rs(rs_base * 2.0 * 1.2);
    clocks(STEP_CLOCKS + 1);
    check($sformatf("%0d samples above the window start a fine search", STEP_CLOCKS + 1),
          state == FINE_SEARCH && !track);
    past_falling_edge();
    check($sformatf("%0d samples above the window count one search again", STEP_CLOCKS + 1),
          fine_restarts == restarts_before + 1);
    model.rs_ohm = rs_base * 2.0;
    wait_state(TRACK, 40, reached);
    check("search again ends in track on the sink DAC", reached && sink_selected);

    // ------------------------------------------------------------------------
    // overrange at both ends
    // ------------------------------------------------------------------------
    open_group("overrange");
    start(R0 * 0.3, held);
    check("coarse search at full scale ends in hold", held);
    check("coarse full scale raises overrange", overrange && coarse == 8'hff && !track);
    clocks(30);
    check("no fine search without a baseline", state == HOLD && source == 0 && sink == 0 && !track);
    assert_reset();
    check("reset clears overrange", !overrange && coarse == 0);
    release_reset();

    start(R0 * 1000.0, held);
    check("coarse search at zero ends in hold", held);
    check("coarse zero raises overrange", overrange && coarse == 8'h00 && !track);

    full_scale_case("source full scale", R0, 0.1, 0);
    clocks(20);
    check("source code stays at 255", state == TRACK && source == 8'hff && !sink_selected);
    check("source full scale raises overrange", overrange);
    check("no track with VS below the window at the source full scale", !track);
    clocks(40);
    check("no search again at the source full scale", state == TRACK && source == 8'hff);

    full_scale_case("sink full scale", ohms_for_code(240.0), 8.0, 240);
    clocks(20);
    check("sink code stays at 255", state == TRACK && sink == 8'hff && sink_selected);
    check("sink full scale raises overrange", overrange);
    check("no track with VS above the window at the sink full scale", !track);
    clocks(40);
    check("no search again at the sink full scale", state == TRACK && sink == 8'hff);

    // ------------------------------------------------------------------------
    // window exit during the baseline dither
    // ------------------------------------------------------------------------
    open_group("dither_exit");
    rs_base = R0;
    assert_reset();
    model.rs_ohm = R0;
    release_reset();
    wait_state(DITHER, START_CLOCKS + 40, reached);
    check("search reaches the dither", reached);
    clocks(2);
    restarts_before = coarse_restarts;
    set_rs(R0 * 1.1);
    clocks(1);
    check("exit in the dither restarts the coarse search", state == RESET);
    past_falling_edge();
    check("exit in the dither counts one coarse restart", coarse_restarts == restarts_before + 1);
    check("exit in the dither lowers track and keeps the held code", !track && coarse == baseline_code);
    check("no baseline from an interrupted dither", !dut.have_base_q);
    clocks(START_CLOCKS);
    check("restart waits the start count", state == COARSE_SEARCH && coarse == 8'h80);
    wait_state(HOLD, 200, reached);
    check("search after the dither exit reaches hold", reached && dut.have_base_q);
    check($sformatf("new baseline follows the sensor (code %0d)", baseline_code),
          baseline_code >= $floor(code_at_r0 / 1.1) - 1 && baseline_code <= $ceil(code_at_r0 / 1.1) + 1);

    // ------------------------------------------------------------------------
    // window exit at the coarse check
    // ------------------------------------------------------------------------
    open_group("check_exit");
    assert_reset();
    model.rs_ohm = R0;
    release_reset();
    wait_state(COARSE_CHECK, START_CLOCKS + 40, reached);
    check("search reaches the window check", reached);
    model.rs_ohm = R0 * 0.9;
    clocks(2);
    check("exit at the check restarts without track", state == RESET && !track && !dut.have_base_q);
    wait_state(HOLD, START_CLOCKS + 200, reached);
    check("search after the check exit reaches hold", reached && dut.have_base_q && track);

    // ------------------------------------------------------------------------
    // release of the fine DAC
    // ------------------------------------------------------------------------
    open_group("release");
    gas_case("release", R0, 1.5, 0, measured);
    code = baseline_code;
    releases_before = releases;
    set_rs(R0);
    wait_state(HOLD, 400, reached);
    past_falling_edge();
    check("sink code at zero returns to hold", reached && releases == releases_before + 1);
    check("release clears the fine DACs", source == 0 && sink == 0 && coarse == code);
    clocks(2);
    check("hold after a release senses VS", state == HOLD && track);
    clocks(20);
    check("hold stays put with VS inside the window", state == HOLD && source == 0 && sink == 0);

    // ------------------------------------------------------------------------
    // reset in every state
    // ------------------------------------------------------------------------
    open_group("reset");
    for (int s = 0; s < STATES; s++) begin
      wanted = s;
      rs_base = R0;
      assert_reset();
      model.rs_ohm = R0;
      release_reset();
      if (wanted == FINE_SEARCH || wanted == TRACK) begin
        wait_state(HOLD, START_CLOCKS + 200, reached);
        wait_ready();
        set_rs(R0 * 2.0);
      end
      if (wanted == HOLD) begin
        wait_state(HOLD, START_CLOCKS + 200, reached);
        wait_ready();
      end
      wait_state(wanted, START_CLOCKS + 400, reached);
      if (wanted == FINE_SEARCH) clocks(6);
      if (wanted == TRACK) clocks(6);
      check($sformatf("channel reaches %0s", state_names[s]), reached && state == wanted);
      @(posedge clk);
      #(3000) rst_n = 1'b0;
      #(10);
      check($sformatf("reset in %0s clears codes, track and overrange at once", state_names[s]),
            coarse == 0 && source == 0 && sink == 0 && !track && !overrange && state == RESET);
      model.rs_ohm = R0;
      release_reset();
      clocks(START_CLOCKS - 1);
      check($sformatf("reset in %0s: codes held through the start count", state_names[s]),
            state == RESET && coarse == 0 && source == 0 && sink == 0);
      clocks(1);
      check($sformatf("reset in %0s: search restarts", state_names[s]),
            state == COARSE_SEARCH && coarse == 8'h80);
      wait_state(HOLD, 200, reached);
      past_falling_edge();
      check($sformatf("reset in %0s: baseline found again (code %0d)", state_names[s], baseline_code),
            reached && dut.have_base_q &&
            baseline_code >= $floor(code_at_r0) - 1 && baseline_code <= $ceil(code_at_r0) + 1);
    end

    final_checks();
    report();
  end

  // ----------------------------------------------------------------------------
  // monitors and state coverage
  // ----------------------------------------------------------------------------
  task automatic final_checks();
    open_group("monitors");
    check($sformatf("codes and track change only on the rising edge (%0d)", edge_violations),
          edge_violations == 0);
    check($sformatf("track low in reset and while searching (%0d)", search_violations),
          search_violations == 0);
    check($sformatf("track rises only with VS inside the window (%0d)", rise_violations),
          rise_violations == 0);
    check($sformatf("track follows the window samples in hold and tracking (%0d)", follow_violations),
          follow_violations == 0);
    check($sformatf("fine code moves at most one LSB a clock while tracking (%0d)", step_violations),
          step_violations == 0);
    check($sformatf("fine code steps at most once every %0d clocks while tracking (%0d)", STEP_CLOCKS,
                    pace_violations), pace_violations == 0);
    check($sformatf("coarse code at the held code plus the window offset (%0d)", window_violations),
          window_violations == 0);
    check($sformatf("dither moves one code a clock (%0d)", dither_violations), dither_violations == 0);
    open_group("states");
    for (int s = 0; s < STATES; s++)
      check($sformatf("state %0s visited (%0d clocks)", state_names[s], visits[s]), visits[s] > 0);
  endtask

  // ----------------------------------------------------------------------------
  // summary and watchdog
  // ----------------------------------------------------------------------------
  task automatic report();
    for (int g = 0; g < GROUPS; g++)
      $display("controller group %0s checks=%0d failures=%0d", group_names[g], group_checks[g],
               group_failures[g]);
    $display("controller checks=%0d failures=%0d", checks, failures);
    $finish;
  endtask

  // A sequence that hangs still ends with a summary, and counts as a failure.
  localparam int WATCHDOG_CLOCKS = 20000;

  initial begin
    #(64'(WATCHDOG_CLOCKS) * PERIOD);
    check($sformatf("sequences end within %0d clocks", WATCHDOG_CLOCKS), 1'b0);
    report();
  end

endmodule
