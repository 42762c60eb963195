// ------------------------------------------------------------------------------
// dac.sv  current DAC as eight binary bits, one set per IREF setting
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module dac;

  // ----------------------------------------------------------------------------
  // parameters, set by channel_model at time 0
  // ----------------------------------------------------------------------------
  // Index 0 to 4 are the 1, 3.16, 10, 31.6 and 100 kOhm settings of IREF; a
  // setting that the parameter file leaves out keeps a full scale of zero.
  real full_scale [0:4];
  real bit_sigma  [0:4][0:7];
  real slope      [0:4];
  integer seed;

  // Bit b holds 2^b units; its current is the sum of its units.
  real bit_current [0:4][0:7];

  // ----------------------------------------------------------------------------
  // bits
  // ----------------------------------------------------------------------------
  // Each bit takes its own draw about its share of the full scale, with the
  // spread that the bits of the block runs show over their mismatch samples:
  // the kit draws one length error for each device instance, which every unit
  // of a bit shares, so a bit's spread does not fall as one over the root of
  // its units. The bits are then scaled so that they add up to the full scale
  // of the block run, which already carries the reference, splitter and
  // op-amp errors of the sample. The measured spreads are taken about the
  // sample's own full scale, so this scaling counts the spread of the sum
  // once more: with equal spreads the small bits come out about a sixth wider
  // than measured (tests/test_records.py). With no mismatch the spreads are
  // zero.
  task automatic build;
    integer order, decade, b;
    real sum;
    // The decade settings draw first, so that their draws do not depend on
    // the half-decade settings that a parameter file may hold.
    integer draw_order [0:4] = '{0, 2, 4, 1, 3};
    for (order = 0; order < 5; order++) begin
      decade = draw_order[order];
      sum = 0.0;
      for (b = 0; b < 8; b++) begin
        bit_current[decade][b] = (1 << b) * (1.0 + bit_sigma[decade][b] * $dist_normal(seed, 0, 1000000) / 1.0e6);
        sum += bit_current[decade][b];
      end
      for (b = 0; b < 8; b++) bit_current[decade][b] = bit_current[decade][b] * full_scale[decade] / sum;
    end
  endtask

  // ----------------------------------------------------------------------------
  // output current, linear in VS about vref
  // ----------------------------------------------------------------------------
  // at_vref is the current at VS = vref. Its change with VS, the residual of
  // the regulated mirror, is at_vref times slope per volt.
  function automatic real at_vref(input logic [7:0] code, input integer decade);
    real sum;
    integer b;
    sum = 0.0;
    for (b = 0; b < 8; b++)
      if (code[b]) sum += bit_current[decade][b];
    return sum;
  endfunction

endmodule
