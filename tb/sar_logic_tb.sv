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

  // The controller leaves reset on the second rising edge after rst_n rises, and its first
  // conversion starts there. That conversion is discarded, so the first eoc comes two
  // conversions later, on the 30th rising edge after the release.
  localparam int  SYNC_EDGES = 2;

  typedef struct {
    real vin;
    int  code;
    bit  counted;
  } conversion_t;

  bit         clk;
  logic       rst_n = 1'b0;
  real        vin = 0.0;
  logic [9:0] data;
  logic       eoc;

  sar_adc_model adc (
      .clk  (clk),
      .rst_n(rst_n),
      .vin  (vin),
      .vreft(1.5),
      .vrefb(0.3),
      .vcm  (0.9),
      .data (data),
      .eoc  (eoc)
  );

  conversion_t plan[$];
  conversion_t current;
  conversion_t discarded;
  int          codes_planned;
  int          codes_checked;
  int          last_code;
  int          failures;
  int          checks;
  int          eoc_pulses;
  int          rises;
  int          cycle;
  int          conversion;
  logic [9:0]  last_data;
  bit          clock_held;
  bit          finished;
  real         last_rise_ns = -1.0;
  int unsigned random_state = 32'h2545_f491;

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
    return entry;
  endfunction

  function automatic conversion_t over_range(real level);
    conversion_t entry;
    entry.vin = level;
    entry.code = level > 0.0 ? 1023 : 0;
    entry.counted = 1'b1;
    return entry;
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

  // Run the clock, which the bench can hold still in either phase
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
        adc.up_n !== '0 || data !== '0 || eoc !== 1'b0)
      fail($sformatf("%s: outputs are not at their reset values (sample %b comp_en %b cm %b up_p %b up_n %b data %0d eoc %b)",
                     where, adc.sample, adc.comp_en, adc.cm, adc.up_p, adc.up_n, data, eoc));
  endtask

  // Expect pairs 8 down to 12 - cycle off VCM after the edge into cycles 4 to 12
  function automatic logic [8:0] expected_cm(int at_cycle);
    logic [8:0] pattern = '1;
    if (at_cycle >= 4 && at_cycle <= LAST_DECISION_CYCLE)
      for (int pair = LAST_DECISION_CYCLE - at_cycle; pair <= 8; pair++) pattern[pair] = 1'b0;
    return pattern;
  endfunction

  task automatic check_edge();
    logic [8:0] cm_pattern;
    logic       decision;

    rises++;
    cycle = rises <= SYNC_EDGES ? 0 : (rises - SYNC_EDGES) % CONVERSION_CYCLES;
    conversion = rises <= SYNC_EDGES ? 1 : (rises - SYNC_EDGES) / CONVERSION_CYCLES + 1;

    // Check the phase outputs
    expect_bit("sample", adc.sample, cycle < TRACK_CYCLES);
    expect_bit("comp_en", adc.comp_en, cycle >= TRACK_CYCLES && cycle <= LAST_DECISION_CYCLE);
    expect_bit("eoc", eoc, cycle == 0 && conversion >= 3);

    // Check each switched pair against the decision one bit above it
    cm_pattern = expected_cm(cycle);
    checks++;
    if (adc.cm !== cm_pattern)
      fail($sformatf("cm is %b, expected %b (edge %0d, cycle %0d)", adc.cm, cm_pattern, rises, cycle));
    for (int pair = 0; pair < 9; pair++)
      if (!cm_pattern[pair]) begin
        decision = current.code[pair+1];
        expect_bit($sformatf("up_n[%0d]", pair), adc.up_n[pair], decision);
        expect_bit($sformatf("up_p[%0d]", pair), adc.up_p[pair], !decision);
      end

    // Let data change only on the edge into cycle 13 of a conversion that is not discarded
    checks++;
    if (data !== last_data && !(cycle == LOAD_CYCLE && conversion >= 2))
      fail($sformatf("data changed from %0d to %0d on edge %0d, cycle %0d of conversion %0d",
                     last_data, data, rises, cycle, conversion));
    last_data = data;

    // Check the code of the conversion that has just ended
    if (cycle == 0 && conversion >= 3) begin
      checks++;
      if (data !== 10'(current.code))
        fail($sformatf("code %0d at eoc, expected %0d for %.6f V", data, current.code, current.vin));
      last_code = current.code;
      if (current.counted) begin
        codes_checked++;
        if (codes_checked % 100 == 0) $display("%0d codes checked", codes_checked);
      end
    end

    // Give each new conversion its input while it tracks
    if (cycle == 0 && conversion >= 2) begin
      if (plan.size() > 0) current = plan.pop_front();
      else begin
        current = centred(512);
        current.counted = 1'b0;
      end
      vin = current.vin;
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
  always @(adc.sample or adc.comp_en or adc.cm or adc.up_p or adc.up_n or data or eoc) begin
    checks++;
    if (rst_n && $realtime != last_rise_ns)
      fail($sformatf("an output changed %.3f ns after the last rising edge", $realtime - last_rise_ns));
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
    limit_ns = 2.0 * real'(codes_planned + 40) * CONVERSION_CYCLES * 2.0 * HALF_PERIOD_NS + 4.0 * CLOCK_HOLD_NS;
    #(limit_ns);
    failures += codes_planned - codes_checked;
    $display("failures = %0d", failures);
    $fatal(1, "time-out after %0d of %0d codes", codes_checked, codes_planned);
  end

  final
    if (!finished)
      $display("error: the bench stopped after %0d of %0d codes, before its end", codes_checked, codes_planned);

  // Give discarded conversions an input of their own, so a discarded code that leaks out
  // shows up as a wrong code or a stray data change.
  initial begin
    discarded = centred(768);
    discarded.counted = 1'b0;
    current = discarded;
    vin = discarded.vin;
    build_plan();
    codes_planned = plan.size();
    $display("%0d codes planned", codes_planned);

    // Start in reset
    repeat (4) @(posedge clk);
    release_reset();

    // Assert reset in the low phase of cycle 7, after the comparator has decided
    wait_for_codes(40);
    wait_for_cycle(7);
    #(HALF_PERIOD_NS + 10.0);
    assert_reset("in cycle 7");
    repeat (3) @(posedge clk);
    release_reset();

    // Assert reset while eoc is high and data is not zero
    wait_for_codes(80);
    do wait_for_cycle(0); while (last_code == 0);
    #(10.0);
    assert_reset("with eoc high");
    repeat (3) @(posedge clk);
    release_reset();

    // Hold the clock high in cycle 8, before the comparator evaluates
    wait_for_codes(120);
    wait_for_cycle(8);
    hold_clock("high");

    // Hold the clock low in cycle 5, after the comparator has decided
    wait_for_codes(160);
    wait_for_cycle(5);
    @(negedge clk);
    #(SETTLE_NS);
    hold_clock("low");

    // Finish once every planned code is checked
    while (codes_checked < codes_planned) @(posedge clk);
    #(2 * SETTLE_NS);
    $display("%0d codes checked, %0d eoc pulses, %0d checks", codes_checked, eoc_pulses, checks);
    $display("failures = %0d", failures);
    finished = 1'b1;
    $finish;
  end

endmodule
