// SAR converter, real-number model

`timescale 1ns / 1ps

module sar_adc_model (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vin,
    input  real        vreft,
    input  real        vrefb,
    input  real        vcm,
    input  logic       async_en,
    output logic [9:0] data,
    output logic       eoc,
    output logic       ovr,
    output logic       busy
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real HALF_PERIOD_NS = 35.7;
  localparam real FEMTO = 1e-15;

  // Block parameters, from block simulations (ideal with +ideal)
  real cap_p[9];
  real cap_n[9];
  real cap_dummy_p, cap_dummy_n;
  real cap_substrate_p, cap_substrate_n;
  real cap_outside;
  real gain0, gain1, gain2, gain3;
  real offset_v, noise_v, delay_ns, tau_ns;
  real temp_c;
  bit  noisy;

  // Asynchronous loop, in ns: read with +async (nominal with +ideal)
  real t3_ns, delay_rise_ns, gate_ns, valid_copy_ns, precharge_ns;
  bit  loop_given;

  // Controller
  logic       sample, comp_en, comp_p, comp_n;
  logic [8:0] cm, up_p, up_n;
  logic       valid = 1'b0;

  sar_control control (
      .clk     (clk),
      .rst_n   (rst_n),
      .comp_p  (comp_p),
      .comp_n  (comp_n),
      .valid   (valid),
      .async_en(async_en),
      .sample  (sample),
      .comp_en (comp_en),
      .cm      (cm),
      .up_p    (up_p),
      .up_n    (up_n),
      .data    (data),
      .eoc     (eoc),
      .ovr     (ovr),
      .busy    (busy)
  );

  // Fixed-seed normal numbers: xorshift64* and Box-Muller
  longint unsigned state = 64'h9e3779b97f4a7c15;

  function automatic real uniform();
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    return (real'((state * 64'h2545f4914f6cdd1d) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real normal();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  // Read one parameter, which must be given unless the model is ideal
  function automatic real parameter_value(string name, real ideal, bit is_ideal);
    real value;
    if ($value$plusargs({name, "=%f"}, value)) return value;
    if (!is_ideal) $fatal(1, "model parameter +%s is missing", name);
    return ideal;
  endfunction

  initial begin
    bit is_ideal;
    int unsigned seed;
    is_ideal = $test$plusargs("ideal");
    for (int k = 0; k < 9; k++) begin
      cap_p[k] = parameter_value($sformatf("cap_p%0d", k), real'(1 << k), is_ideal);
      cap_n[k] = parameter_value($sformatf("cap_n%0d", k), real'(1 << k), is_ideal);
    end
    cap_dummy_p     = parameter_value("cap_dummy_p", 1.0, is_ideal);
    cap_dummy_n     = parameter_value("cap_dummy_n", 1.0, is_ideal);
    cap_substrate_p = parameter_value("cap_substrate_p", 0.0, is_ideal);
    cap_substrate_n = parameter_value("cap_substrate_n", 0.0, is_ideal);
    cap_outside     = parameter_value("cap_outside", 0.0, is_ideal);
    gain0           = parameter_value("sampler_gain0", 0.0, is_ideal);
    gain1           = parameter_value("sampler_gain1", 1.0, is_ideal);
    gain2           = parameter_value("sampler_gain2", 0.0, is_ideal);
    gain3           = parameter_value("sampler_gain3", 0.0, is_ideal);
    offset_v        = parameter_value("comparator_offset", 0.0, is_ideal);
    noise_v         = parameter_value("comparator_noise", 0.0, is_ideal);
    delay_ns        = parameter_value("comparator_delay", 0.0, is_ideal);
    tau_ns          = parameter_value("comparator_tau", 0.0, is_ideal);
    temp_c          = parameter_value("temperature", 27.0, is_ideal);
    noisy           = $test$plusargs("noise");
    loop_given      = is_ideal || $test$plusargs("async");
    if (loop_given) begin
      t3_ns         = parameter_value("t3_ns", 22.0, is_ideal);
      delay_rise_ns = parameter_value("delay_rise_ns", 0.5, is_ideal);
      gate_ns       = parameter_value("gate_ns", 0.2, is_ideal);
      valid_copy_ns = parameter_value("valid_copy_ns", 1.0, is_ideal);
      precharge_ns  = parameter_value("precharge_ns", 0.7, is_ideal);
    end
    if ($value$plusargs("seed=%d", seed)) state ^= 64'(seed) * 64'hbf58476d1ce4e5b9;
  end

  // Whole top-plate node of each side
  function automatic real total_p();
    real total = cap_dummy_p + cap_substrate_p + cap_outside;
    for (int k = 0; k < 9; k++) total += cap_p[k];
    return total;
  endfunction

  function automatic real total_n();
    real total = cap_dummy_n + cap_substrate_n + cap_outside;
    for (int k = 0; k < 9; k++) total += cap_n[k];
    return total;
  endfunction

  // Hold: the sampler's transfer, then kT/C on each plate
  real held_p, held_n;

  always @(negedge sample) begin
    real held, sigma_p, sigma_n;
    held = gain0 + gain1 * vin + gain2 * vin ** 2 + gain3 * vin ** 3;
    held_p = vcm + held / 2;
    held_n = vcm - held / 2;
    if (noisy) begin
      sigma_p = $sqrt(BOLTZMANN * (temp_c + 273.15) / (total_p() * FEMTO));
      sigma_n = $sqrt(BOLTZMANN * (temp_c + 273.15) / (total_n() * FEMTO));
      held_p += sigma_p * normal();
      held_n += sigma_n * normal();
    end
  end

  // Charge redistribution: each bottom plate that leaves VCM moves its top plate
  function automatic real bottom(logic at_vcm, logic up);
    return at_vcm ? vcm : (up ? vreft : vrefb);
  endfunction

  function automatic real top_p();
    real moved = 0.0;
    for (int k = 0; k < 9; k++) moved += cap_p[k] * (bottom(cm[k], up_p[k]) - vcm);
    return held_p + moved / total_p();
  endfunction

  function automatic real top_n();
    real moved = 0.0;
    for (int k = 0; k < 9; k++) moved += cap_n[k] * (bottom(cm[k], up_n[k]) - vcm);
    return held_n + moved / total_n();
  endfunction

  // Trip shift with the DAC state
  // Kickback reaches the plates through bottom plates driven by a pfet on one side and an nfet
  // on the other, so the trip point moves by comparator_trip_shift from every pair at VCM to
  // every pair towards +full-scale. The state runs from -1 to +1, each pair weighted by its
  // capacitors.
  real trip_shift_v;

  initial trip_shift_v = parameter_value("comparator_trip_shift", 0.0, $test$plusargs("ideal"));

  function automatic real dac_state();
    real moved = 0.0, total = 0.0;
    for (int k = 0; k < 9; k++) begin
      total += cap_p[k] + cap_n[k];
      if (!cm[k]) moved += (up_n[k] ? 1.0 : -1.0) * (cap_p[k] + cap_n[k]);
    end
    return moved / total;
  endfunction

  // Comparator: offset and noise at the input, decision time growing as the log of the overdrive
  function automatic real decision_time_ns(real overdrive);
    real magnitude, decision_ns;
    magnitude = overdrive > 0.0 ? overdrive : -overdrive;
    decision_ns = delay_ns + tau_ns * $ln(1e-3 / (magnitude + 1e-30));
    return decision_ns < 0.0 ? 0.0 : decision_ns;
  endfunction

  function automatic real comparator_input();
    real overdrive;
    overdrive = top_p() - top_n() + offset_v - trip_shift_v * dac_state();
    if (noisy) overdrive += noise_v * normal();
    return overdrive;
  endfunction

  // Comparator clock and valid flag, the delay cell's output, and the tickets of their changes
  logic        comp_clk = 1'b0;
  logic        flag = 1'b0;
  logic        delayed = 1'b0;
  int unsigned clock_ticket, flag_ticket, copy_ticket, delay_ticket;

  // Synchronous mode: a decision slower than the low half never reaches the SR latch, which
  // keeps the last one. With the loop's parameters given, the comparator's valid fires here
  // too, as the drawn comparator's does, so that the logic bench sees the loop stay still.
  initial begin
    comp_p = 1'b0;
    comp_n = 1'b1;
  end

  always @(negedge clk) begin
    if (comp_en && !async_en) begin
      real overdrive, decision_ns;
      logic decision;
      overdrive = comparator_input();
      decision = overdrive > 0.0;
      decision_ns = decision_time_ns(overdrive);
      if (decision_ns < HALF_PERIOD_NS) begin
        #(decision_ns);
        comp_p = decision;
        comp_n = !decision;
        if (loop_given) begin
          double_pending = 1'b0;
          flag_ticket++;
          flag = 1'b1;
        end
      end
    end
  end

  always @(posedge clk)
    if (!async_en && flag) begin
      flag_ticket++;
      fork
        precharge(flag_ticket);
      join_none
    end

  // Asynchronous mode: the loop of clock gate, comparator, registering copy of valid and delay
  // cell. Each node is an inertial delay: a change lands only if its inputs have not moved
  // again meanwhile, which each node's ticket tracks.
  // Test hooks for the logic bench: the evaluation (0 is b9) whose valid edge is lost, because
  // the comparator decides and never raises its flag, or doubled by a low pulse inside the
  // registering copy, which the delay cell filters. The next track disarms both.
  localparam real GLITCH_NS = 0.25;
  int evaluations;
  int suppress_evaluation = -1;
  int double_evaluation = -1;
  bit double_pending;

  always @(posedge sample) begin
    suppress_evaluation = -1;
    double_evaluation = -1;
  end

  always @(posedge comp_en)
    if (async_en) begin
      if (!loop_given) $fatal(1, "the asynchronous loop needs +async with its parameters, or +ideal");
      evaluations = 0;
    end

  // Clock gate: comp_clk = run and not delayed
  task automatic settle_comp_clk(logic level, int unsigned ticket);
    #(gate_ns);
    if (ticket == clock_ticket) comp_clk = level;
  endtask

  always @(comp_en or delayed or async_en) begin
    clock_ticket++;
    fork
      settle_comp_clk(async_en && comp_en && !delayed, clock_ticket);
    join_none
  end

  // Decide on the rising comparator clock, unless the clock falls first
  task automatic decide(int unsigned ticket, int index);
    real  overdrive;
    logic decision;
    overdrive = comparator_input();
    decision = overdrive > 0.0;
    #(decision_time_ns(overdrive));
    if (ticket != clock_ticket || !comp_clk) return;
    comp_p = decision;
    comp_n = !decision;
    if (index == suppress_evaluation) return;
    double_pending = index == double_evaluation;
    flag_ticket++;
    flag = 1'b1;
  endtask

  always @(posedge comp_clk) begin
    int index;
    index = evaluations++;
    fork
      decide(clock_ticket, index);
    join_none
  end

  // Precharge clears the flag
  task automatic precharge(int unsigned ticket);
    #(precharge_ns);
    if (ticket == flag_ticket) flag = 1'b0;
  endtask

  always @(negedge comp_clk) begin
    flag_ticket++;
    fork
      precharge(flag_ticket);
    join_none
  end

  // Registering copy of the flag, which trails comp_p and comp_n
  task automatic copy_flag(logic level, bit doubled, int unsigned ticket);
    #(valid_copy_ns);
    if (ticket != copy_ticket) return;
    valid = level;
    if (!doubled) return;
    #(GLITCH_NS);
    if (ticket != copy_ticket) return;
    valid = 1'b0;
    #(GLITCH_NS);
    if (ticket != copy_ticket) return;
    valid = 1'b1;
  endtask

  always @(flag) begin
    copy_ticket++;
    fork
      copy_flag(flag, flag && double_pending, copy_ticket);
    join_none
  end

  // Delay cell: a rising edge passes quickly, a falling one after T3
  task automatic settle_delayed(logic level, int unsigned ticket);
    #(level ? delay_rise_ns : t3_ns);
    if (ticket == delay_ticket) delayed = level;
  endtask

  always @(valid) begin
    delay_ticket++;
    fork
      settle_delayed(valid, delay_ticket);
    join_none
  end

  // Conversion time from the hold edge to the tenth registration, worst over the run
  realtime hold_ns;
  int      valid_edges;
  real     worst_conversion_ns = 0.0;
  int      timed_conversions = 0;

  always @(negedge sample) begin
    hold_ns = $realtime;
    valid_edges = 0;
  end

  always @(posedge valid)
    if (async_en && rst_n) begin
      valid_edges++;
      if (valid_edges == 10) begin
        timed_conversions++;
        if ($realtime - hold_ns > worst_conversion_ns) worst_conversion_ns = $realtime - hold_ns;
      end
    end

endmodule
