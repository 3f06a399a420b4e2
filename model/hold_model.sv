// =============================================================================
// hold_model.sv -- real-number model of the gain-of-two hold stage
// =============================================================================

`timescale 1ps / 1ps

module hold_model (input logic CLK, input logic [1:0] SEL, input logic HOLDX,
                   input real VIN, input real VQ, output real VOUT);

  // ---------------------------------------------------------------------------
  // Parameters, from +params=FILE with +NAME=value overrides
  // ---------------------------------------------------------------------------

  localparam int COUNT = 14;
  string names [COUNT] = '{"cap_gain", "a0", "beta", "slew_v_ns", "wn_mhz", "zeta",
                           "slow_share", "slow_ns", "offset_v", "noise_v",
                           "hold_delay_ns", "step_ps", "seed", "stuck"};
  real   values[COUNT];
  bit    given [COUNT];

  function automatic int index_of(string name);
    for (int i = 0; i < COUNT; i++)
      if (names[i] == name) return i;
    return -1;
  endfunction

  function automatic real value_of(string name);
    return values[index_of(name)];
  endfunction

  task automatic read_parameters();
    string  path, line, name;
    real    value;
    integer handle, fields, number, cut;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "hold_model: no +params=FILE given");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "hold_model: cannot open %s", path);

    number = 0;
    while ($fgets(line, handle)) begin
      number++;
      cut = -1;
      for (int i = 0; i < line.len(); i++)
        if (cut < 0 && line[i] == "#") cut = i;
      if (cut == 0)     line = "";
      else if (cut > 0) line = line.substr(0, cut - 1);
      name = "";
      fields = $sscanf(line, "%s %f", name, value);
      if (name == "") continue;
      if (fields != 2)
        $fatal(1, "hold_model: %s:%0d: expected a name and a number", path, number);
      if (index_of(name) < 0)
        $fatal(1, "hold_model: %s:%0d: unknown parameter %s", path, number, name);
      values[index_of(name)] = value;
      given[index_of(name)]  = 1;
    end
    $fclose(handle);

    for (int i = 0; i < COUNT; i++)
      if ($value$plusargs({names[i], "=%f"}, value)) begin
        values[i] = value;
        given[i]  = 1;
      end

    // seed and stuck may be left out; every figure of the stage may not
    if (!given[index_of("seed")])  values[index_of("seed")]  = 1;
    if (!given[index_of("stuck")]) values[index_of("stuck")] = 0;
    for (int i = 0; i < COUNT; i++)
      if (!given[i] && names[i] != "seed" && names[i] != "stuck")
        $fatal(1, "hold_model: parameter %s missing from %s", names[i], path);

    foreach (names[i])
      if (values[i] < 0 && names[i] != "offset_v")
        $fatal(1, "hold_model: %s is negative", names[i]);
    if (value_of("a0") == 0 || value_of("beta") == 0 || value_of("wn_mhz") == 0 || value_of("zeta") == 0
        || value_of("slew_v_ns") == 0 || value_of("slow_ns") == 0 || value_of("step_ps") < 1)
      $fatal(1, "hold_model: a0, beta, wn, zeta, slew, slow_ns and step must be above zero");
    if (value_of("slow_share") >= 1)
      $fatal(1, "hold_model: slow_share must be below one");
  endtask

  // ---------------------------------------------------------------------------
  // Loop constants
  // ---------------------------------------------------------------------------

  // Two-pole loop: the output node integrates at wu and a second pole p2
  // sits inside the amplifier, so wn^2 = wu*p2 and 2*zeta*wn = p2.
  localparam real TWO_PI = 6.283185307179586;

  real    static_gain, wn, pole2, unity, slew, tau_slow, slow_share, step_ps, dt;
  integer seed;
  bit     stuck;

  initial begin
    read_parameters();
    static_gain  = value_of("cap_gain") / (1.0 + 1.0 / (value_of("a0") * value_of("beta")));
    wn           = TWO_PI * value_of("wn_mhz") * 1e6;
    pole2        = 2.0 * value_of("zeta") * wn;
    unity        = wn / (2.0 * value_of("zeta"));
    slew         = value_of("slew_v_ns") * 1e9;

    tau_slow     = value_of("slow_ns") * 1e-9;
    slow_share   = value_of("slow_share");
    step_ps      = value_of("step_ps");
    dt           = step_ps * 1e-12;
    seed         = $rtoi(value_of("seed"));
    stuck        = value_of("stuck") != 0;
  end

  // ---------------------------------------------------------------------------
  // Phases
  // ---------------------------------------------------------------------------

  // hold is the model's PH2; a rising CLK with HOLDX high keeps it.
  logic hold  = 0;
  logic track = 0;
  real  sampled, target, began;
  integer draw;

  always @(posedge CLK)
    if (!HOLDX) begin
      hold  <= 0;
      track <= 1;
    end

  // A fall after a skipped track phase starts no new sample.
  always @(negedge CLK) begin : sample
    if (!track) disable sample;
    track <= 0;
    case (SEL)
      2'b00: sampled = VIN;
      2'b01: sampled = 0.0;
      2'b10: sampled = VQ;
      2'b11: sampled = -VQ;
    endcase
    draw   = $dist_normal(seed, 0, 1000000);
    target = static_gain * (sampled + value_of("offset_v") + value_of("noise_v") * draw / 1.0e6);
    #(value_of("hold_delay_ns") * 1000.0);
    if (!CLK) begin
      hold  <= 1;
      began = $realtime * 1e-12;
    end
  end

  // ---------------------------------------------------------------------------
  // Settling in hold
  // ---------------------------------------------------------------------------

  // The output rate is the integrator's, held within the slew rate, and the
  // inner state is clamped with it so that it does not wind up while slewing.
  // The slow settling component moves the loop's goal: it starts short of
  // the target by the slow share of the step and closes on the slow time
  // constant, and the loop follows it. The part still to come (slow_left)
  // decays only while the loop is linear: while the input pair is steered
  // fully the boosters do not settle, so a step that slews keeps its whole
  // slow share until slewing ends.
  real output_v = 0.0, inner = 0.0, slow_left, goal, error, rate, demand, last_demand, linear;

  always begin
    @(posedge hold);
    output_v    = 0.0;
    inner       = 0.0;
    slow_left   = slow_share;
    last_demand = 0.0;
    while (hold) begin
      #(step_ps);
      goal     = target * (1.0 - slow_left);
      error    = goal - output_v;
      inner    = inner + (1.0 - $exp(-pole2 * dt)) * (error - inner);
      demand   = (inner < 0 ? -inner : inner) * unity;

      // linear share of the step, split where the demanded rate crosses the
      // slew rate, so that the slow part moves smoothly with the parameters
      if (demand <= slew && last_demand <= slew) linear = 1.0;
      else if (demand > slew && last_demand > slew) linear = 0.0;
      else if (demand <= slew) linear = (slew - demand) / (last_demand - demand);
      else linear = (slew - last_demand) / (demand - last_demand);
      slow_left   = slow_left * $exp(-linear * dt / tau_slow);
      last_demand = demand;

      if (demand > slew) inner = (inner > 0 ? slew : -slew) / unity;
      rate     = unity * inner;
      output_v = output_v + dt * rate;
    end
    output_v = 0.0;
  end

  assign VOUT = (stuck || !hold) ? 0.0 : output_v;

endmodule
