// ------------------------------------------------------------------------------
// dac.sv  current DAC as 255 unit currents, one set per R0 decade
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module dac;

  // ----------------------------------------------------------------------------
  // parameters, set by channel_model at time 0
  // ----------------------------------------------------------------------------
  // Index 0, 1 and 2 are the 1, 10 and 100 kOhm settings of IREF.
  real full_scale [0:2];
  real unit_sigma [0:2];
  real slope      [0:2];
  integer seed;

  // Unit k of bit b is entry 2^b - 1 + k, and a bit's current is the sum of
  // its units
  real unit [0:2][0:254];
  real bit_current [0:2][0:7];

  // ----------------------------------------------------------------------------
  // units
  // ----------------------------------------------------------------------------
  // Every unit takes its own draw, and the draws are scaled so that the 255
  // units add up to the full scale of the block run, which already carries
  // the reference, splitter and op-amp errors of the sample.
  task automatic build;
    integer decade, b, k;
    real sum;
    for (decade = 0; decade < 3; decade++) begin
      sum = 0.0;
      for (k = 0; k < 255; k++) begin
        unit[decade][k] = 1.0 + unit_sigma[decade] * $dist_normal(seed, 0, 1000000) / 1.0e6;
        sum += unit[decade][k];
      end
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
