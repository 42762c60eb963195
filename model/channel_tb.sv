// ------------------------------------------------------------------------------
// channel_tb.sv  controller against the channel model, one Rs/R0 case
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module channel_tb #(
    parameter int START_CLOCKS = 84,
    parameter int READY_CLOCKS = 320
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
      .READY_CLOCKS (READY_CLOCKS)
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
  // IREF setting is that of R0 unless +setting gives another.
  real r0      = 1.0e4;
  real ratio   = 1.0;
  real setting = 1.0e4;

  initial begin
    integer step;
    if (!$value$plusargs("r0=%f", r0)) $fatal(1, "channel_tb: no +r0");
    if (!$value$plusargs("ratio=%f", ratio)) $fatal(1, "channel_tb: no +ratio");
    plant.r0_setting = r0;
    if ($value$plusargs("setting=%f", setting)) plant.r0_setting = setting;
    plant.rs_ohm     = r0;
    @(posedge gas);
    for (step = 1; step <= 200; step++) begin
      #100 plant.rs_ohm = r0 * (1.0 + (ratio - 1.0) * step / 200.0);
    end
  end

  // ----------------------------------------------------------------------------
  // end of run
  // ----------------------------------------------------------------------------
  initial begin
    @(posedge done);
    $display("sim_end_us = %0.1f", $realtime / 1000.0);
    $finish;
  end

  initial begin
    #6000000;
    $display("channel_tb: no third window within 6 ms");
    $finish;
  end

endmodule
