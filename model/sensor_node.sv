// ------------------------------------------------------------------------------
// sensor_node.sv  VS with Rs, sensor and MIM capacitance
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module sensor_node;

  real vs = 0.0;
  real capacitance;
  real vdd;

  // ----------------------------------------------------------------------------
  // exact step
  // ----------------------------------------------------------------------------
  // C dVS/dt = A + G VS - VS / Rs over a step of constant codes and Rs,
  // solved in closed form.
  task automatic advance(input real seconds, input real a, input real g, input real rs);
    real y, target;
    y = 1.0 / rs - g;
    if (y > 1e-15 || y < -1e-15) begin
      target = a / y;
      vs = target + (vs - target) * $exp(-seconds * y / capacitance);
    end else begin
      vs = vs + a * seconds / capacitance;
    end

    // The DACs leave compliance at the rails.
    if (vs > vdd) vs = vdd;
    if (vs < 0.0) vs = 0.0;
  endtask

endmodule
