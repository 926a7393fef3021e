// Controller bench around the ideal converter

`timescale 1ns / 1ps

module sar_logic_tb;

  localparam real HALF_PERIOD_NS = 35.7;
  localparam real SETTLE_NS = 1.0;
  localparam real LSB = 2.4 / 1024.0;
  localparam int  CONVERSION_CYCLES = 14;
  localparam int  TRACK_CYCLES = 3;
  localparam int  LAST_DECISION_CYCLE = 12;
  localparam int  LOAD_CYCLE = 13;
  localparam int  RANDOM_CODES = 400;
  localparam real CLOCK_HOLD_NS = 3000.0;
  localparam int  REPORTED_FAILURES = 25;
  localparam int  RETURN_CODES = 30;
  localparam int  LOOP_FAULT_POSITION = 180;
  localparam real REGISTER_SETTLE_NS = 0.1;
  localparam real SAMPLE_SETTLE_NS = 0.01;

  // The controller leaves reset on the second rising edge after rst_n rises, and its first
  // conversion starts there. That conversion is discarded, so the first eoc comes two
  // conversions later, on the 30th rising edge after the release.
  localparam int  SYNC_EDGES = 2;

  // Loop faults that the model can plant on one evaluation of a conversion
  typedef enum {
    NO_HOOK,
    SUPPRESS_VALID,
    DOUBLE_VALID
  } hook_t;

  typedef struct {
    real   vin;
    int    code;
    bit    counted;
    hook_t hook;
    int    evaluation;
  } conversion_t;

  bit         clk = 1'b1;
  logic       rst_n = 1'b0;
  real        vin = 0.0;
  logic [9:0] data;
  logic       eoc;
  logic       ovr;
  logic       busy;
  logic       async_en = 1'b0;

  sar_adc_model adc (
      .clk     (clk),
      .rst_n   (rst_n),
      .vin     (vin),
      .vreft   (1.5),
      .vrefb   (0.3),
      .vcm     (0.9),
      .async_en(async_en),
      .data    (data),
      .eoc     (eoc),
      .ovr     (ovr),
      .busy    (busy)
  );

  conversion_t plan[$];
  conversion_t loop_faults[$];
  conversion_t current;
  conversion_t discarded;
  int          codes_planned;
  int          codes_checked;
  int          last_code;
  int          failures;
  int          registrations;
  int          overruns;
  int          overruns_planned;
  real         last_valid_rise_ns = -1.0;
  int          checks;
  int          eoc_pulses;
  int          rises;
  int          cycle;
  int          conversion;
  logic [9:0]  last_data;
  bit          clock_held;
  bit          finished;
  real         last_rise_ns = -1.0;
  real         last_fall_ns = -1.0;
  localparam int unsigned RANDOM_SEED = 32'h2545_f491;
  int unsigned random_state = RANDOM_SEED;

  // Count and print a failed check
  function automatic void fail(string message);
    failures++;
    if (failures <= REPORTED_FAILURES) $display("FAIL %0.1f ns: %s", $realtime, message);
    else if (failures == REPORTED_FAILURES + 1)
      $display("FAIL further failures are counted, not printed");
  endfunction

  function automatic void expect_bit(string name, logic value, logic expected);
    checks++;
    if (value !== expected)
      fail($sformatf("%s is %b, expected %b (edge %0d, cycle %0d)", name, value, expected, rises, cycle));
  endfunction

  // Place each input at the centre of its code
  function automatic conversion_t centred(int code);
    conversion_t entry;
    entry.vin = (real'(code) - 511.5) * LSB;
    entry.code = code;
    entry.counted = 1'b1;
    entry.hook = NO_HOOK;
    entry.evaluation = -1;
    return entry;
  endfunction

  function automatic conversion_t over_range(real level);
    conversion_t entry;
    entry = centred(level > 0.0 ? 1023 : 0);
    entry.vin = level;
    return entry;
  endfunction

  function automatic conversion_t hooked(int code, hook_t hook, int evaluation);
    conversion_t entry;
    entry = centred(code);
    entry.hook = hook;
    entry.evaluation = evaluation;
    return entry;
  endfunction

  // Expectations of the loop faults. A lost valid edge at evaluation e stalls the loop until
  // cycle 13 after e registrations, with the bits below them at 0, and gives ovr. A doubled
  // edge at the tenth evaluation makes an eleventh registration, which gives ovr and leaves the
  // code right. A doubled edge at an earlier evaluation registers that decision twice and moves
  // the next pair with it, which the controller can't tell from two decisions of the same sign.
  // Its ten registrations end early with no ovr, and the bench expects exactly the code that
  // the ideal loop reaches with the repeated decision.
  function automatic int expected_registrations(conversion_t entry);
    case (entry.hook)
      SUPPRESS_VALID: return entry.evaluation;
      DOUBLE_VALID:   return entry.evaluation == 9 ? 11 : 10;
      default:        return 10;
    endcase
  endfunction

  function automatic bit expect_overrun(conversion_t entry);
    return expected_registrations(entry) != 10;
  endfunction

  // Run the ideal loop on the input, with the planted fault
  function automatic int loop_code(conversion_t entry);
    real  residue = entry.vin;
    logic decision = 1'b0;
    int   code = 0;
    for (int registration = 0; registration < 10; registration++) begin
      int position = 9 - registration;
      if (entry.hook == SUPPRESS_VALID && registration >= entry.evaluation) break;
      if (!(entry.hook == DOUBLE_VALID && registration == entry.evaluation + 1)) decision = residue > 0.0;
      if (decision) code |= 1 << position;
      if (position > 0) residue -= (decision ? 1.0 : -1.0) * 1.2 * real'(1 << (position - 1)) / 512.0;
    end
    return code;
  endfunction

  // Draw codes from a fixed-seed xorshift32
  function automatic int random_code();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return int'(random_state % 1024);
  endfunction

  task automatic build_plan();
    int patterns[8] = '{'h155, 'h2aa, 'h333, 'h0cc, 'h0f0, 'h30f, 'h01f, 'h3e0};

    // Cover both ends of the range, with full swings between them
    plan.push_back(centred(0));
    plan.push_back(centred(1));
    plan.push_back(centred(1022));
    plan.push_back(centred(1023));
    plan.push_back(centred(0));
    plan.push_back(centred(1023));
    plan.push_back(centred(1));

    // Go past full scale on both sides, by half an LSB first
    plan.push_back(over_range(512.5 * LSB));
    plan.push_back(over_range(-512.5 * LSB));
    plan.push_back(over_range(1.25));
    plan.push_back(over_range(-1.25));
    plan.push_back(over_range(2.0));
    plan.push_back(over_range(-2.0));

    // Cross mid-scale
    plan.push_back(centred(511));
    plan.push_back(centred(512));
    plan.push_back(centred(510));
    plan.push_back(centred(513));
    plan.push_back(centred(512));
    plan.push_back(centred(511));

    // Toggle every bit, alone and then as its complement
    for (int bit_index = 0; bit_index < 10; bit_index++) begin
      plan.push_back(centred(1 << bit_index));
      plan.push_back(centred(1023 ^ (1 << bit_index)));
    end
    foreach (patterns[index]) begin
      plan.push_back(centred(patterns[index]));
      plan.push_back(centred(1023 ^ patterns[index]));
    end

    repeat (RANDOM_CODES) plan.push_back(centred(random_code()));
  endtask

  // List the loop faults, each followed by a clean code
  task automatic build_loop_faults();
    loop_faults.push_back(hooked('h2aa, SUPPRESS_VALID, 4));
    loop_faults.push_back(centred('h155));
    loop_faults.push_back(hooked('h155, SUPPRESS_VALID, 9));
    loop_faults.push_back(centred('h2aa));
    loop_faults.push_back(hooked(1023, SUPPRESS_VALID, 0));
    loop_faults.push_back(centred(0));
    loop_faults.push_back(hooked('h333, DOUBLE_VALID, 9));
    loop_faults.push_back(centred('h0cc));
    loop_faults.push_back(hooked('h155, DOUBLE_VALID, 4));
    loop_faults.push_back(centred('h333));
    loop_faults.push_back(hooked('h2aa, DOUBLE_VALID, 8));
    loop_faults.push_back(centred('h155));
    loop_faults.push_back(hooked('h155, DOUBLE_VALID, 0));
    loop_faults.push_back(centred('h2aa));
    foreach (loop_faults[index]) begin
      if (loop_faults[index].hook != NO_HOOK && loop_code(loop_faults[index]) == loop_faults[index].code &&
          !expect_overrun(loop_faults[index]))
        fail($sformatf("the loop fault on code %0d would leave no trace", loop_faults[index].code));
      $display("loop fault %s at evaluation %0d on code %0d: expect code %0d after %0d registrations",
               loop_faults[index].hook.name(), loop_faults[index].evaluation, loop_faults[index].code,
               loop_code(loop_faults[index]), expected_registrations(loop_faults[index]));
    end
  endtask

  // Check the bench's own loop against every clean code of the plan
  task automatic check_plan();
    foreach (plan[index])
      if (plan[index].hook == NO_HOOK && loop_code(plan[index]) != plan[index].code)
        fail($sformatf("the ideal loop gives %0d for planned code %0d", loop_code(plan[index]), plan[index].code));
  endtask

  // Run the clock, which the bench can hold still in either phase.
  // It starts high, so that the controller's mode flip-flops take their falling edge before the
  // first rising one. Verilator applies a reset held from time 0 only on a clock edge, and the
  // gated clocks have none until the mode is taken.
  initial
    forever begin
      #(HALF_PERIOD_NS);
      wait (!clock_held);
      if (!clk) last_rise_ns = $realtime;
      clk = ~clk;
    end

  task automatic check_reset_values(string where);
    checks++;
    if (adc.sample !== 1'b1 || adc.comp_en !== 1'b0 || adc.cm !== '1 || adc.up_p !== '0 ||
        adc.up_n !== '0 || data !== '0 || eoc !== 1'b0 || ovr !== 1'b0 || busy !== 1'b0)
      fail($sformatf("%s: outputs are not at their reset values (sample %b comp_en %b cm %b up_p %b up_n %b data %0d eoc %b ovr %b busy %b)",
                     where, adc.sample, adc.comp_en, adc.cm, adc.up_p, adc.up_n, data, eoc, ovr, busy));
  endtask

  // Expect pairs 8 down to 9 - count off VCM after count registrations of the loop
  function automatic logic [8:0] registered_cm(int count);
    logic [8:0] pattern = '1;
    for (int pair = 9 - count; pair <= 8; pair++) if (pair >= 0) pattern[pair] = 1'b0;
    return pattern;
  endfunction

  task automatic check_pairs(logic [8:0] cm_pattern, int code, string where);
    checks++;
    if (adc.cm !== cm_pattern)
      fail($sformatf("cm is %b, expected %b (%s)", adc.cm, cm_pattern, where));
    for (int pair = 0; pair < 9; pair++)
      if (!cm_pattern[pair]) begin
        expect_bit($sformatf("up_n[%0d]", pair), adc.up_n[pair], code[pair+1]);
        expect_bit($sformatf("up_p[%0d]", pair), adc.up_p[pair], !code[pair+1]);
      end else if (async_en) begin
        expect_bit($sformatf("up_n[%0d] at VCM", pair), adc.up_n[pair], 1'b0);
        expect_bit($sformatf("up_p[%0d] at VCM", pair), adc.up_p[pair], 1'b0);
      end
  endtask

  // Expect pairs 8 down to 12 - cycle off VCM after the edge into cycles 4 to 12
  function automatic logic [8:0] expected_cm(int at_cycle);
    logic [8:0] pattern = '1;
    if (at_cycle >= 4 && at_cycle <= LAST_DECISION_CYCLE)
      for (int pair = LAST_DECISION_CYCLE - at_cycle; pair <= 8; pair++) pattern[pair] = 1'b0;
    return pattern;
  endfunction

  // Edges of busy and of the gated clocks in the conversion under way
  int busy_rises;
  int busy_falls;
  int frame_edges;
  int load_edges;
  int pair_edges[9];
  int pair_cycles[9];

  task automatic clear_conversion_edges();
    busy_rises = 0;
    busy_falls = 0;
    frame_edges = 0;
    load_edges = 0;
    pair_edges = '{default: 0};
    pair_cycles = '{default: -1};
  endtask

  // Give each group of flip-flops only the edges that it uses
  task automatic check_conversion_edges();
    checks++;
    if (busy_rises != 1 || busy_falls != 1)
      fail($sformatf("busy rose %0d and fell %0d times in one conversion", busy_rises, busy_falls));
    checks++;
    if (frame_edges != 4) fail($sformatf("the frame took %0d clock edges in one conversion, expected 4", frame_edges));
    checks++;
    if (load_edges != 1) fail($sformatf("the code register took %0d clock edges in one conversion", load_edges));
    for (int pair = 0; pair < 9; pair++) begin
      checks++;
      if (pair_edges[pair] != (async_en ? 0 : 1) || (!async_en && pair_cycles[pair] != LAST_DECISION_CYCLE - pair))
        fail($sformatf("synchronous pair %0d took %0d clock edges in one conversion, the last into cycle %0d",
                       pair, pair_edges[pair], pair_cycles[pair]));
    end
  endtask

  task automatic check_edge();
    bit loop_idle;

    rises++;
    cycle = rises <= SYNC_EDGES ? 0 : (rises - SYNC_EDGES) % CONVERSION_CYCLES;
    conversion = rises <= SYNC_EDGES ? 1 : (rises - SYNC_EDGES) / CONVERSION_CYCLES + 1;
    loop_idle = cycle >= LOAD_CYCLE || cycle <= TRACK_CYCLES;

    // Check the phase outputs
    expect_bit("sample", adc.sample, cycle < TRACK_CYCLES);
    expect_bit("eoc", eoc, cycle == 0 && conversion >= 3);
    expect_bit("ovr", ovr, async_en && cycle == 0 && conversion >= 3 && expect_overrun(current));
    if (!async_en) expect_bit("comp_en", adc.comp_en, cycle >= TRACK_CYCLES && cycle <= LAST_DECISION_CYCLE);
    else if (loop_idle) expect_bit("run", adc.comp_en, 1'b0);

    // Check busy: high from the hold edge, low again after the last registration
    if (!async_en || cycle <= TRACK_CYCLES || cycle >= LOAD_CYCLE)
      expect_bit("busy", busy, cycle >= TRACK_CYCLES && cycle <= LAST_DECISION_CYCLE);
    else if (conversion >= 2)
      expect_bit($sformatf("busy after %0d registrations", registrations), busy, registrations < 10);

    // Count the edges of busy and of the gated clocks over one conversion, from the edge into
    // cycle 1 to the edge into cycle 0. The conversion after a reset or a mode change is skipped.
    if (cycle == 0 && conversion >= 2) begin
      if (conversion >= 3) check_conversion_edges();
      clear_conversion_edges();
    end

    // Check each switched pair against the decision one bit above it. The loop's pairs move
    // between clock edges, so here they must match the registrations made so far.
    if (!async_en) check_pairs(expected_cm(cycle), current.code, $sformatf("edge %0d, cycle %0d", rises, cycle));
    else if (loop_idle) check_pairs('1, 0, $sformatf("loop at rest, edge %0d, cycle %0d", rises, cycle));
    else if (conversion >= 2)
      check_pairs(registered_cm(registrations), loop_code(current),
                  $sformatf("edge %0d, cycle %0d, %0d registrations", rises, cycle, registrations));

    // Let data change only on the edge into cycle 13 of a conversion that is not discarded
    checks++;
    if (data !== last_data && !(cycle == LOAD_CYCLE && conversion >= 2))
      fail($sformatf("data changed from %0d to %0d on edge %0d, cycle %0d of conversion %0d",
                     last_data, data, rises, cycle, conversion));
    last_data = data;

    // Check the code of the conversion that has just ended
    if (cycle == 0 && conversion >= 3) begin
      checks++;
      if (data !== 10'(async_en ? loop_code(current) : current.code))
        fail($sformatf("code %0d at eoc, expected %0d for %.6f V (%s at evaluation %0d)", data,
                       async_en ? loop_code(current) : current.code, current.vin, current.hook.name(),
                       current.evaluation));
      if (ovr === 1'b1) overruns++;
      last_code = int'(data);
      if (current.counted) begin
        codes_checked++;
        if (codes_checked % 100 == 0) $display("%0d codes checked", codes_checked);
      end
    end

    // Give each new conversion its input while it tracks, and arm its loop fault
    if (cycle == 0 && conversion >= 2) begin
      if (plan.size() > 0) current = plan.pop_front();
      else begin
        current = centred(512);
        current.counted = 1'b0;
      end
      vin = current.vin;
      if (current.hook == SUPPRESS_VALID) adc.suppress_evaluation = current.evaluation;
      if (current.hook == DOUBLE_VALID) adc.double_evaluation = current.evaluation;
    end
  endtask

  // Follow every rising edge with the expected state of the controller
  always @(posedge clk) begin
    #(SETTLE_NS);
    if (!rst_n) begin
      check_reset_values("in reset");
      last_data = data;
    end else check_edge();
  end

  // Flag an output that moves between rising edges while reset is released
  always @(adc.sample or data or eoc or ovr) begin
    checks++;
    if (rst_n && $realtime != last_rise_ns)
      fail($sformatf("an output changed %.3f ns after the last rising edge", $realtime - last_rise_ns));
  end

  // Let the pairs and comp_en move only on a rising edge of the clock in the synchronous mode.
  // The loop moves them on a rising edge of valid, and the clock only at the edge into cycle 13,
  // which the bench has not yet counted when these checks run.
  function automatic bit loop_edge();
    return $realtime == last_valid_rise_ns || ($realtime == last_rise_ns && cycle == LAST_DECISION_CYCLE);
  endfunction

  always @(adc.cm or adc.up_p or adc.up_n) begin
    checks++;
    if (rst_n && (async_en ? !loop_edge() : $realtime != last_rise_ns))
      fail($sformatf("a DAC output changed %.3f ns after the last rising edge of the clock and %.3f ns after valid's",
                     $realtime - last_rise_ns, $realtime - last_valid_rise_ns));
  end

  always @(negedge adc.comp_en) begin
    checks++;
    if (rst_n && (async_en ? !loop_edge() : $realtime != last_rise_ns))
      fail($sformatf("comp_en fell %.3f ns after the last rising edge of the clock and %.3f ns after valid's",
                     $realtime - last_rise_ns, $realtime - last_valid_rise_ns));
  end

  // Let comp_en rise on a rising edge in the synchronous mode, and run on the falling edge in
  // the hold cycle
  always @(posedge adc.comp_en) begin
    checks++;
    if (rst_n && async_en && (clk || $realtime != last_fall_ns || cycle != TRACK_CYCLES))
      fail($sformatf("run rose with the clock at %b in cycle %0d", clk, cycle));
    if (rst_n && !async_en && $realtime != last_rise_ns)
      fail($sformatf("comp_en rose %.3f ns after the last rising edge", $realtime - last_rise_ns));
  end

  // Let busy rise only on the hold edge, where sample falls, and fall only on the last
  // registration: the edge into cycle 13 in the synchronous mode, the tenth rising edge of valid
  // or the edge into cycle 13 in the asynchronous one. The checks after each edge and each
  // registration tell which registration it was.
  always @(posedge busy) begin
    checks++;
    if (rst_n) begin
      busy_rises++;
      if ($realtime != last_rise_ns || cycle != TRACK_CYCLES - 1)
        fail($sformatf("busy rose %.3f ns after the last rising edge, in cycle %0d", $realtime - last_rise_ns, cycle));
    end
  end

  always @(negedge busy) begin
    checks++;
    if (rst_n) begin
      busy_falls++;
      if (!($realtime == last_rise_ns && cycle == LAST_DECISION_CYCLE) && !(async_en && $realtime == last_valid_rise_ns))
        fail($sformatf("busy fell %.3f ns after the last rising edge of the clock and %.3f ns after valid's, in cycle %0d",
                       $realtime - last_rise_ns, $realtime - last_valid_rise_ns, cycle));
    end
  end

  // Keep busy low while the input is sampled
  always @(adc.sample or busy) begin
    #(SAMPLE_SETTLE_NS);
    checks++;
    if (rst_n && busy === 1'b1 && adc.sample === 1'b1) fail("busy is high while sample is high");
  end

  // Count the edges of the gated clocks
  always @(posedge adc.control.frame_clk) if (rst_n) frame_edges++;
  always @(posedge adc.control.load_clk) if (rst_n) load_edges++;

  for (genvar pair = 0; pair < 9; pair++) begin : pair_clocks
    always @(posedge adc.control.pair_clk[pair])
      if (rst_n) begin
        pair_edges[pair]++;
        pair_cycles[pair] = cycle + 1;
      end
  end

  // Give the mode flip-flops no edge once the controller leaves reset
  always @(posedge adc.control.mode_clk) begin
    checks++;
    if (adc.control.rst_sync_n) fail("the mode flip-flops were clocked after reset");
  end

  // Keep every pair at VCM while the input is sampled, once each change has settled. A reset
  // raises sample one flip-flop ahead of the pairs' resets, which come through pairs_reset_n and armed.
  always @(adc.sample or adc.cm) begin
    #(SAMPLE_SETTLE_NS);
    checks++;
    if (adc.sample === 1'b1 && adc.cm !== '1) fail($sformatf("cm is %b while sample is high", adc.cm));
  end

  // Give the flip-flops of the unused mode no clock edge while reset is released
  always @(posedge adc.control.sync_clk) begin
    checks++;
    if (rst_n && async_en) fail("the synchronous pairs were clocked in the asynchronous mode");
  end

  always @(posedge adc.control.count_clk or posedge (|adc.control.step_clk)) begin
    checks++;
    if (rst_n && !async_en) fail("a flip-flop of the loop was clocked in the synchronous mode");
  end

  // Count the loop's registrations from the hold edge, and the edges of each group's own clock
  int group_edges[11];

  always @(negedge adc.sample) begin
    registrations = 0;
    group_edges = '{default: 0};
  end

  for (genvar group = 0; group < 11; group++) begin : group_clocks
    always @(posedge adc.control.step_clk[group]) group_edges[group]++;
  end

  // Follow each registration: the pairs moved so far, and run until the tenth
  always @(posedge adc.valid) begin
    last_valid_rise_ns = $realtime;
    if (async_en && rst_n) begin
      registrations++;
      #(REGISTER_SETTLE_NS);
      if (conversion >= 2) begin
        check_pairs(registered_cm(registrations), loop_code(current), $sformatf("registration %0d", registrations));
        expect_bit($sformatf("run after registration %0d", registrations), adc.comp_en, registrations < 10);
        expect_bit($sformatf("busy after registration %0d", registrations), busy, registrations < 10);
      end
    end
  end

  // Check the loop just before the edge into cycle 13: its registrations, and run still high
  // only in a stalled loop
  always @(negedge clk) begin
    last_fall_ns = $realtime;
    #(SETTLE_NS);
    if (async_en && rst_n && cycle == LAST_DECISION_CYCLE && conversion >= 2) begin
      checks++;
      if (registrations != expected_registrations(current))
        fail($sformatf("%0d registrations before cycle 13, expected %0d (%s at evaluation %0d)", registrations,
                       expected_registrations(current), current.hook.name(), current.evaluation));
      expect_bit("run before cycle 13", adc.comp_en, registrations < 10);
      expect_bit("busy before cycle 13", busy, registrations < 10);

      // Give each pair and the b0 group one clock edge in a clean conversion
      if (current.hook == NO_HOOK)
        for (int group = 0; group < 10; group++) begin
          checks++;
          if (group_edges[group] != 1)
            fail($sformatf("group %0d of the loop took %0d clock edges in one conversion", group, group_edges[group]));
        end
    end
  end

  always @(posedge eoc) eoc_pulses++;

  task automatic assert_reset(string where);
    if (current.counted) plan.push_front(current);
    current = discarded;
    vin = discarded.vin;
    rises = 0;
    rst_n = 1'b0;
    $display("%0.1f ns: reset asserted %s", $realtime, where);
    #(SETTLE_NS);
    check_reset_values($sformatf("reset asserted %s", where));
  endtask

  // Release on a falling edge, away from the controller's clock
  task automatic release_reset();
    @(negedge clk);
    rst_n = 1'b1;
    $display("%0.1f ns: reset released", $realtime);
  endtask

  // Return just after the edge into the given cycle of a steady conversion
  task automatic wait_for_cycle(int target);
    do begin
      @(posedge clk);
      #(2 * SETTLE_NS);
    end while (!rst_n || cycle != target || conversion < 3);
  endtask

  task automatic wait_for_codes(int count);
    while (codes_checked < count) @(posedge clk);
  endtask

  task automatic hold_clock(string phase);
    clock_held = 1'b1;
    $display("%0.1f ns: clock held %s in cycle %0d", $realtime, phase, cycle);
    #(CLOCK_HOLD_NS);
    clock_held = 1'b0;
    $display("%0.1f ns: clock running again", $realtime);
  endtask

  // Stop a run that overstays, with its unchecked codes counted as failures
  initial begin
    real limit_ns;
    wait (codes_planned > 0);
    limit_ns = 2.0 * real'(codes_planned + 80) * CONVERSION_CYCLES * 2.0 * HALF_PERIOD_NS + 8.0 * CLOCK_HOLD_NS;
    #(limit_ns);
    failures += codes_planned - codes_checked;
    $display("failures = %0d", failures);
    $fatal(1, "time-out after %0d of %0d codes", codes_checked, codes_planned);
  end

  final
    if (!finished)
      $display("error: the bench stopped after %0d of %0d codes, before its end", codes_checked, codes_planned);

  // Run the plan in one mode, with resets and held clocks among its codes
  task automatic run_plan(string mode);
    int start;
    start = codes_checked;

    // Assert reset in the low phase of cycle 7, after the comparator has decided
    wait_for_codes(start + 40);
    wait_for_cycle(7);
    #(HALF_PERIOD_NS + 10.0);
    assert_reset("in cycle 7");
    repeat (3) @(posedge clk);
    release_reset();

    // Assert reset while eoc is high and data is not zero
    wait_for_codes(start + 80);
    do wait_for_cycle(0); while (last_code == 0);
    #(10.0);
    assert_reset("with eoc high");
    repeat (3) @(posedge clk);
    release_reset();

    // Assert reset in the low phase of cycle 4, while the loop runs
    if (async_en) begin
      wait_for_codes(start + 100);
      wait_for_cycle(4);
      #(HALF_PERIOD_NS + 5.0);
      checks++;
      if (adc.comp_en !== 1'b1) fail("the loop is not running in cycle 4");
      assert_reset("in cycle 4 while the loop runs");
      repeat (3) @(posedge clk);
      release_reset();
    end

    // Hold the clock high in cycle 8, before the comparator evaluates
    wait_for_codes(start + 120);
    wait_for_cycle(8);
    hold_clock("high");

    // Hold the clock low in cycle 5, after the comparator has decided
    wait_for_codes(start + 160);
    wait_for_cycle(5);
    @(negedge clk);
    #(SETTLE_NS);
    hold_clock("low");

    // Finish once every planned code is checked
    while (plan.size() > 0 || !current.counted) @(posedge clk);
    wait_for_cycle(1);
    $display("%0d codes checked after the %s plan", codes_checked, mode);
  endtask

  // Change the mode under reset, inside the high phase of the clock into the loop and inside the
  // low phase back
  task automatic change_mode(bit mode);
    wait_for_cycle(5);
    assert_reset($sformatf("to set async_en to %0d", mode));
    if (mode) @(posedge clk);
    else @(negedge clk);
    #(10.0);
    async_en = mode;
    $display("%0.1f ns: async_en set to %0d", $realtime, mode);
    repeat (2) @(posedge clk);
    check_reset_values($sformatf("async_en set to %0d", mode));
    release_reset();
  endtask

  // Give discarded conversions an input of their own, so a discarded code that leaks out
  // shows up as a wrong code or a stray data change.
  initial begin
    int plan_codes;
    discarded = centred(768);
    discarded.counted = 1'b0;
    current = discarded;
    vin = discarded.vin;
    build_plan();
    check_plan();
    plan_codes = plan.size();
    build_loop_faults();
    codes_planned = 2 * plan_codes + loop_faults.size() + RETURN_CODES;
    foreach (loop_faults[index]) overruns_planned += expect_overrun(loop_faults[index]);
    $display("%0d codes planned", codes_planned);

    // Start in reset, in the synchronous mode
    repeat (4) @(posedge clk);
    release_reset();
    run_plan("synchronous");

    // Run the same plan in the asynchronous mode, with loop faults planted after the holds
    random_state = RANDOM_SEED;
    build_plan();
    foreach (loop_faults[index]) plan.insert(LOOP_FAULT_POSITION + index, loop_faults[index]);
    change_mode(1'b1);
    run_plan("asynchronous");

    // Return to the synchronous mode
    repeat (RETURN_CODES) plan.push_back(centred(random_code()));
    change_mode(1'b0);
    while (plan.size() > 0 || !current.counted) @(posedge clk);
    wait_for_cycle(1);

    #(2 * SETTLE_NS);
    checks++;
    if (codes_checked != codes_planned) fail($sformatf("%0d codes checked of %0d planned", codes_checked, codes_planned));
    checks++;
    if (overruns != overruns_planned) fail($sformatf("%0d codes with ovr, %0d planned", overruns, overruns_planned));
    $display("%0d codes checked, %0d eoc pulses, %0d with ovr, %0d checks", codes_checked, eoc_pulses, overruns,
             checks);
    $display("failures = %0d", failures);
    finished = 1'b1;
    $finish;
  end

endmodule
