// ------------------------------------------------------------------------------
// controller.sv  search, baseline and tracking controller of the channel
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module controller #(
    parameter int START_CLOCKS  = 84,
    parameter int READY_CLOCKS  = 320,
    parameter int SETTLE_CLOCKS = 4,
    parameter int STEP_CLOCKS   = 1,
    parameter int SUM_BITS      = 20,
    parameter int COUNT_BITS    = 12
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  cmp,
    input  logic                  above,
    input  logic                  below,

    output logic [7:0]            coarse,
    output logic [7:0]            source,
    output logic [7:0]            sink,
    output logic                  track,
    output logic                  overrange,

    output logic [2:0]            state,
    output logic                  sink_selected,
    output logic [7:0]            baseline_code,
    output logic                  baseline_valid,
    output logic [SUM_BITS-1:0]   baseline_sum,
    output logic [COUNT_BITS-1:0] baseline_count,
    output logic                  window_valid,
    output logic [1:0]            window_index,
    output logic [7:0]            window_coarse,
    output logic [SUM_BITS-1:0]   window_sum,
    output logic [COUNT_BITS-1:0] window_count
);

  // ----------------------------------------------------------------------------
  // states
  // ----------------------------------------------------------------------------
  localparam logic [2:0] RESET         = 3'd0;
  localparam logic [2:0] COARSE_SEARCH = 3'd1;
  localparam logic [2:0] DITHER        = 3'd2;
  localparam logic [2:0] HOLD          = 3'd3;
  localparam logic [2:0] FINE_SEARCH   = 3'd4;
  localparam logic [2:0] TRACK         = 3'd5;
  localparam logic [2:0] COARSE_CHECK  = 3'd6;

  // The coarse search waits START_CLOCKS after reset for the coarse gate line,
  // and no fine search starts before READY_CLOCKS, when the slower sink gate
  // line has settled too. The channel images set both counts for each R0
  // decade (Makefile), and the defaults serve the logic benches. The short
  // count follows a fall of track or a window move, where only the sense
  // select or one coarse LSB has changed.
  // Tracking settles for as many steps as the other states settle clocks, so
  // that a window's coarse move of up to two codes is followed before an exit
  // counts.
  localparam int TRACK_SETTLE = SETTLE_CLOCKS * STEP_CLOCKS;
  localparam int LONGEST    = (START_CLOCKS > TRACK_SETTLE) ? START_CLOCKS : TRACK_SETTLE;
  localparam int WAIT_BITS  = $clog2(LONGEST + 1);
  localparam int AGE_BITS   = $clog2(READY_CLOCKS + 1);
  localparam logic [WAIT_BITS-1:0] START_LOAD = WAIT_BITS'(START_CLOCKS - 1);
  localparam logic [WAIT_BITS-1:0] WAIT_LOAD  = WAIT_BITS'(SETTLE_CLOCKS - 1);
  localparam logic [WAIT_BITS-1:0] TRACK_LOAD = WAIT_BITS'(TRACK_SETTLE - 1);
  localparam logic [AGE_BITS-1:0]  READY_AGE  = AGE_BITS'(READY_CLOCKS);

  // Tracking takes one fine step every STEP_CLOCKS. A dither extreme then
  // lasts STEP_CLOCKS samples, so a window exit takes one sample more than
  // that on one side.
  localparam int PACE_BITS = (STEP_CLOCKS > 1) ? $clog2(STEP_CLOCKS) : 1;
  localparam int RUN_BITS  = $clog2(STEP_CLOCKS + 1);
  localparam logic [PACE_BITS-1:0] PACE_LOAD = PACE_BITS'(STEP_CLOCKS - 1);
  localparam logic [RUN_BITS-1:0]  RUN_FULL  = RUN_BITS'(STEP_CLOCKS);

  // ----------------------------------------------------------------------------
  // comparator samples, taken on the falling edge
  // ----------------------------------------------------------------------------
  logic cmp_sample, above_sample, below_sample;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cmp_sample   <= 1'b0;
      above_sample <= 1'b0;
      below_sample <= 1'b0;
    end else begin
      cmp_sample   <= cmp;
      above_sample <= above;
      below_sample <= below;
    end
  end

  // ----------------------------------------------------------------------------
  // registers
  // ----------------------------------------------------------------------------
  logic [2:0]            state_q,       state_d;
  logic [WAIT_BITS-1:0]  wait_q,        wait_d;
  logic [AGE_BITS-1:0]   age_q;
  logic                  ready;
  logic                  searching_q,   searching_d;
  logic [2:0]            bit_q,         bit_d;
  logic                  bit_wait_q,    bit_wait_d;
  logic [7:0]            coarse_q,      coarse_d;
  logic [7:0]            source_q,      source_d;
  logic [7:0]            sink_q,        sink_d;
  logic [7:0]            held_q,        held_d;
  logic                  track_q,       track_d;
  logic                  overrange_q,   overrange_d;
  logic                  have_base_q,   have_base_d;
  logic                  use_sink_q,    use_sink_d;
  logic [1:0]            window_q,      window_d;
  logic [PACE_BITS-1:0]  pace_q,        pace_d;
  logic                  fresh_q,       fresh_d;
  logic                  cmp_last_q;
  logic [RUN_BITS-1:0]   above_run_q;
  logic [RUN_BITS-1:0]   below_run_q;
  logic                  acc_on_q,      acc_on_d;
  logic                  acc_period_q,  acc_period_d;
  logic [SUM_BITS-1:0]   acc_sum_q,     acc_sum_d;
  logic [COUNT_BITS-1:0] acc_count_q,   acc_count_d;

  logic                  base_valid_q,  base_valid_d;
  logic [SUM_BITS-1:0]   base_sum_q,    base_sum_d;
  logic [COUNT_BITS-1:0] base_count_q,  base_count_d;
  logic                  win_valid_q,   win_valid_d;
  logic [1:0]            win_index_q,   win_index_d;
  logic [7:0]            win_coarse_q,  win_coarse_d;
  logic [SUM_BITS-1:0]   win_sum_q,     win_sum_d;
  logic [COUNT_BITS-1:0] win_count_q,   win_count_d;

  // ----------------------------------------------------------------------------
  // shared terms
  // ----------------------------------------------------------------------------
  logic [7:0]            fine_code;
  logic [7:0]            acc_code;
  logic [7:0]            bit_mask;
  logic                  rising;
  logic                  acc_full;
  logic [SUM_BITS-1:0]   sum_step;
  logic [COUNT_BITS-1:0] count_step;

  assign ready     = (age_q == READY_AGE);
  assign fine_code = use_sink_q ? sink_q : source_q;
  assign acc_code  = (state_q == DITHER) ? coarse_q : fine_code;
  assign bit_mask  = 8'd1 << bit_q;
  assign rising    = cmp_sample & ~cmp_last_q & ~fresh_q;

  // The sum stops with the count, so neither can wrap.
  assign acc_full   = &acc_count_q;
  assign sum_step   = acc_full ? acc_sum_q   : acc_sum_q + SUM_BITS'(acc_code);
  assign count_step = acc_full ? acc_count_q : acc_count_q + 1'b1;

  // Coarse code of a tracking window, clamped at the rails
  function automatic logic [7:0] window_code(input logic [7:0] held, input logic sink_dac,
                                             input logic [1:0] index);
    if (sink_dac) return (held > 8'hff - {6'd0, index}) ? 8'hff : held + {6'd0, index};
    return (held < {6'd0, index}) ? 8'h00 : held - {6'd0, index};
  endfunction

  // ----------------------------------------------------------------------------
  // next state
  // ----------------------------------------------------------------------------
  always_comb begin
    logic [7:0] trial;
    logic       too_large;
    logic       settled;
    logic       must_rise;
    logic       at_floor;
    logic       at_top;
    logic       leave;
    logic       step;

    state_d      = state_q;
    wait_d       = wait_q;
    searching_d  = searching_q;
    bit_d        = bit_q;
    bit_wait_d   = bit_wait_q;
    coarse_d     = coarse_q;
    source_d     = source_q;
    sink_d       = sink_q;
    held_d       = held_q;
    track_d      = track_q;
    overrange_d  = overrange_q;
    have_base_d  = have_base_q;
    use_sink_d   = use_sink_q;
    window_d     = window_q;
    pace_d       = pace_q;
    fresh_d      = 1'b0;
    acc_on_d     = acc_on_q;
    acc_period_d = acc_period_q;
    acc_sum_d    = acc_sum_q;
    acc_count_d  = acc_count_q;
    base_valid_d = 1'b0;
    base_sum_d   = base_sum_q;
    base_count_d = base_count_q;
    win_valid_d  = 1'b0;
    win_index_d  = win_index_q;
    win_coarse_d = win_coarse_q;
    win_sum_d    = win_sum_q;
    win_count_d  = win_count_q;

    trial     = 8'h00;
    too_large = 1'b0;
    settled   = (wait_q == '0);
    must_rise = 1'b0;
    at_floor  = 1'b0;
    at_top    = 1'b0;
    leave     = 1'b0;
    step      = (pace_q == '0);

    case (state_q)

      // settle after reset or a restart, then search from the MSB
      RESET: begin
        if (settled) begin
          state_d    = COARSE_SEARCH;
          coarse_d   = 8'h80;
          bit_d      = 3'd7;
          bit_wait_d = 1'b0;
        end else begin
          wait_d = wait_q - 1'b1;
        end
      end

      // coarse binary search, two clocks a bit, against vref
      COARSE_SEARCH: begin
        if (!bit_wait_q) begin
          bit_wait_d = 1'b1;
        end else begin
          bit_wait_d = 1'b0;
          trial = cmp_sample ? (coarse_q & ~bit_mask) : coarse_q;
          if (bit_q != 3'd0) begin
            coarse_d = trial | (bit_mask >> 1);
            bit_d    = bit_q - 1'b1;
          end else begin
            coarse_d = trial;
            held_d   = trial;
            acc_on_d = 1'b0;
            if (trial == 8'h00 || trial == 8'hff) begin
              overrange_d = 1'b1;
              state_d     = HOLD;
            end else begin
              state_d = COARSE_CHECK;
            end
          end
        end
      end

      // VS must lie inside the window at the final code before track rises,
      // since a DAC that senses VS outside it can latch up.
      COARSE_CHECK: begin
        if (!bit_wait_q) begin
          bit_wait_d = 1'b1;
        end else begin
          bit_wait_d = 1'b0;
          if (above_sample || below_sample) begin
            state_d = RESET;
            wait_d  = START_LOAD;
          end else begin
            state_d = DITHER;
            track_d = 1'b1;
            fresh_d = 1'b1;
          end
        end
      end

      // baseline dither: one LSB a clock, mean over two periods of cmp
      DITHER: begin
        if (above_sample || below_sample) begin
          state_d  = RESET;
          wait_d   = START_LOAD;
          track_d  = 1'b0;
          coarse_d = held_q;
          acc_on_d = 1'b0;
        end else if (cmp_sample ? (coarse_q == 8'h00) : (coarse_q == 8'hff)) begin
          overrange_d = 1'b1;
          state_d     = HOLD;
          coarse_d    = held_q;
          fresh_d     = 1'b1;
          acc_on_d    = 1'b0;
        end else begin
          coarse_d = cmp_sample ? coarse_q - 1'b1 : coarse_q + 1'b1;
          if (acc_on_q) begin
            acc_sum_d   = sum_step;
            acc_count_d = count_step;
            if (rising && acc_period_q) begin
              base_valid_d = 1'b1;
              base_sum_d   = sum_step;
              base_count_d = count_step;
              have_base_d  = 1'b1;
              state_d      = HOLD;
              coarse_d     = held_q;
              fresh_d      = 1'b1;
              acc_on_d     = 1'b0;
            end else if (rising) begin
              acc_period_d = 1'b1;
            end
          end else if (rising) begin
            acc_on_d     = 1'b1;
            acc_period_d = 1'b0;
            acc_sum_d    = '0;
            acc_count_d  = '0;
          end
        end
      end

      // hold the baseline until VS leaves the window; VS is sensed only
      // while it lies inside the window, also before the fine DACs are ready
      HOLD: begin
        coarse_d = held_q;
        source_d = 8'h00;
        sink_d   = 8'h00;
        track_d  = have_base_q && !above_sample && !below_sample;
        if (have_base_q && !fresh_q && ready && (below_sample || above_sample)) begin
          use_sink_d  = ~below_sample;
          state_d     = FINE_SEARCH;
          track_d     = 1'b0;
          wait_d      = WAIT_LOAD;
          searching_d = 1'b0;
        end
      end

      // fine binary search of the selected DAC, after settling
      FINE_SEARCH: begin
        if (!searching_q) begin
          if (settled) begin
            searching_d = 1'b1;
            bit_d       = 3'd7;
            bit_wait_d  = 1'b0;
            if (use_sink_q) sink_d = 8'h80;
            else source_d = 8'h80;
          end else begin
            wait_d = wait_q - 1'b1;
          end
        end else if (!bit_wait_q) begin
          bit_wait_d = 1'b1;
        end else begin
          bit_wait_d = 1'b0;
          // The sink DAC removes current, so it is too large when VS is low.
          too_large = use_sink_q ? ~cmp_sample : cmp_sample;
          trial = too_large ? (fine_code & ~bit_mask) : fine_code;
          if (bit_q != 3'd0) begin
            trial = trial | (bit_mask >> 1);
            bit_d = bit_q - 1'b1;
          end else begin
            state_d  = TRACK;
            window_d = 2'd0;
            pace_d   = PACE_LOAD;
            wait_d   = TRACK_LOAD;
            fresh_d  = 1'b1;
            acc_on_d = 1'b0;
          end
          if (use_sink_q) sink_d = trial;
          else source_d = trial;
        end
      end

      // tracking windows at coarse offsets 0, 1 and 2
      TRACK: begin
        if (!settled) wait_d = wait_q - 1'b1;
        must_rise = use_sink_q ? cmp_sample : ~cmp_sample;
        at_floor  = step && !must_rise && fine_code == 8'h00;
        at_top    = step && must_rise && fine_code == 8'hff;
        leave = settled && ((above_sample && above_run_q == RUN_FULL) ||
                            (below_sample && below_run_q == RUN_FULL));

        // A search from full scale would land there again, so an exit at
        // full scale only raises overrange.
        if (at_floor) begin
          state_d  = HOLD;
          coarse_d = held_q;
          source_d = 8'h00;
          sink_d   = 8'h00;
          window_d = 2'd0;
          fresh_d  = 1'b1;
          acc_on_d = 1'b0;
        end else if (leave && !at_top) begin
          state_d     = FINE_SEARCH;
          track_d     = 1'b0;
          wait_d      = WAIT_LOAD;
          searching_d = 1'b0;
          coarse_d    = held_q;
          window_d    = 2'd0;
          acc_on_d    = 1'b0;
        end else begin
          // Track follows the window samples: VS is sensed only while it
          // lies inside the window, also at full scale, where the state
          // stays.
          track_d = !above_sample && !below_sample;

          if (at_top) begin
            overrange_d = 1'b1;
          end else if (step) begin
            trial  = must_rise ? fine_code + 1'b1 : fine_code - 1'b1;
            pace_d = PACE_LOAD;
            if (use_sink_q) sink_d = trial;
            else source_d = trial;
          end else begin
            pace_d = pace_q - 1'b1;
          end

          if (settled && acc_on_q) begin
            acc_sum_d   = sum_step;
            acc_count_d = count_step;
            if (rising) begin
              win_valid_d  = 1'b1;
              win_index_d  = window_q;
              win_coarse_d = coarse_q;
              win_sum_d    = sum_step;
              win_count_d  = count_step;
              window_d     = (window_q == 2'd2) ? 2'd0 : window_q + 1'b1;
              coarse_d     = window_code(held_q, use_sink_q, window_d);
              wait_d       = TRACK_LOAD;
              acc_on_d     = 1'b0;
            end
          end else if (settled && rising) begin
            acc_on_d    = 1'b1;
            acc_sum_d   = '0;
            acc_count_d = '0;
          end
        end
      end

      default: begin
        state_d = RESET;
        wait_d  = START_LOAD;
        track_d = 1'b0;
      end

    endcase
  end

  // ----------------------------------------------------------------------------
  // rising-edge registers
  // ----------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q      <= RESET;
      wait_q       <= START_LOAD;
      age_q        <= '0;
      searching_q  <= 1'b0;
      bit_q        <= 3'd7;
      bit_wait_q   <= 1'b0;
      coarse_q     <= 8'h00;
      source_q     <= 8'h00;
      sink_q       <= 8'h00;
      held_q       <= 8'h00;
      track_q      <= 1'b0;
      overrange_q  <= 1'b0;
      have_base_q  <= 1'b0;
      use_sink_q   <= 1'b0;
      window_q     <= 2'd0;
      pace_q       <= '0;
      fresh_q      <= 1'b0;
      cmp_last_q   <= 1'b0;
      above_run_q  <= '0;
      below_run_q  <= '0;
      acc_on_q     <= 1'b0;
      acc_period_q <= 1'b0;
      acc_sum_q    <= '0;
      acc_count_q  <= '0;
      base_valid_q <= 1'b0;
      base_sum_q   <= '0;
      base_count_q <= '0;
      win_valid_q  <= 1'b0;
      win_index_q  <= 2'd0;
      win_coarse_q <= 8'h00;
      win_sum_q    <= '0;
      win_count_q  <= '0;
    end else begin
      state_q      <= state_d;
      wait_q       <= wait_d;
      age_q        <= ready ? age_q : age_q + 1'b1;
      searching_q  <= searching_d;
      bit_q        <= bit_d;
      bit_wait_q   <= bit_wait_d;
      coarse_q     <= coarse_d;
      source_q     <= source_d;
      sink_q       <= sink_d;
      held_q       <= held_d;
      track_q      <= track_d;
      overrange_q  <= overrange_d;
      have_base_q  <= have_base_d;
      use_sink_q   <= use_sink_d;
      window_q     <= window_d;
      pace_q       <= pace_d;
      fresh_q      <= fresh_d;
      cmp_last_q   <= cmp_sample;
      above_run_q  <= !above_sample ? '0 : (above_run_q == RUN_FULL) ? RUN_FULL : above_run_q + 1'b1;
      below_run_q  <= !below_sample ? '0 : (below_run_q == RUN_FULL) ? RUN_FULL : below_run_q + 1'b1;
      acc_on_q     <= acc_on_d;
      acc_period_q <= acc_period_d;
      acc_sum_q    <= acc_sum_d;
      acc_count_q  <= acc_count_d;
      base_valid_q <= base_valid_d;
      base_sum_q   <= base_sum_d;
      base_count_q <= base_count_d;
      win_valid_q  <= win_valid_d;
      win_index_q  <= win_index_d;
      win_coarse_q <= win_coarse_d;
      win_sum_q    <= win_sum_d;
      win_count_q  <= win_count_d;
    end
  end

  // ----------------------------------------------------------------------------
  // outputs
  // ----------------------------------------------------------------------------
  assign coarse         = coarse_q;
  assign source         = source_q;
  assign sink           = sink_q;
  assign track          = track_q;
  assign overrange      = overrange_q;
  assign state          = state_q;
  assign sink_selected  = use_sink_q;
  assign baseline_code  = held_q;
  assign baseline_valid = base_valid_q;
  assign baseline_sum   = base_sum_q;
  assign baseline_count = base_count_q;
  assign window_valid   = win_valid_q;
  assign window_index   = win_index_q;
  assign window_coarse  = win_coarse_q;
  assign window_sum     = win_sum_q;
  assign window_count   = win_count_q;

endmodule
