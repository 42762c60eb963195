// ------------------------------------------------------------------------------
// controller_events_tb.sv  directed sequences and events of the controller
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module controller_events_tb #(
    parameter int STEP_CLOCKS = 1
);

  localparam int HALF   = 5000;
  localparam int PERIOD = 2 * HALF;
  localparam int START  = 12;
  localparam int READY  = START + 50;

  // ----------------------------------------------------------------------------
  // controller
  // ----------------------------------------------------------------------------
  logic        clk   = 1'b0;
  logic        rst_n = 1'b1;
  logic        cmp   = 1'b0;
  logic        above = 1'b0;
  logic        below = 1'b0;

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

  controller #(.START_CLOCKS(START), .READY_CLOCKS(READY), .STEP_CLOCKS(STEP_CLOCKS)) dut (.*);

  localparam logic [2:0] RESET         = 3'd0;
  localparam logic [2:0] COARSE_SEARCH = 3'd1;
  localparam logic [2:0] DITHER        = 3'd2;
  localparam logic [2:0] HOLD          = 3'd3;
  localparam logic [2:0] FINE_SEARCH   = 3'd4;
  localparam logic [2:0] TRACK         = 3'd5;
  localparam logic [2:0] COARSE_CHECK  = 3'd6;

  // ----------------------------------------------------------------------------
  // clock and plant
  // ----------------------------------------------------------------------------
  always #(HALF) clk = ~clk;

  // Ideal plant, 7 mV hysteresis on cmp. Inputs settle 2 us after each rising
  // edge. force_above and force_below override the window for one sample.
  // With slow_clocks set, the DAC gain rises linearly from half its value over
  // that many clocks after reset, as a gate line that is still settling.
  real x0    = 100.6;
  real ratio = 1.0;
  real vs    = 0.0;
  real gain  = 1.0;
  int  slow_clocks = 0;
  int  since_reset = 0;
  bit  force_above = 1'b0;
  bit  force_below = 1'b0;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) since_reset = 0;
    else since_reset = since_reset + 1;
  end

  always @(posedge clk) begin
    #(2000);
    gain = (slow_clocks > since_reset) ? 0.5 + 0.5 * since_reset / slow_clocks : 1.0;
    vs = 0.7 * ratio * gain * (coarse + 3.0 * source - 0.75 * sink) / x0;
    if (vs > 0.7035) cmp = 1'b1;
    else if (vs < 0.6965) cmp = 1'b0;
    above = (vs > 0.72) || force_above;
    below = (vs < 0.68) || force_below;
  end

  // ----------------------------------------------------------------------------
  // checks
  // ----------------------------------------------------------------------------
  int failures = 0;
  int checks   = 0;

  task automatic check(input string name, input bit ok);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      $display("events FAIL %s at %0d us", name, $time / 1000);
    end
  endtask

  // Rising edges fall at odd multiples of HALF. Codes and track move only
  // there, or at once when rst_n falls.
  always @(coarse, source, sink, track)
    if (rst_n && $time > 0 && $time % PERIOD != HALF)
      check("codes change only on the rising edge", 1'b0);

  // A search and its window check run with track low, and the dither with
  // VS inside the window
  always @(negedge clk)
    if (state == COARSE_SEARCH || state == FINE_SEARCH || state == COARSE_CHECK)
      check("track low while searching", track == 1'b0);

  // While tracking, the fine code moves one LSB a step and no sooner
  logic [7:0] fine_last  = 8'h00;
  logic       was_track  = 1'b0;
  int         step_age   = 0;
  always @(negedge clk) begin
    logic [7:0] fine;
    fine = sink_selected ? sink : source;
    if (state == TRACK && was_track) begin
      step_age = step_age + 1;
      if (fine != fine_last) begin
        check("tracking moves one LSB a step", (fine == fine_last + 1 || fine + 1 == fine_last) &&
              step_age >= STEP_CLOCKS);
        step_age = 0;
      end
    end else begin
      step_age = 0;
    end
    fine_last = fine;
    was_track = (state == TRACK);
  end

  // coarse restarts, counted from the check and the dither
  int          restarts   = 0;
  logic [2:0]  state_last = RESET;
  always @(negedge clk) begin
    if ((state_last == COARSE_CHECK || state_last == DITHER) && state == RESET) restarts = restarts + 1;
    state_last = state;
  end

  // Track never rises on a window sample outside the window
  logic track_before = 1'b0;
  always @(posedge clk) begin
    if (rst_n && track && !track_before)
      check("track rises only inside the window", !dut.above_sample && !dut.below_sample);
    #(1) track_before = track;
  end

  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
    #(1000);
  endtask

  task automatic wait_state(input logic [2:0] wanted, input int limit, input string name);
    int waited = 0;
    while (state != wanted && waited < limit) begin
      clocks(1);
      waited = waited + 1;
    end
    check(name, state == wanted);
  endtask

  task automatic wait_window(input int limit, input string name);
    int waited = 0;
    while (!window_valid && waited < limit) begin
      clocks(1);
      waited = waited + 1;
    end
    check(name, window_valid == 1'b1);
  endtask

  task automatic restart(input real baseline);
    x0    = baseline;
    ratio = 1.0;
    @(negedge clk);
    #(1000) rst_n = 1'b0;
    clocks(2);
    @(negedge clk);
    #(1000) rst_n = 1'b1;
  endtask

  // ----------------------------------------------------------------------------
  // sequences
  // ----------------------------------------------------------------------------
  initial begin
    real mean;

    // reset, settling and the coarse search
    restart(100.6);
    clocks(START - 1);
    check("coarse code held through the settling count", coarse == 8'h00 && state == RESET);
    clocks(1);
    check("MSB set after the settling count", coarse == 8'h80 && state == COARSE_SEARCH);
    clocks(15);
    check("coarse search still running before its last decision", state == COARSE_SEARCH);
    clocks(1);
    check("coarse search takes 16 clocks", state == COARSE_CHECK && coarse == 8'd100 && track == 1'b0);
    clocks(1);
    check("window check holds track low", state == COARSE_CHECK && track == 1'b0);
    clocks(1);
    check("track rises after the window check", state == DITHER && coarse == 8'd100 && track == 1'b1);

    // baseline dither
    while (state == DITHER) begin
      check("dither stays within two codes", coarse >= 8'd98 && coarse <= 8'd102);
      clocks(1);
    end
    check("dither ends in hold", state == HOLD);
    check("held code is the search result", baseline_code == 8'd100 && coarse == 8'd100);
    check("baseline latched on leaving the dither", baseline_valid == 1'b1 && baseline_count != 0);
    mean = real'(baseline_sum) / baseline_count;
    check("baseline mean within half a code", mean > 100.1 && mean < 101.1);
    clocks(10);
    check("hold keeps the fine DACs off", state == HOLD && source == 0 && sink == 0 && track == 1'b1);

    // Rs rises before the fine DACs are ready: hold until READY clocks
    check("baseline in hold before the fine DACs are ready", dut.age_q < READY - 4);
    ratio = 2.0;
    clocks(2);
    check("no fine search before the fine DACs are ready", state == HOLD && sink == 0 && source == 0);
    check("hold with VS above the window lowers track", track == 1'b0);
    wait_state(FINE_SEARCH, READY, "window exit in hold starts a fine search once ready");
    check("fine search starts at the ready count", dut.age_q == READY);
    check("fine search with track low on the sink DAC", track == 1'b0 && sink_selected);
    wait_state(TRACK, 40, "sink search ends in track");
    check("sink code within one LSB of 66.3", sink >= 8'd65 && sink <= 8'd68);
    for (int w = 0; w < 3; w++) begin
      wait_window(40, "window latched");
      check("track high while tracking inside the window", track == 1'b1);
      check("window index in order", window_index == w);
      check("window coarse at C + index", window_coarse == 8'd100 + w);
      mean = real'(window_sum) / window_count;
      check("window mean within 1.5 LSB of (C' - x0 / 2) / 0.75",
            mean > (100 + w - 50.3) / 0.75 - 1.5 && mean < (100 + w - 50.3) / 0.75 + 1.5);
      clocks(1);
    end
    wait_window(40, "windows repeat after the third");
    check("repeat starts at window 0", window_index == 0 && window_coarse == 8'd100);
    check("no overrange at Rs/R0 = 2", overrange == 1'b0);

    // as many samples outside the window as a step lasts are ignored, one
    // more starts a search
    wait (state == TRACK && dut.wait_q == 0 && clk == 1'b1);
    @(posedge clk);
    force_above = 1'b1;
    repeat (STEP_CLOCKS) @(posedge clk);
    #(1000) force_above = 1'b0;
    clocks(4);
    check("samples above for one step are ignored", state == TRACK);
    wait (state == TRACK && dut.wait_q == 0 && clk == 1'b1);
    @(posedge clk);
    force_above = 1'b1;
    repeat (STEP_CLOCKS + 1) @(posedge clk);
    #(1000) force_above = 1'b0;
    check("one sample more than a step above starts a fine search",
          state == FINE_SEARCH && sink_selected && track == 1'b0);
    wait_state(TRACK, 40, "search again ends in track");
    check("search again keeps the sink DAC", sink_selected && sink >= 8'd65 && sink <= 8'd68);

    // Rs back to R0: the sink code falls to zero and is released
    ratio = 1.0;
    wait_state(HOLD, 80, "fine code at zero returns to hold");
    check("release clears the fine DACs", source == 0 && sink == 0 && coarse == 8'd100);
    clocks(1);
    check("hold after a release senses VS", track == 1'b1);
    clocks(9);
    check("hold stays inside the window", state == HOLD);

    // Rs far below the source range: overrange without a wrap
    ratio = 0.1;
    wait_state(TRACK, 40, "source search ends in track");
    check("source DAC selected", !sink_selected);
    clocks(4);
    for (int i = 0; i < 20; i++) begin
      check("source code stays at 255", source == 8'hff);
      clocks(1);
    end
    check("overrange raised at the source full scale", overrange == 1'b1);
    check("no track with VS below the window at the source full scale", track == 1'b0);

    // reset in the middle: codes to zero at once, search again on release
    clocks(20);
    check("no search again at the source full scale", state == TRACK && source == 8'hff);
    @(negedge clk);
    #(1000) rst_n = 1'b0;
    #(10);
    check("reset clears codes and track at once",
          coarse == 0 && source == 0 && sink == 0 && track == 1'b0 && overrange == 1'b0);
    clocks(2);
    check("reset holds the codes at zero", coarse == 0 && source == 0 && sink == 0);
    ratio = 1.0;
    @(negedge clk);
    #(1000) rst_n = 1'b1;
    clocks(START);
    check("search restarts after reset", state == COARSE_SEARCH && coarse == 8'h80);
    wait_state(HOLD, 60, "second baseline reaches hold");
    check("second baseline lands on the same code", baseline_code == 8'd100);

    // window exit at the check: no track, coarse search again
    restart(100.6);
    wait_state(COARSE_CHECK, START + 20, "search reaches the window check");
    force_below = 1'b1;
    clocks(2);
    force_below = 1'b0;
    check("exit at the check restarts the search", state == RESET && track == 1'b0);
    check("no baseline from a search outside the window", !dut.have_base_q);
    clocks(START);
    check("restart waits the settling count", state == COARSE_SEARCH && coarse == 8'h80);
    wait_state(HOLD, 60, "search after the check exit reaches hold");
    check("search after the check exit lands on the code", baseline_code == 8'd100 && track == 1'b1);

    // window exit in the dither: track low, coarse search again
    restart(100.6);
    wait_state(DITHER, START + 20, "search reaches the dither");
    clocks(2);
    force_above = 1'b1;
    clocks(1);
    force_above = 1'b0;
    check("exit in the dither lowers track", state == RESET && track == 1'b0);
    check("exit in the dither keeps the held code", coarse == 8'd100);
    check("no baseline from an interrupted dither", !dut.have_base_q);
    wait_state(HOLD, START + 60, "search after the dither exit reaches hold");
    check("baseline after the dither exit", baseline_code == 8'd100 && dut.have_base_q);

    // search against a gate line still settling: the first search lands high
    // and leaves VS above the window once the gain has risen, and the second
    // lands on the code
    slow_clocks = START + 26;
    restart(100.6);
    restarts = 0;
    wait_state(HOLD, 3 * START + 80, "search against a settling DAC reaches hold");
    check("settling DAC: baseline on the settled code", baseline_code >= 8'd100 && baseline_code <= 8'd101);
    check("settling DAC: no overrange", overrange == 1'b0);
    check("settling DAC: the first search is discarded", restarts >= 1);
    $display("events settling DAC: %0d restarts, baseline code %0d", restarts, baseline_code);
    slow_clocks = 0;

    // coarse search at the top rail
    restart(300.0);
    wait_state(HOLD, START + 40, "coarse search at full scale ends in hold");
    check("coarse full scale raises overrange", overrange == 1'b1 && coarse == 8'hff);
    check("no track at the coarse full scale", track == 1'b0);
    clocks(20);
    check("no fine search without a baseline", state == HOLD && source == 0 && sink == 0 && track == 1'b0);

    // coarse search at the bottom rail
    restart(0.5);
    wait_state(HOLD, START + 40, "coarse search at zero ends in hold");
    check("coarse zero raises overrange", overrange == 1'b1 && coarse == 8'h00 && track == 1'b0);

    $display("events checks=%0d failures=%0d", checks, failures);
    $finish;
  end

endmodule
