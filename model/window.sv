// ------------------------------------------------------------------------------
// window.sv  window detector with its four trip points and delays
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module window (
    output logic above,
    output logic below
);

  // trip points against vref, in V, and delays in s
  real above_on  [0:4];
  real above_off [0:4];
  real below_on  [0:4];
  real below_off [0:4];
  real delay_above [0:4];
  real delay_below [0:4];

  logic above_state = 1'b0;
  logic below_state = 1'b0;

  initial begin
    above = 1'b0;
    below = 1'b0;
  end

  task automatic sense(input real vs, input real vref, input integer decade);
    if (!above_state && vs > vref + above_on[decade]) begin
      above_state = 1'b1;
      above <= #(delay_above[decade] * 1e9) 1'b1;
    end else if (above_state && vs < vref + above_off[decade]) begin
      above_state = 1'b0;
      above <= #(delay_above[decade] * 1e9) 1'b0;
    end

    if (!below_state && vs < vref + below_on[decade]) begin
      below_state = 1'b1;
      below <= #(delay_below[decade] * 1e9) 1'b1;
    end else if (below_state && vs > vref + below_off[decade]) begin
      below_state = 1'b0;
      below <= #(delay_below[decade] * 1e9) 1'b0;
    end
  endtask

endmodule
