// ------------------------------------------------------------------------------
// controller_cosim.sv  controller wrapper for d_cosim in ngspice
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

// d_cosim maps the first node of each bracketed vector onto the MSB, so the
// instance lists [clk rst_n cmp above below] and
// [coarse7..0 source7..0 sink7..0 track overrange done gas] in that order.
module controller_cosim #(
    parameter int START_CLOCKS = 84,
    parameter int READY_CLOCKS = 320,
    parameter int STEP_CLOCKS  = 1
) (
    input  wire [4:0]  digital_in,
    output wire [27:0] digital_out
);

  // ----------------------------------------------------------------------------
  // controller
  // ----------------------------------------------------------------------------
  wire        clk   = digital_in[4];
  wire        rst_n = digital_in[3];
  wire        cmp   = digital_in[2];
  wire        above = digital_in[1];
  wire        below = digital_in[0];

  wire [7:0]  coarse, source, sink;
  wire        track, overrange;
  wire [2:0]  state;
  wire        sink_selected;
  wire [7:0]  baseline_code;
  wire        baseline_valid;
  wire [19:0] baseline_sum;
  wire [11:0] baseline_count;
  wire        window_valid;
  wire [1:0]  window_index;
  wire [7:0]  window_coarse;
  wire [19:0] window_sum;
  wire [11:0] window_count;

  controller #(
      .START_CLOCKS  (START_CLOCKS),
      .READY_CLOCKS  (READY_CLOCKS),
      .STEP_CLOCKS   (STEP_CLOCKS),
      .SETTLE_CLOCKS (4),
      .SUM_BITS      (20),
      .COUNT_BITS    (12)
  ) dut (
      .clk            (clk),
      .rst_n          (rst_n),
      .cmp            (cmp),
      .above          (above),
      .below          (below),
      .coarse         (coarse),
      .source         (source),
      .sink           (sink),
      .track          (track),
      .overrange      (overrange),
      .state          (state),
      .sink_selected  (sink_selected),
      .baseline_code  (baseline_code),
      .baseline_valid (baseline_valid),
      .baseline_sum   (baseline_sum),
      .baseline_count (baseline_count),
      .window_valid   (window_valid),
      .window_index   (window_index),
      .window_coarse  (window_coarse),
      .window_sum     (window_sum),
      .window_count   (window_count)
  );

  // ----------------------------------------------------------------------------
  // bench flags
  // ----------------------------------------------------------------------------
  // The bench steps the sensor on gas, eight clocks after the first baseline,
  // and ends its run on done, which rises with the third window of a set.
  localparam int HOLD_CLOCKS = 8;

  reg     done     = 1'b0;
  reg     gas      = 1'b0;
  integer gas_wait = -1;

  assign digital_out = {coarse, source, sink, track, overrange, done, gas};

  // ----------------------------------------------------------------------------
  // log lines for the reduction
  // ----------------------------------------------------------------------------
  localparam logic [2:0] RESET         = 3'd0;
  localparam logic [2:0] COARSE_SEARCH = 3'd1;
  localparam logic [2:0] DITHER        = 3'd2;
  localparam logic [2:0] HOLD          = 3'd3;
  localparam logic [2:0] FINE_SEARCH   = 3'd4;
  localparam logic [2:0] TRACK         = 3'd5;
  localparam logic [2:0] COARSE_CHECK  = 3'd6;

  // Printed on the falling edge, half a clock after the strobes rise, so the
  // latched values are read away from the rising-edge updates.
  reg [2:0] last_state = 3'd0;
  reg       last_overrange = 1'b0;

  always @(negedge clk) begin
    if (last_state == COARSE_SEARCH && state != COARSE_SEARCH && state != RESET)
      $display("bhanose search dac=coarse code=%0d", baseline_code);
    if (last_state == FINE_SEARCH && state == TRACK)
      $display("bhanose search dac=%0s code=%0d", sink_selected ? "sink" : "source",
               sink_selected ? sink : source);
    if ((last_state == COARSE_CHECK || last_state == DITHER) && state == RESET)
      $display("bhanose restart dac=coarse");
    if (last_state == TRACK && state == FINE_SEARCH)
      $display("bhanose restart dac=%0s", sink_selected ? "sink" : "source");
    if (last_state == TRACK && state == HOLD)
      $display("bhanose release dac=%0s", sink_selected ? "sink" : "source");
    if (overrange && !last_overrange)
      $display("bhanose overrange state=%0d", state);
    if (baseline_valid) begin
      $display("bhanose baseline sum=%0d count=%0d", baseline_sum, baseline_count);
      done = 1'b0;
    end

    if (gas_wait > 0) gas_wait = gas_wait - 1;
    if (gas_wait == 0) gas = 1'b1;
    if (baseline_valid && gas_wait < 0) gas_wait = HOLD_CLOCKS;

    if (window_valid)
      $display("bhanose window index=%0d dac=%0s coarse=%0d sum=%0d count=%0d",
               window_index, sink_selected ? "sink" : "source", window_coarse,
               window_sum, window_count);
    if (window_valid && window_index == 2'd2) done = 1'b1;
    last_state     = state;
    last_overrange = overrange;
  end

endmodule
