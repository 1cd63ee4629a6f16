// Self-checking testbench of the rufous-rail model against the transistors' own figures from the model bench.
`timescale 1ns / 1ps

module check_tb;

  // TOLERANCES
  localparam real NOMINAL = 1.2;
  localparam real SLEEP_IQ_MAX = 6e-6;
  localparam real ACTIVE_IQ_MAX = 30e-6;
  // A top-level run reads VOUT for accuracy, and the sleep budget's VIN and
  // temperature share is 5 mV, so the model must hold the transistors' VOUT to 3 mV.
  localparam real REGULATION_TOLERANCE = 3e-3;
  // Ground current enters a chip's power budget, where 5% is well inside the
  // transistors' own spread over the corners. The replica's draw is linear in
  // load, so the model's straight line between a span's ends must hold there too.
  localparam real IQ_TOLERANCE = 0.05;
  // The model has no mirror or FB pole and reads 3 to 8% high in UGF, which moves
  // a 50 us transient's peak by less than a quarter.
  localparam real TRANSIENT_TOLERANCE = 0.25;
  // The range kick is one exponential fitted to FB with GATE and VOUT held, so
  // the excursion that the loop makes of it may differ by a third, or 3 mV on a
  // small one, a twentieth of the specification's 60 mV.
  localparam real RANGE_TOLERANCE = 0.33;
  localparam real RANGE_FLOOR = 3e-3;
  // Settling to 1% ends on the tail of the excursion, so it is held to 5 us, a
  // tenth of the specification's 50 us.
  localparam real SETTLE_TOLERANCE_NS = 5e3;
  // In dropout VOUT rests on the pass device's triode curve and on how far the
  // amplifier pulls the gate, which the model extrapolates from the regulating
  // points. 20 mV is a sixth of the worst drop seen at 5 mA.
  localparam real DROPOUT_TOLERANCE = 20e-3;
  // Cold boot is set by the READY level and the slew of the gate into Cc, both
  // measured, so the 3% point must come within a fifth of the transistors'.
  localparam real BOOT_TOLERANCE = 0.2;
  // With VIN at 0 the pass device and the divider drain VOUT, so it ends within
  // 10 mV of ground and never leaves 0 to VIN by more than a junction's 0.3 V.
  localparam real OFF_TOLERANCE = 10e-3;
  localparam real JUNCTION = 0.3;

  real vin = 1.8, vss = 0.0, vref = 0.6, vout, vin_corner;
  logic range = 1'b0, refsel = 1'b0;
  logic [3:0] trim = 4'b1000;
  int passed = 0, failed = 0;
  bit inputs_unknown = 0;

  rufous_rail dut (
    .VIN(vin), .VOUT(vout), .VSS(vss), .VREF(vref), .RANGE(range), .SENSE(vout), .REFSEL(refsel),
    .TRIM3(trim[3]), .TRIM2(trim[2]), .TRIM1(trim[1]), .TRIM0(trim[0])
  );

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

  function automatic bit near(input real value, input real target, input real share, input real floor);
    real band;
    band = share * size(target);
    if (band < floor) band = floor;
    return size(value - target) <= band;
  endfunction

  // TRANSISTOR FIGURES
  // The model bench writes them from its own block runs, and the model never reads them.
  localparam int MOST = 256;
  string names [MOST];
  real values [MOST];
  int count = 0;

  task automatic read_figures(input string path);
    int handle, fields;
    string line, key;
    real value;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "check_tb: cannot open %s", path);
    while ($fgets(line, handle) != 0) begin
      if (line.len() > 0 && line[0] != "#" && line[0] != "\n") begin
        fields = $sscanf(line, "%s %f", key, value);
        if (fields != 2 || count == MOST) $fatal(1, "check_tb: unreadable line in %s: %s", path, line);
        names[count] = key;
        values[count] = value;
        count++;
      end
    end
    $fclose(handle);
  endtask

  function automatic real figure(input string name);
    int k;
    for (k = 0; k < count; k++)
      if (names[k] == name) return values[k];
    $fatal(1, "check_tb: no transistor figure %s", name);
    return 0.0;
  endfunction

  // UNKNOWN OUTPUT
  // VOUT must be a number at every step while every input is known.
  bit unknown_seen = 0;
  always @(dut.loop.stepped)
    if (!inputs_unknown && !unknown_seen && (vout != vout || vout > 1e3 || vout < -1e3)) begin
      unknown_seen = 1;
      check(0, $sformatf("VOUT is not a number at %0t", $time));
    end

  // WAITING
  // Settled stretches run at a coarse step, which backward Euler allows.
  task automatic settle(input real span_ns);
    dut.loop.step_ns = 100.0;
    #(span_ns);
    dut.loop.step_ns = 10.0;
    #(20.0);
  endtask

  real low_seen, high_seen;

  task automatic watch(input real span_ns);
    int k;
    low_seen = vout;
    high_seen = vout;
    for (k = 0; k < 2000; k++) begin
      #(span_ns / 2000.0);
      if (vout < low_seen) low_seen = vout;
      if (vout > high_seen) high_seen = vout;
    end
  endtask

  task automatic ramp_load(input real from, input real to, input real span_ns);
    int k;
    for (k = 1; k <= 500; k++) begin
      #(span_ns / 500.0);
      dut.load_current = from + (to - from) * k / 500.0;
    end
  endtask

  task automatic step_load(input real from, input real to, input real edge_ns, input real span_ns);
    fork
      ramp_load(from, to, edge_ns);
      watch(span_ns);
    join
  endtask

  // STEADY POINTS
  // VOUT and ground current at a named transistor point, with its own load and VIN
  task automatic point(input string name, input logic active, input bit regulating);
    real ground, amps;
    amps = figure({"load_", name});
    range = active;
    vin = figure({"vin_", name});
    dut.load_current = amps;
    settle(300e3);
    // In dropout the gate sits on its floor, where settle's 100 ns steps leave the
    // pass current up to 1% off the 10 ns solution, so a dropout point runs 5 us more.
    if (!regulating) #(5e3);
    // less the current that the domain draws, as the transistor figure is taken
    ground = dut.loop.supply_current - dut.loop.drawn_current;
    $display("vout_%s = %.6f", name, vout);
    $display("iq_ua_%s = %.4f", name, ground * 1e6);
    if (!regulating) return;
    check(near(vout, figure({"vout_", name}), 0.0, REGULATION_TOLERANCE),
          $sformatf("VOUT %.4f V against %.4f V of the transistors at %s", vout, figure({"vout_", name}), name));
    check(near(ground, figure({"iq_", name}), IQ_TOLERANCE, 0.0),
          $sformatf("ground current %.3f uA against %.3f uA of the transistors at %s", ground * 1e6,
                    figure({"iq_", name}) * 1e6, name));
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
      if (size(samples[k] - final_value) > 0.01 * final_value) settle_ns = (k + 1) * 100.0;
    end
  endtask

  task automatic judge_range(input string direction);
    real transistors, transistors_ns;
    transistors = figure({"range_", direction});
    transistors_ns = figure({"range_", direction, "_settle"}) * 1e9;
    $display("range_%s_mv = %.4f", direction, deviation * 1e3);
    $display("range_%s_settle_us = %.3f", direction, settle_ns / 1e3);
    check(near(deviation, transistors, RANGE_TOLERANCE, RANGE_FLOOR),
          $sformatf("range change %s %.2f mV against %.2f mV of the transistors", direction, deviation * 1e3,
                    transistors * 1e3));
    check(size(settle_ns - transistors_ns) <= SETTLE_TOLERANCE_NS,
          $sformatf("range change %s settles in %.2f us against %.2f us of the transistors", direction,
                    settle_ns / 1e3, transistors_ns / 1e3));
  endtask

  // COLD BOOT
  // VIN from 0 in 10 us, sleep at 20 uA, as the boot bench. The 3% point is
  // counted from the start of the ramp.
  real boot_ns, boot_final, boot_peak, before_ready, boot_samples [0:1549];
  task automatic cold_boot(input logic second_mode);
    real start;
    int k;
    refsel = second_mode;
    range = 1'b0;
    dut.load_current = 20e-6;
    vin = 0.0;
    settle(200e3);
    start = $realtime;
    before_ready = vout;
    boot_peak = vout;
    for (k = 0; k < 1550; k++) begin
      #(200.0);
      if ($realtime - start < 10e3) vin = vin_corner * ($realtime - start) / 10e3;
      else vin = vin_corner;
      boot_samples[k] = vout;
      if (vout > boot_peak) boot_peak = vout;
      if ($realtime - start < figure("boot_ready") * 1e9 && vout > before_ready) before_ready = vout;
    end
    boot_final = vout;
    boot_ns = 0.0;
    for (k = 0; k < 1550; k++)
      if (size(boot_samples[k] - boot_final) > 0.03 * boot_final) boot_ns = (k + 1) * 200.0;
  endtask

  initial begin
    string path;
    real level, transistors;

    if (!$value$plusargs("vin=%f", vin_corner)) $fatal(1, "no +vin=VOLTS");
    if (!$value$plusargs("transistors=%s", path)) $fatal(1, "no +transistors=FILE");
    read_figures(path);
    vin = vin_corner;
    #(1.0);

    // both ends of each load span, and a load inside each that the model was not fitted to
    point("sleep_low", 1'b0, 1);
    check(near(vout, NOMINAL, 0.04, 0.0), "VOUT within 4% in sleep at 20 uA");
    check(dut.loop.supply_current - 20e-6 <= SLEEP_IQ_MAX, "sleep ground current within 6 uA");
    point("sleep_mid", 1'b0, 1);
    point("sleep_high", 1'b0, 1);
    point("active_low", 1'b1, 1);
    check(dut.loop.supply_current - 200e-6 <= ACTIVE_IQ_MAX, "active ground current within 30 uA");
    point("active_mid", 1'b1, 1);
    point("active_high", 1'b1, 1);

    // active load step, 0.2 to 5 mA and back with 50 us edges
    dut.load_current = 200e-6;
    settle(200e3);
    level = vout;
    step_load(200e-6, 5e-3, 50e3, 150e3);
    transistors = figure("droop_active");
    $display("droop_mv = %.4f", (level - low_seen) * 1e3);
    check(near(level - low_seen, transistors, TRANSIENT_TOLERANCE, 0.0),
          $sformatf("droop %.2f mV against %.2f mV of the transistors", (level - low_seen) * 1e3, transistors * 1e3));
    step_load(5e-3, 200e-6, 50e3, 150e3);
    transistors = figure("rise_active");
    $display("rise_mv = %.4f", (high_seen - level) * 1e3);
    check(near(high_seen - level, transistors, TRANSIENT_TOLERANCE, 0.0),
          $sformatf("rise %.2f mV against %.2f mV of the transistors", (high_seen - level) * 1e3, transistors * 1e3));

    // range change each way at 200 uA, active to sleep first as the model bench runs it
    settle(100e3);
    change_range(1'b0);
    judge_range("down");
    settle(100e3);
    change_range(1'b1);
    judge_range("up");

    // full release, 5 mA to nothing in 1 us
    dut.load_current = 5e-3;
    settle(150e3);
    level = vout;
    step_load(5e-3, 0.0, 1e3, 50e3);
    transistors = figure("release_active");
    $display("release_mv = %.4f", (high_seen - level) * 1e3);
    check(near(high_seen - level, transistors, TRANSIENT_TOLERANCE, 0.0),
          $sformatf("full release %.1f mV against %.1f mV of the transistors", (high_seen - level) * 1e3,
                    transistors * 1e3));
    check(high_seen < vin, "VOUT stays under VIN after a full release");

    // RANGE unknown for 20 us at 200 uA, then sleep. The state is frozen and VOUT
    // is not a number meanwhile.
    dut.load_current = 200e-6;
    settle(200e3);
    range = 1'b0;
    settle(200e3);
    level = vout;
    inputs_unknown = 1;
    range = 1'bx;
    #(20e3);
    check(vout != vout, "VOUT is flagged while RANGE is unknown");
    range = 1'b0;
    inputs_unknown = 0;
    #(100.0);
    check(vout == vout && size(vout - level) < 1e-3, $sformatf("VOUT resumes at %.4f V after RANGE is known", vout));
    settle(100e3);
    check(near(vout, figure("vout_sleep_high"), 0.0, REGULATION_TOLERANCE),
          $sformatf("VOUT %.4f V back in regulation after RANGE was unknown", vout));

    // a TRIM bit left floating for 20 us
    inputs_unknown = 1;
    trim[0] = 1'bz;
    #(20e3);
    check(vout != vout, "VOUT is flagged while a TRIM bit floats");
    trim[0] = 1'b0;
    inputs_unknown = 0;
    settle(100e3);
    check(near(vout, figure("vout_sleep_high"), 0.0, REGULATION_TOLERANCE), "VOUT back in regulation after TRIM floated");

    // VIN under dropout in each range
    point("dropout_active", 1'b1, 0);
    check(near(vout, figure("vout_dropout_active"), 0.0, DROPOUT_TOLERANCE), "VOUT follows VIN at 5 mA in dropout");
    point("dropout_sleep", 1'b0, 0);
    check(near(vout, figure("vout_dropout_sleep"), 0.0, DROPOUT_TOLERANCE), "VOUT follows VIN at 200 uA in dropout");

    // VIN at 0 after a 10 us fall, sleep at 20 uA
    range = 1'b0;
    dut.load_current = 20e-6;
    vin = vin_corner;
    settle(100e3);
    low_seen = vout;
    high_seen = vout;
    repeat (1000) begin
      #(10.0);
      vin = vin - vin_corner / 1000.0;
      if (vout < low_seen) low_seen = vout;
      if (vout > high_seen) high_seen = vout;
    end
    vin = 0.0;
    watch(200e3);
    $display("vout_unpowered = %.5f", vout);
    check(size(vout) < OFF_TOLERANCE, $sformatf("VOUT %.4f V with VIN at 0", vout));
    check(low_seen > -JUNCTION && high_seen < vin_corner + JUNCTION, "VOUT stays between the rails as VIN falls to 0");

    // cold boot in each mode
    cold_boot(1'b0);
    $display("boot_us = %.3f", boot_ns / 1e3);
    check(near(boot_ns, figure("boot_settle") * 1e9, BOOT_TOLERANCE, 0.0),
          $sformatf("cold boot %.1f us against %.1f us of the transistors", boot_ns / 1e3, figure("boot_settle") * 1e6));
    check(near(boot_final, figure("boot_final"), 0.0, REGULATION_TOLERANCE),
          $sformatf("VOUT %.4f V after boot against %.4f V of the transistors", boot_final, figure("boot_final")));
    check(boot_peak <= figure("boot_peak") + REGULATION_TOLERANCE,
          $sformatf("boot overshoot to %.4f V against %.4f V of the transistors", boot_peak, figure("boot_peak")));
    check(before_ready < 0.05, $sformatf("gate held until READY, VOUT %.3f V before it", before_ready));
    cold_boot(1'b1);
    $display("boot_second_us = %.3f", boot_ns / 1e3);
    check(near(boot_ns, figure("boot_second_settle") * 1e9, BOOT_TOLERANCE, 0.0),
          $sformatf("REFSEL = 1 cold boot %.1f us against %.1f us of the transistors", boot_ns / 1e3,
                    figure("boot_second_settle") * 1e6));
    check(near(boot_final, figure("boot_second_final"), 0.0, REGULATION_TOLERANCE),
          $sformatf("VOUT %.4f V after the REFSEL = 1 boot against %.4f V of the transistors", boot_final,
                    figure("boot_second_final")));

    $display("checks_passed = %0d", passed);
    $display("checks_failed = %0d", failed);
    $finish;
  end

endmodule
