// A loop of known gain for testing the loop bench: an integrator and one pole.
`timescale 1ns / 1ps

// Return ratio K / (s (1 + s / p)) from SENSE to VOUT. With K = 1.1547 w and
// p = w / tan(30 deg), the gain crosses one at w = 2 pi 100 kHz with 60 degrees
// of phase margin.
module known_loop (
  input  real        VIN,
  output real        VOUT,
  input  real        VSS,
  input  real        VREF,
  input  logic       RANGE,
  input  real        SENSE,
  input  logic       REFSEL,
  input  logic [3:0] TRIM,
  input  real        LOAD
);

  localparam real PI = 3.14159265358979;
  localparam real CROSSOVER = 2.0 * PI * 100e3;
  localparam real GAIN = CROSSOVER * 1.1547005;
  localparam real POLE = CROSSOVER / 0.5773503;

  real step_ns = 2.0;
  real integral = 1.2, vout = 1.2;
  event stepped;

  // Backward Euler, with SENSE taken to follow VOUT's own step as in the model
  initial begin
    real dt, a, b, drive;
    forever begin
      dt = step_ns * 1e-9;
      a = dt * GAIN;
      b = dt * POLE;
      drive = 2.0 * VREF - SENSE + vout;
      vout = (vout + b * (integral + a * drive)) / (1.0 + b + a * b);
      integral = integral + a * (drive - vout);
      VOUT = vout;
      -> stepped;
      #(step_ns);
    end
  end

endmodule
