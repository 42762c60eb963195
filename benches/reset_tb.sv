// ------------------------------------------------------------------------------
// reset_tb.sv  unknown controller outputs after reset
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

  localparam int  CYCLES = 3000;
  localparam int  HALF   = 5000;
  localparam real X0     = 143.4;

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

  controller dut (.*);

  // ----------------------------------------------------------------------------
  // observed outputs
  // ----------------------------------------------------------------------------
  localparam int PORTS = 16;
  localparam int WIDTH = 8 + 8 + 8 + 1 + 1 + 3 + 1 + 8 + 1 + 20 + 12 + 1 + 2 + 8 + 20 + 12;

  wire [WIDTH-1:0] observed = {coarse, source, sink, track, overrange, state, sink_selected,
                               baseline_code, baseline_valid, baseline_sum, baseline_count,
                               window_valid, window_index, window_coarse, window_sum,
                               window_count};

  // Port names and widths, MSB first as in observed
  string port_name  [PORTS] = '{"coarse", "source", "sink", "track", "overrange", "state",
                                "sink_selected", "baseline_code", "baseline_valid",
                                "baseline_sum", "baseline_count", "window_valid",
                                "window_index", "window_coarse", "window_sum", "window_count"};
  int    port_width [PORTS] = '{8, 8, 8, 1, 1, 3, 1, 8, 1, 20, 12, 1, 2, 8, 20, 12};

  // ----------------------------------------------------------------------------
  // clock and plant
  // ----------------------------------------------------------------------------
  always #(HALF) clk = ~clk;

  // Ideal plant with 7 mV hysteresis on cmp. Rs/R0 steps through the sink
  // range, the source range and past the fine full scale.
  real ratio = 1.0;
  real vs;
  int  cycle = 0;
  int  seed  = 11;

  always @(posedge clk) begin
    cycle = cycle + 1;
    case ((cycle / 250) % 6)
      0: ratio = 1.0;
      1: ratio = 4.0;
      2: ratio = 1.0;
      3: ratio = 0.25;
      4: ratio = 0.1;
      5: ratio = 2.0;
    endcase
    #(2000);
    vs = 0.7 * ratio * (coarse + 3.0 * source - 0.75 * sink) / X0;
    if ($urandom(seed) % 50 == 0) vs = vs + 0.03;
    if (vs > 0.7035) cmp = 1'b1;
    else if (vs < 0.6965) cmp = 1'b0;
    above = vs > 0.72;
    below = vs < 0.68;
  end

  // ----------------------------------------------------------------------------
  // reset, twice, and the checks
  // ----------------------------------------------------------------------------
  logic [WIDTH-1:0] unknown = '0;
  logic             released = 1'b0;
  int               checks = 0;
  bit               visited [8];

  always @(negedge clk) begin
    if (released) begin
      for (int i = 0; i < WIDTH; i++)
        if (observed[i] !== 1'b0 && observed[i] !== 1'b1) unknown[i] = 1'b1;
      if (state !== 3'bx) visited[state] = 1'b1;
      checks = checks + 1;
    end
  end

  initial begin
    int position;
    int bad;
    string names;

    #(1000) rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #(1000) rst_n = 1'b1;
    released = 1'b1;

    repeat (CYCLES / 2) @(posedge clk);
    #(3000) rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #(1000) rst_n = 1'b1;
    repeat (CYCLES / 2) @(posedge clk);
    @(negedge clk);

    position = WIDTH;
    names = "";
    for (int p = 0; p < PORTS; p++) begin
      position = position - port_width[p];
      bad = 0;
      for (int i = 0; i < port_width[p]; i++) bad = bad + unknown[position + i];
      if (bad != 0) names = {names, " ", port_name[p]};
    end
    for (int s = 0; s < 8; s++)
      if (visited[s]) $display("reset state %0d visited", s);
    if (names != "") $display("reset unknown ports:%s", names);
    $display("reset cycles=%0d unknown_outputs=%0d", checks, $countones(unknown));
    $finish;
  end

endmodule
