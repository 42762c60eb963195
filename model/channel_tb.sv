// ------------------------------------------------------------------------------
// channel_tb.sv  controller against the channel model, one Rs/R0 case
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module channel_tb #(
    parameter int START_CLOCKS = 84,
    parameter int READY_CLOCKS = 320,
    parameter int STEP_CLOCKS  = 1
);

  // clock of 100 kHz, first rise at 5 us, reset released at 32 us as in the
  // channel bench
  logic clk   = 1'b0;
  logic rst_n = 1'b0;

  initial begin
    #5000;
    forever begin
      clk = 1'b1;
      #5000 clk = 1'b0;
      #5000;
    end
  end

  initial #32000 rst_n = 1'b1;

  // ----------------------------------------------------------------------------
  // controller and model
  // ----------------------------------------------------------------------------
  wire        cmp, above, below;
  wire [27:0] digital_out;
  wire [7:0]  coarse = digital_out[27:20];
  wire [7:0]  source = digital_out[19:12];
  wire [7:0]  sink   = digital_out[11:4];
  wire        track  = digital_out[3];
  wire        done   = digital_out[1];
  wire        gas    = digital_out[0];

  controller_cosim #(
      .START_CLOCKS (START_CLOCKS),
      .READY_CLOCKS (READY_CLOCKS),
      .STEP_CLOCKS  (STEP_CLOCKS)
  ) control (
      .digital_in  ({clk, rst_n, cmp, above, below}),
      .digital_out (digital_out)
  );

  channel_model plant (
      .coarse (coarse),
      .source (source),
      .sink   (sink),
      .track  (track),
      .cmp    (cmp),
      .above  (above),
      .below  (below)
  );

  // ----------------------------------------------------------------------------
  // sensor
  // ----------------------------------------------------------------------------
  // Rs ramps from R0 to ratio R0 over 20 us once the wrapper raises gas. The
  // IREF setting is that of R0 unless +setting gives another. +stimulus names
  // a file of lines 'time_us value', Rs/R0 against the time after gas, which
  // then replaces the ramp; Rs is interpolated in 100 ns steps between lines
  // and holds the last value.
  real r0      = 1.0e4;
  real ratio   = 1.0;
  real setting = 1.0e4;
  real gas_ns  = -1.0;
  string stimulus;

  real times  [$];
  real levels [$];

  task automatic read_stimulus(input string name);
    integer file, count;
    string line;
    real time_us, level;
    file = $fopen(name, "r");
    if (file == 0) $fatal(1, "channel_tb: stimulus file %s not found", name);
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      count = $sscanf(line, "%f %f", time_us, level);
      if (count != 2) $fatal(1, "channel_tb: garbled line in %s: %s", name, line);
      if (times.size() > 0 && time_us <= times[times.size() - 1])
        $fatal(1, "channel_tb: times in %s do not rise: %s", name, line);
      times.push_back(time_us);
      levels.push_back(level);
    end
    $fclose(file);
    if (times.size() == 0) $fatal(1, "channel_tb: stimulus file %s is empty", name);
  endtask

  function automatic real level_at(input real time_us);
    integer k;
    if (time_us <= times[0]) return levels[0];
    for (k = 1; k < times.size(); k++)
      if (time_us <= times[k])
        return levels[k - 1] + (levels[k] - levels[k - 1]) * (time_us - times[k - 1]) / (times[k] - times[k - 1]);
    return levels[times.size() - 1];
  endfunction

  initial begin
    integer step;
    real after_us;
    if (!$value$plusargs("r0=%f", r0)) $fatal(1, "channel_tb: no +r0");
    plant.r0_setting = r0;
    if ($value$plusargs("setting=%f", setting)) plant.r0_setting = setting;
    plant.rs_ohm     = r0;
    if ($value$plusargs("stimulus=%s", stimulus)) begin
      read_stimulus(stimulus);
      @(posedge gas);
      gas_ns = $realtime;
      forever begin
        #100;
        after_us = ($realtime - gas_ns) / 1000.0;
        plant.rs_ohm = r0 * level_at(after_us);
      end
    end else begin
      if (!$value$plusargs("ratio=%f", ratio)) $fatal(1, "channel_tb: no +ratio");
      @(posedge gas);
      gas_ns = $realtime;
      for (step = 1; step <= 200; step++) begin
        #100 plant.rs_ohm = r0 * (1.0 + (ratio - 1.0) * step / 200.0);
      end
    end
  end

  // ----------------------------------------------------------------------------
  // end of run
  // ----------------------------------------------------------------------------
  // A run ends with its first set of windows, or with +end_us after gas, when
  // every later set is printed with the time and the true Rs/R0 at its last
  // window.
  real end_us = -1.0;

  always @(negedge clk)
    if (control.window_valid && control.window_index == 2'd2)
      $display("record truth t_us=%0.3f ratio=%0.6f", $realtime / 1000.0, plant.rs_ohm / r0);

  initial begin
    if ($value$plusargs("end_us=%f", end_us)) begin
      @(posedge gas);
      $display("record gas t_us=%0.3f", $realtime / 1000.0);
      #(end_us * 1000.0);
      // on a rising edge, away from the falling edge that prints a window
      @(posedge clk);
      $display("sim_end_us = %0.1f", $realtime / 1000.0);
      $finish;
    end else begin
      @(posedge done);
      $display("sim_end_us = %0.1f", $realtime / 1000.0);
      $finish;
    end
  end

  initial begin
    #6000000;
    if (end_us < 0.0) begin
      $display("channel_tb: no third window within 6 ms");
      $finish;
    end
  end

endmodule
