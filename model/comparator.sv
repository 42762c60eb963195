// ------------------------------------------------------------------------------
// comparator.sv  hysteresis comparator with offset and delay
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module comparator (
    output logic out
);

  // trip points against vref, in V, and delays in s
  real trip_up   [0:4];
  real trip_down [0:4];
  real delay_up  [0:4];
  real delay_down[0:4];

  logic state = 1'b0;

  initial out = 1'b0;

  task automatic sense(input real vs, input real vref, input integer decade);
    if (!state && vs > vref + trip_up[decade]) begin
      state = 1'b1;
      out <= #(delay_up[decade] * 1e9) 1'b1;
    end else if (state && vs < vref + trip_down[decade]) begin
      state = 1'b0;
      out <= #(delay_down[decade] * 1e9) 1'b0;
    end
  endtask

endmodule
