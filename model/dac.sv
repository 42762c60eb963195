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

  // Sink law: a setting with per_unit set draws its reference (ref_sigma) and
  // its bits apart, about a full scale that holds no array mismatch.
  bit  per_unit  [0:4];
  real ref_sigma [0:4];

  // Leakage of the off switches into the output at code 0, in the DAC's own
  // direction, taken to fall with the share of units switched on.
  real off_current [0:4];

  // Bit b holds 2^b units; its current is the sum of its units.
  real bit_current [0:4][0:7];

  // ----------------------------------------------------------------------------
  // spreads of the independent draws
  // ----------------------------------------------------------------------------
  // The measured spreads are taken about the sample's own full scale, which
  // the bits add up to. Bits drawn independently with spread d and scaled to
  // that full scale spread about it by d_b^2 (1 - 2 w_b) + V to first order,
  // with w_b = 2^b / 255 and V = sum of w_k^2 d_k^2. This solves for the d
  // that give the measured spreads. The top bit's own draw is nearly
  // cancelled by the scaling (1 - 2 w_7 = -1/255), so its spread is mostly
  // set by the other bits. A bit whose given spread lies outside what the
  // others allow gets no draw of its own, and its spread comes out at that
  // bound.
  function automatic real share(input integer b);
    return (1 << b) / 255.0;
  endfunction

  real drawn [0:7];

  task automatic solve_spread(input integer decade);
    real weighted, gain, common, variance;
    integer b;
    weighted = 0.0;
    gain     = 1.0;
    for (b = 0; b < 8; b++) begin
      weighted += share(b) ** 2 * bit_sigma[decade][b] ** 2 / (1.0 - 2.0 * share(b));
      gain     += share(b) ** 2 / (1.0 - 2.0 * share(b));
    end
    common = weighted / gain;
    for (b = 0; b < 8; b++) begin
      variance = (bit_sigma[decade][b] ** 2 - common) / (1.0 - 2.0 * share(b));
      drawn[b] = (variance > 0.0) ? $sqrt(variance) : 0.0;
    end
  endtask

  function automatic real normal();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // ----------------------------------------------------------------------------
  // bits
  // ----------------------------------------------------------------------------
  // Each bit takes its own draw: the kit draws one length error for each
  // device instance, which every unit of a bit shares, so a bit's spread does
  // not fall as one over the root of its units. With no mismatch the spreads
  // are zero and every bit is its exact share of the full scale.
  task automatic build;
    integer order, decade, b;
    real sum, reference;
    // The decade settings draw first, so that their draws do not depend on
    // the half-decade settings that a parameter file may hold.
    integer draw_order [0:4] = '{0, 2, 4, 1, 3};
    for (order = 0; order < 5; order++) begin
      decade = draw_order[order];

      // sink: units against their own reference, no scaling
      if (per_unit[decade]) begin
        reference = 1.0 + ref_sigma[decade] * normal();
        for (b = 0; b < 8; b++)
          bit_current[decade][b] = full_scale[decade] * share(b)
                                 * (1.0 + bit_sigma[decade][b] * normal()) / reference;
        continue;
      end

      // coarse and source: bits scaled to the sample's full scale, which
      // already carries the reference, splitter and op-amp errors
      solve_spread(decade);
      sum = 0.0;
      for (b = 0; b < 8; b++) begin
        bit_current[decade][b] = (1 << b) * (1.0 + drawn[b] * normal());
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
    return sum + off_current[decade] * (255 - code) / 255.0;
  endfunction

endmodule
