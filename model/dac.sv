// ------------------------------------------------------------------------------
// dac.sv  current DAC as 255 unit currents, one set per IREF setting
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module dac;

  // ----------------------------------------------------------------------------
  // parameters, set by channel_model at time 0
  // ----------------------------------------------------------------------------
  // Index 0 to 4 are the 1, 3.16, 10, 31.6 and 100 kOhm settings of IREF; a
  // setting that the parameter file leaves out keeps a full scale of zero.
  real full_scale [0:4];
  real unit_sigma [0:4];
  real slope      [0:4];
  integer seed;

  // Unit k of bit b is entry 2^b - 1 + k, and a bit's current is the sum of
  // its units
  real unit [0:4][0:254];
  real bit_current [0:4][0:7];

  // ----------------------------------------------------------------------------
  // units
  // ----------------------------------------------------------------------------
  // Every unit takes its own draw, and the draws are scaled so that the 255
  // units add up to the full scale of the block run, which already carries
  // the reference, splitter and op-amp errors of the sample.
  task automatic build;
    integer order, decade, b, k;
    real sum;
    // The decade settings draw first, in the order that they had before the
    // half-decade settings came in, so that their draws stay the same.
    integer draw_order [0:4] = '{0, 2, 4, 1, 3};
    for (order = 0; order < 5; order++) begin
      decade = draw_order[order];
      sum = 0.0;
      for (k = 0; k < 255; k++) begin
        unit[decade][k] = 1.0 + unit_sigma[decade] * $dist_normal(seed, 0, 1000000) / 1.0e6;
        sum += unit[decade][k];
      end
      // A setting left out draws its units too, so that the draws of the
      // others do not depend on which settings the file holds.
      for (k = 0; k < 255; k++) unit[decade][k] = unit[decade][k] * full_scale[decade] / sum;
      for (b = 0; b < 8; b++) begin
        bit_current[decade][b] = 0.0;
        for (k = 0; k < (1 << b); k++) bit_current[decade][b] += unit[decade][(1 << b) - 1 + k];
      end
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
