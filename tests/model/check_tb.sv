// Self-checking testbench of the rufous-rail model against the specification and its block runs.
`timescale 1ns / 1ps

module check_tb;

  localparam real NOMINAL = 1.2;
  localparam real SLEEP_IQ_MAX = 6e-6;
  localparam real ACTIVE_IQ_MAX = 30e-6;
  localparam real RANGE_DEVIATION_MAX = 60e-3;
  localparam real RANGE_SETTLE_MAX_NS = 50e3;
  localparam real REGULATION_TOLERANCE = 3e-3;  // against the block run's VOUT
  localparam real IQ_TOLERANCE = 0.05;          // share of the block run's figure
  localparam real DROOP_TOLERANCE = 0.25;       // share of the transistors' droop

  real vin = 1.8, vss = 0.0, vref = 0.6, vout;
  logic range = 1'b0;
  int passed = 0, failed = 0;
  real droop_transistors, level;

  rufous_rail dut (.VIN(vin), .VOUT(vout), .VSS(vss), .VREF(vref), .RANGE(range));

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  function automatic real size(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // UNKNOWN OUTPUT
  bit unknown_seen = 0;
  always @(vout)
    if (!unknown_seen && (vout != vout || vout > 1e3 || vout < -1e3)) begin
      unknown_seen = 1;
      check(0, $sformatf("VOUT is not a number at %0t", $time));
    end

  // REGULATION AND GROUND CURRENT
  // Both ends of each load span, settled
  task automatic point(input string name, input int index, input logic active, input real amperes);
    real ground;
    range = active;
    dut.load_current = amperes;
    #(300e3);
    ground = dut.loop.supply_current - amperes;
    $display("vout_%s = %.6f", name, vout);
    $display("iq_ua_%s = %.4f", name, ground * 1e6);
    check(vout > NOMINAL * 0.96 && vout < NOMINAL * 1.04, {"VOUT within 4% at ", name});
    check(vout > dut.loop.vout_op[index] - REGULATION_TOLERANCE && vout < dut.loop.vout_op[index] + REGULATION_TOLERANCE,
          $sformatf("VOUT %.4f V against %.4f V of the block run at %s", vout, dut.loop.vout_op[index], name));
    check(ground > dut.loop.iq[index] * (1.0 - IQ_TOLERANCE) && ground < dut.loop.iq[index] * (1.0 + IQ_TOLERANCE),
          $sformatf("ground current %.3f uA against %.3f uA of the block run at %s", ground * 1e6, dut.loop.iq[index] * 1e6, name));
  endtask

  // RAMPED LOAD
  task automatic ramp_load(input real from, input real to, input real span_ns);
    int k;
    for (k = 1; k <= 500; k++) begin
      #(span_ns / 500.0);
      dut.load_current = from + (to - from) * k / 500.0;
    end
  endtask

  // Lowest and highest VOUT over a window
  real low_seen, high_seen;

  // Ramp the load over 50 us and watch VOUT for 150 us from where it starts
  task automatic step_load(input real from, input real to);
    level = vout;
    fork
      ramp_load(from, to, 50e3);
      watch(150e3);
    join
  endtask

  task automatic watch(input real span_ns);
    int k;
    low_seen = vout;
    high_seen = vout;
    for (k = 0; k < 1000; k++) begin
      #(span_ns / 1000.0);
      if (vout < low_seen) low_seen = vout;
      if (vout > high_seen) high_seen = vout;
    end
  endtask

  // RANGE CHANGE
  // Largest excursion from the starting VOUT, and the last time VOUT is outside
  // 1% of where it ends, over 100 us.
  real deviation, settle_ns, samples [0:999];
  task automatic change_range(input logic to);
    real start, final_value;
    int k;
    start = vout;
    range = to;
    for (k = 0; k < 1000; k++) begin
      #(100.0);
      samples[k] = vout;
    end
    final_value = vout;
    deviation = 0.0;
    settle_ns = 0.0;
    for (k = 0; k < 1000; k++) begin
      if (size(samples[k] - start) > size(deviation)) deviation = samples[k] - start;
      if (size(samples[k] - final_value) > 0.01 * NOMINAL) settle_ns = (k + 1) * 100.0;
    end
  endtask

  initial begin

    if (!$value$plusargs("vin=%f", vin)) $fatal(1, "no +vin=VOLTS");
    if (!$value$plusargs("droop_mv=%f", droop_transistors)) $fatal(1, "no +droop_mv=MILLIVOLTS");

    point("sleep_low", 0, 1'b0, 20e-6);
    check(dut.loop.supply_current - 20e-6 <= SLEEP_IQ_MAX, "sleep ground current within 6 uA");
    point("sleep_high", 1, 1'b0, 200e-6);
    point("active_low", 2, 1'b1, 200e-6);
    check(dut.loop.supply_current - 200e-6 <= ACTIVE_IQ_MAX, "active ground current within 30 uA");
    point("active_high", 3, 1'b1, 5e-3);

    // active load step, 0.2 to 5 mA and back with 50 us edges
    dut.load_current = 200e-6;
    #(300e3);
    step_load(200e-6, 5e-3);
    $display("droop_mv = %.4f", (level - low_seen) * 1e3);
    check(low_seen < level, "VOUT falls as the load rises");
    check(size((level - low_seen) * 1e3 - droop_transistors) <= DROOP_TOLERANCE * droop_transistors,
          $sformatf("droop %.2f mV against %.2f mV of the transistors", (level - low_seen) * 1e3, droop_transistors));
    step_load(5e-3, 200e-6);
    $display("rise_mv = %.4f", (high_seen - level) * 1e3);
    check(high_seen > level, "VOUT rises as the load falls");

    // range change each way at 200 uA
    range = 1'b0;
    #(300e3);
    change_range(1'b1);
    $display("range_up_mv = %.4f", deviation * 1e3);
    $display("range_up_settle_us = %.3f", settle_ns / 1e3);
    check(size(deviation) <= RANGE_DEVIATION_MAX, "VOUT within 60 mV from sleep to active");
    check(settle_ns <= RANGE_SETTLE_MAX_NS, "VOUT within 1% in 50 us from sleep to active");
    #(200e3);
    change_range(1'b0);
    $display("range_down_mv = %.4f", deviation * 1e3);
    $display("range_down_settle_us = %.3f", settle_ns / 1e3);
    check(size(deviation) <= RANGE_DEVIATION_MAX, "VOUT within 60 mV from active to sleep");
    check(settle_ns <= RANGE_SETTLE_MAX_NS, "VOUT within 1% in 50 us from active to sleep");

    $display("checks_passed = %0d", passed);
    $display("checks_failed = %0d", failed);
    $finish;
  end

endmodule
