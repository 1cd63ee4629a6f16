// Loop gain of the rufous-rail model from a small sine in series between VOUT and its divider.
`timescale 1ns / 1ps

module loop_tb;

  localparam real AMPLITUDE = 1e-3;       // volts at SENSE
  localparam int STEPS_PER_CYCLE = 200;
  localparam int FINAL_STEPS_PER_CYCLE = 2000;  // phase margin at the crossover
  localparam int SETTLE_CYCLES = 6;
  localparam int MEASURE_CYCLES = 4;
  localparam real FIRST_HZ = 1e3;
  localparam real LAST_HZ = 1e8;
  localparam real PI = 3.14159265358979;

  real vin = 1.8, vss = 0.0, vref = 0.6, load = 20e-6, injection = 0.0;
  real vout, sense;
  logic range = 1'b0, refsel = 1'b0;
  logic [3:0] trim = 4'b1000;

  always @(vout or injection) sense = vout + injection;

`ifdef KNOWN_LOOP
  known_loop dut (
`else
  rufous_rail_loop dut (
`endif
    .VIN(vin), .VOUT(vout), .VSS(vss), .VREF(vref), .RANGE(range), .SENSE(sense), .REFSEL(refsel),
    .TRIM(trim), .LOAD(load)
  );

  // GAIN AT ONE FREQUENCY
  // The return ratio -VOUT/SENSE, from both signals correlated over whole cycles
  // after the injection has settled. The model's step follows the period. The
  // injection changes half a step after VOUT, and FB in the model's next step is
  // its new VOUT with this injection on top, so that sum is SENSE for that step.
  real gain_re, gain_im;

  task automatic measure(input real hertz, input int steps_per_cycle);
    real step, omega, angle, out_re, out_im, in_re, in_im, s, denominator;
    int k;
    step = 1e9 / hertz / steps_per_cycle;
    omega = 2.0 * PI / steps_per_cycle;
    dut.step_ns = step;
    @(dut.stepped);
    @(dut.stepped);
    #(step / 2.0);
    out_re = 0.0; out_im = 0.0; in_re = 0.0; in_im = 0.0;
    for (k = 0; k < (SETTLE_CYCLES + MEASURE_CYCLES) * steps_per_cycle; k++) begin
      angle = omega * k;
      s = vout + injection;
      if (k >= SETTLE_CYCLES * steps_per_cycle) begin
        out_re = out_re + vout * $cos(angle);
        out_im = out_im - vout * $sin(angle);
        in_re = in_re + s * $cos(angle);
        in_im = in_im - s * $sin(angle);
      end
      injection = AMPLITUDE * $sin(omega * (k + 0.5));
      #(step);
    end
    injection = 0.0;
    denominator = in_re * in_re + in_im * in_im;
    gain_re = -(out_re * in_re + out_im * in_im) / denominator;
    gain_im = -(out_im * in_re - out_re * in_im) / denominator;
  endtask

  function automatic real magnitude;
    return $sqrt(gain_re * gain_re + gain_im * gain_im);
  endfunction

  // UNITY-GAIN FREQUENCY
  // Four points a decade until the gain falls under one, then bisection on a
  // log scale between the last two.
  real ugf_hz, pm_deg;

  task automatic find_crossover;
    real low_hz, high_hz, middle_hz;
    low_hz = FIRST_HZ;
    measure(low_hz, STEPS_PER_CYCLE);
    if (magnitude() < 1.0) $fatal(1, "loop gain is under one at %g Hz", low_hz);
    high_hz = low_hz;
    while (magnitude() >= 1.0) begin
      low_hz = high_hz;
      high_hz = high_hz * $pow(10.0, 0.25);
      if (high_hz > LAST_HZ) $fatal(1, "loop gain is still over one at %g Hz", LAST_HZ);
      measure(high_hz, STEPS_PER_CYCLE);
    end
    repeat (10) begin
      middle_hz = $sqrt(low_hz * high_hz);
      measure(middle_hz, STEPS_PER_CYCLE);
      if (magnitude() >= 1.0) low_hz = middle_hz; else high_hz = middle_hz;
    end
    ugf_hz = $sqrt(low_hz * high_hz);
    measure(ugf_hz, FINAL_STEPS_PER_CYCLE);
    pm_deg = 180.0 + $atan2(gain_im, gain_re) * 180.0 / PI;
  endtask

  // POINTS
  // Both ends of each range's load span, each settled in closed loop first.
  task automatic point(input string name, input logic active, input real amperes);
    range = active;
    load = amperes;
    dut.step_ns = 20.0;
    #(400e3);
    find_crossover();
    $display("ugf_hz_%s = %.6e", name, ugf_hz);
    $display("pm_deg_%s = %.4f", name, pm_deg);
    $display("vout_%s = %.6f", name, vout);
  endtask

  initial begin
    if (!$value$plusargs("vin=%f", vin)) $fatal(1, "no +vin=VOLTS");
    point("sleep_low", 1'b0, 20e-6);
    point("sleep_high", 1'b0, 200e-6);
    point("active_low", 1'b1, 200e-6);
    point("active_high", 1'b1, 5e-3);
    $finish;
  end

endmodule
