// Real-number model of the rufous-rail regulator, with parameters from block runs of its transistors.
`timescale 1ns / 1ps

// The loop with its divider input brought out as SENSE, as ldo_output does in the
// netlist, so that a bench can inject in series between VOUT and the divider.
module rufous_rail_loop (
  input  real  VIN,
  output real  VOUT,
  input  real  VSS,
  input  real  VREF,
  input  logic RANGE,  // 1 selects active
  input  real  SENSE,  // divider top
  input  real  LOAD    // current drawn from VOUT by the domain (A)
);

  localparam int SLEEP_LOW = 0, SLEEP_HIGH = 1, ACTIVE_LOW = 2, ACTIVE_HIGH = 3;
  localparam int POINTS = 4;

  // BLOCK-RUN PARAMETERS
  real cc, cload, beta, rdiv, vin_run;
  real load [POINTS];
  real vout_op [POINTS], vgate_op [POINTS], vfb_op [POINTS], vref_op [POINTS];
  real gm1 [POINTS], ro1 [POINTS], cgate [POINTS], iup [POINTS], idown [POINTS];
  real gm_pass [POINTS], gds_pass [POINTS], rz [POINTS], iq [POINTS];

  // STATE
  real step_ns = 10.0;   // integration step; benches may change it between runs
  real gate;             // pass gate against VSS
  real miller;           // charge state of Cc, gate side less the Rz side
  real vout;             // against VSS
  real pass_current, miller_current, ground_current, supply_current;
  event stepped;         // VOUT has taken its new value

  // PARAMETER FILE
  // Every value below comes from the model bench's block runs at one corner and
  // is named by the plusarg rufous_rail_params. A missing key stops the run.
  // Icarus can't case on strings, so the keys are compared in turn.
  function automatic int point_index(input string suffix);
    if (suffix == "sleep_low") return SLEEP_LOW;
    if (suffix == "sleep_high") return SLEEP_HIGH;
    if (suffix == "active_low") return ACTIVE_LOW;
    if (suffix == "active_high") return ACTIVE_HIGH;
    return -1;
  endfunction

  task automatic store(input string key, input real value);
    int cut, p;
    string name;
    if (key == "cc") cc = value;
    if (key == "cload") cload = value;
    if (key == "beta") beta = value;
    if (key == "rdiv") rdiv = value;
    if (key == "vin") vin_run = value;
    p = -1;
    for (cut = 1; cut < key.len() - 1 && p < 0; cut++)
      if (key[cut] == "_") begin
        name = key.substr(0, cut - 1);
        p = point_index(key.substr(cut + 1, key.len() - 1));
      end
    if (p >= 0) begin
      if (name == "load") load[p] = value;
      if (name == "vout") vout_op[p] = value;
      if (name == "vgate") vgate_op[p] = value;
      if (name == "vfb") vfb_op[p] = value;
      if (name == "vref") vref_op[p] = value;
      if (name == "gm1") gm1[p] = value;
      if (name == "ro1") ro1[p] = value;
      if (name == "cgate") cgate[p] = value;
      if (name == "iup") iup[p] = value;
      if (name == "idown") idown[p] = value;
      if (name == "gm_pass") gm_pass[p] = value;
      if (name == "gds_pass") gds_pass[p] = value;
      if (name == "rz") rz[p] = value;
      if (name == "iq") iq[p] = value;
    end
  endtask

  task automatic read_parameters(input string path);
    int handle, fields, p;
    string line, key;
    real value, nan;
    nan = not_a_number();
    cc = nan; cload = nan; beta = nan; rdiv = nan; vin_run = nan;
    for (p = 0; p < POINTS; p++) begin
      load[p] = nan; vout_op[p] = nan; vgate_op[p] = nan; vfb_op[p] = nan; vref_op[p] = nan;
      gm1[p] = nan; ro1[p] = nan; cgate[p] = nan; iup[p] = nan; idown[p] = nan;
      gm_pass[p] = nan; gds_pass[p] = nan; rz[p] = nan; iq[p] = nan;
    end
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "rufous_rail: cannot open parameter file %s", path);
    while ($fgets(line, handle) != 0) begin
      if (line.len() > 0 && line[0] != "#" && line[0] != "\n") begin
        fields = $sscanf(line, "%s %f", key, value);
        if (fields != 2) $fatal(1, "rufous_rail: unreadable line in %s: %s", path, line);
        store(key, value);
      end
    end
    $fclose(handle);
    if (missing(cc) || missing(cload) || missing(beta) || missing(rdiv) || missing(vin_run))
      $fatal(1, "rufous_rail: %s lacks cc, cload, beta, rdiv or vin", path);
    for (p = 0; p < POINTS; p++)
      if (missing(load[p]) || missing(vout_op[p]) || missing(vgate_op[p]) || missing(vfb_op[p])
          || missing(vref_op[p]) || missing(gm1[p]) || missing(ro1[p]) || missing(cgate[p])
          || missing(iup[p]) || missing(idown[p]) || missing(gm_pass[p]) || missing(gds_pass[p])
          || missing(rz[p]) || missing(iq[p]))
        $fatal(1, "rufous_rail: %s lacks a parameter of point %0d", path, p);
  endtask

  function automatic bit missing(input real value);
    return value != value;
  endfunction

  function automatic real not_a_number;
    return $bitstoreal(64'h7ff8_0000_0000_0000);
  endfunction

  // RANGE INTERPOLATION
  // A parameter moves with the pass current between the two ends of the range's
  // load span, geometrically, and holds its end value outside the span.
  function automatic real span_weight(input int low, input real current);
    real w;
    w = $ln((current > 1e-12 ? current : 1e-12) / load[low]) / $ln(load[low + 1] / load[low]);
    return w < 0.0 ? 0.0 : (w > 1.0 ? 1.0 : w);
  endfunction

  function automatic real geometric(input real low_value, input real high_value, input real w);
    return low_value * $pow(high_value / low_value, w);
  endfunction

  function automatic real linear(input real low_value, input real high_value, input real w);
    return low_value + w * (high_value - low_value);
  endfunction

  // ERROR AMPLIFIER
  // Transconductance gm1 into the gate, slewing at the mirror's largest output
  // current each way. Its output resistance returns the gate to the voltage that
  // the measured operating point implies, which carries the systematic offset.
  function automatic real amplifier_current(input real drive, input real up, input real down);
    return drive >= 0.0 ? up * $tanh(drive / up) : down * $tanh(drive / down);
  endfunction

  function automatic real amplifier_slope(input real drive, input real up, input real down);
    real t;
    t = drive >= 0.0 ? $tanh(drive / up) : $tanh(drive / down);
    return 1.0 - t * t;
  endfunction

  // PASS DEVICE
  // gm and gds follow power laws of the drain current between the measured points,
  // and Vsg(I) is the integral of 1/gm, so the curve is continuous across both
  // ranges. The lower segment runs from sleep_low to sleep_high, the upper one
  // from active_low to active_high, and each extends past its ends.
  localparam int LOWER = 0, UPPER = 1;
  real seg_current [2], seg_gm [2], seg_gds [2], seg_vsg [2], seg_vsd [2];
  real gm_power [2], gds_power [2];
  real rest [POINTS];

  function automatic real drain(input int p);  // pass current at a measured point
    return load[p] + vout_op[p] / rdiv;
  endfunction

  function automatic real vsg_of(input int seg, input real current);
    real k;
    k = gm_power[seg];
    if (k > 0.999999 && k < 1.000001)
      return seg_vsg[seg] + seg_current[seg] / seg_gm[seg] * $ln(current / seg_current[seg]);
    return seg_vsg[seg] + ($pow(current, 1.0 - k) - $pow(seg_current[seg], 1.0 - k))
                          / ((1.0 - k) * seg_gm[seg] * $pow(seg_current[seg], -k));
  endfunction

  function automatic real channel_current(input real vsg);
    real k, bracket;
    int seg;
    seg = vsg > seg_vsg[UPPER] ? UPPER : LOWER;
    k = gm_power[seg];
    if (k > 0.999999 && k < 1.000001)
      return seg_current[seg] * $exp(seg_gm[seg] / seg_current[seg] * (vsg - seg_vsg[seg]));
    bracket = $pow(seg_current[seg], 1.0 - k)
              + (1.0 - k) * seg_gm[seg] * $pow(seg_current[seg], -k) * (vsg - seg_vsg[seg]);
    return bracket > 0.0 ? $pow(bracket, 1.0 / (1.0 - k)) : 0.0;
  endfunction

  // Channel current with its output conductance, and a triode roll-off that only
  // matters near dropout and while VIN ramps. The slopes come back for the step.
  real pass_gm, pass_gds;

  function automatic real pass_device(input real vsg, input real vsd);
    real channel, ratio, gm, gds, vdsat, early, t;
    int seg;
    channel = channel_current(vsg);
    if (channel <= 0.0) begin
      pass_gm = 0.0;
      pass_gds = 0.0;
      return 0.0;
    end
    seg = channel > seg_current[UPPER] ? UPPER : LOWER;
    ratio = channel / seg_current[seg];
    gm = seg_gm[seg] * $pow(ratio, gm_power[seg]);
    gds = seg_gds[seg] * $pow(ratio, gds_power[seg]);
    vdsat = 2.0 * channel / gm;
    early = 1.0 + (vsd - seg_vsd[seg]) * gds / channel;
    if (early < 0.0) early = 0.0;
    t = $tanh(2.0 * vsd / vdsat);
    pass_gm = gm * early * t;
    pass_gds = gds * t + channel * early * (1.0 - t * t) * 2.0 / vdsat;
    return channel * early * t;
  endfunction

  task automatic prepare;
    int seg, p;
    for (seg = LOWER; seg <= UPPER; seg++) begin
      p = seg == LOWER ? SLEEP_LOW : ACTIVE_LOW;
      seg_current[seg] = drain(p);
      seg_gm[seg] = gm_pass[p];
      seg_gds[seg] = gds_pass[p];
      seg_vsd[seg] = vin_run - vout_op[p];
      gm_power[seg] = $ln(gm_pass[p + 1] / gm_pass[p]) / $ln(drain(p + 1) / drain(p));
      gds_power[seg] = $ln(gds_pass[p + 1] / gds_pass[p]) / $ln(drain(p + 1) / drain(p));
    end
    seg_vsg[LOWER] = vin_run - vgate_op[SLEEP_LOW];
    seg_vsg[UPPER] = vsg_of(LOWER, seg_current[UPPER]);
    for (p = 0; p < POINTS; p++)
      rest[p] = vgate_op[p] - ro1[p] * amplifier_current(gm1[p] * (vfb_op[p] - vref_op[p]), iup[p], idown[p]);
  endtask

  // ONE STEP
  // Backward Euler on the gate and VOUT nodes. Cc and Rz in series become one
  // conductance with a source, and the pass device is linearised at the present
  // state, so the stiff Rz-Cc pole never limits the step.
  task automatic advance;
    real dt, vin, vfb, vref, w, g1, r1, cg, up, down, r_z, g_c, gate_rest;
    real i_pass, di_dgate, di_dvout, i_amp, di_dfb;
    real a11, a12, a21, a22, b1, b2, det, gate_next, vout_next;
    int low;
    dt = step_ns * 1e-9;
    vin = VIN - VSS;
    vfb = beta * (SENSE - VSS);
    vref = VREF - VSS;
    low = RANGE ? ACTIVE_LOW : SLEEP_LOW;

    // range parameters at the present pass current
    w = span_weight(low, pass_current);
    g1 = geometric(gm1[low], gm1[low + 1], w);
    r1 = geometric(ro1[low], ro1[low + 1], w);
    cg = geometric(cgate[low], cgate[low + 1], w);
    up = geometric(iup[low], iup[low + 1], w);
    down = geometric(idown[low], idown[low + 1], w);
    r_z = geometric(rz[low], rz[low + 1], w);
    gate_rest = linear(rest[low], rest[low + 1], w);
    ground_current = linear(iq[low], iq[low + 1],
                            (pass_current - drain(low)) / (drain(low + 1) - drain(low)));
    if (ground_current < iq[low]) ground_current = iq[low];

    // linearised devices
    i_pass = pass_device(vin - gate, vin - vout);
    di_dgate = -pass_gm;
    di_dvout = -pass_gds;
    i_amp = amplifier_current(g1 * (vfb - vref), up, down);
    di_dfb = g1 * amplifier_slope(g1 * (vfb - vref), up, down);
    g_c = 1.0 / (r_z + dt / cc);

    // gate: cg dg/dt = i_amp - (g - gate_rest) / r1 - i_miller
    // vout: cload dv/dt = i_pass + i_miller - LOAD - v / rdiv
    // i_miller = g_c (g - v - miller). FB follows VOUT's step on top of SENSE, so the
    // loop is implicit whether SENSE is VOUT itself or VOUT with a source in series.
    a11 = cg / dt + 1.0 / r1 + g_c;
    a12 = -g_c - di_dfb * beta;
    b1 = cg / dt * gate + i_amp - di_dfb * beta * vout + gate_rest / r1 + g_c * miller;
    a21 = -g_c - di_dgate;
    a22 = cload / dt + g_c + 1.0 / rdiv - di_dvout;
    b2 = cload / dt * vout + i_pass - di_dgate * gate - di_dvout * vout - g_c * miller - LOAD;
    det = a11 * a22 - a12 * a21;
    gate_next = (b1 * a22 - a12 * b2) / det;
    vout_next = (a11 * b2 - a21 * b1) / det;

    if (gate_next > vin) gate_next = vin;
    if (gate_next < 0.0) gate_next = 0.0;
    miller_current = g_c * (gate_next - vout_next - miller);
    miller = miller + dt * miller_current / cc;
    gate = gate_next;
    vout = vout_next;
    pass_current = pass_device(vin - gate, vin - vout);
    supply_current = pass_current + ground_current - vout / rdiv;
  endtask

  // START
  // The loop starts at its operating point for the range and load it finds, so a
  // top-level run needs no boot phase. VIN's own start-up is not modelled.
  string path;
  int p_start;
  initial begin
    if (!$value$plusargs("rufous_rail_params=%s", path))
      $fatal(1, "rufous_rail: no +rufous_rail_params=FILE");
    read_parameters(path);
    prepare();
    #0;
    p_start = RANGE ? ACTIVE_LOW : SLEEP_LOW;
    pass_current = LOAD + vout_op[p_start] / rdiv;
    vout = vout_op[p_start];
    gate = VIN - VSS - vsg_of(pass_current > seg_current[UPPER] ? UPPER : LOWER, pass_current);
    miller = gate - vout;
    forever begin
      if (RANGE !== 1'b0 && RANGE !== 1'b1) begin
        VOUT = not_a_number();
      end else begin
        advance();
        VOUT = VSS + vout;
      end
      -> stepped;
      #(step_ns);
    end
  end

endmodule

module rufous_rail (
  input  real  VIN,
  output real  VOUT,
  input  real  VSS,
  input  real  VREF,
  input  logic RANGE  // 1 selects active
);

  real load_current = 0.0;  // domain current (A); a top-level run drives it by reference

  rufous_rail_loop loop (
    .VIN(VIN), .VOUT(VOUT), .VSS(VSS), .VREF(VREF), .RANGE(RANGE),
    .SENSE(VOUT), .LOAD(load_current)
  );

endmodule
