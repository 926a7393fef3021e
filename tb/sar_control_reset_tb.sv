// Controller reset testbench

`timescale 1ns / 1ps

module sar_control_reset_tb;

  localparam real HALF_PERIOD_NS = 35.7;
  localparam real SETTLE_NS = 1.0;
  localparam int  CONVERSION_CYCLES = 14;
  localparam int  SYNC_CYCLES = 2;
  localparam int  OUTPUT_BITS = 42;
  localparam real VALID_PERIOD_NS = 23.3;
  localparam real VALID_HIGH_NS = 1.5;
  localparam int  REPORTED_CHECKS = 10;

  // The clock is a 2-state bit, so its start at 0 is no edge
  bit         clk;
  logic       rst_n = 1'b0;
  logic       comp_p = 1'b1;
  logic       comp_n = 1'b0;
  logic       valid = 1'b0;
  logic       async_en = 1'b0;
  logic       sample, comp_en, eoc, ovr, busy;
  logic [8:0] cm, up_p, up_n;
  logic [9:0] data;

  int cycles = 0;
  int checks = 0;
  int unknown_outputs = 0;
  int failed_checks = 0;
  int conversions = 0;
  int seed = 17;

  sar_control dut (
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

  always #(HALF_PERIOD_NS) clk = ~clk;

  // Change the comparator between edges, doubled and lone outputs included
  always @(posedge clk) begin
    #(HALF_PERIOD_NS / 2);
    {comp_p, comp_n} = 2'($random(seed));
  end

  // Pulse valid on its own period while comp_en is high, as the comparator does in both modes,
  // with a new decision ahead of each pulse. In the asynchronous mode it also pulses now and
  // then outside run, which the loop counts as extra.
  always begin
    #(VALID_PERIOD_NS - VALID_HIGH_NS);
    if (comp_en || (async_en && $urandom(seed) % 16 == 0)) begin
      {comp_p, comp_n} = 2'($random(seed));
      #(0.5);
      valid = 1'b1;
    end else #(0.5);
    #(VALID_HIGH_NS - 0.5);
    valid = 1'b0;
  end

  // Count the unknown output bits after every edge
  always @(posedge clk or negedge clk) begin
    logic [OUTPUT_BITS-1:0] outputs;
    int unknown;

    #(SETTLE_NS);
    outputs = {sample, comp_en, cm, up_p, up_n, data, eoc, ovr, busy};
    unknown = 0;
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
      if ($isunknown(outputs[bit_index])) unknown++;
    checks++;
    unknown_outputs += unknown;

    if (unknown > 0) begin
      failed_checks++;
      if (failed_checks <= REPORTED_CHECKS)
        $display("%0.1f ns: %0d unknown output bits (sample %b comp_en %b cm %b up_p %b up_n %b data %b eoc %b ovr %b busy %b)",
                 $realtime, unknown, sample, comp_en, cm, up_p, up_n, data, eoc, ovr, busy);
    end
  end

  // Log each finished code
  always @(posedge clk)
    if (eoc === 1'b1) begin
      conversions++;
      $display("%0.1f ns: eoc, code %0d, ovr %b", $realtime, data, ovr);
    end

  task automatic run_cycles(input int count);
    repeat (count) @(posedge clk);
    cycles += count;
  endtask

  initial #(50_000) $fatal(1, "time-out after %0d of the checks", checks);

  // Change the mode under reset, away from any edge
  task automatic change_mode(input logic mode);
    #(20.0);
    rst_n = 1'b0;
    $display("%0.1f ns: reset asserted to set async_en to %b", $realtime, mode);
    run_cycles(2);
    #(11.0);
    async_en = mode;
    run_cycles(2);
    #(9.0);
    rst_n = 1'b1;
    $display("%0.1f ns: reset released with async_en at %b", $realtime, async_en);
  endtask

  initial begin
    $display("reset asserted, comparator driven");
    run_cycles(5);

    // Release between edges, then run four whole conversions and half of one more
    #(13.0);
    rst_n = 1'b1;
    $display("%0.1f ns: reset released", $realtime);
    run_cycles(SYNC_CYCLES + 4 * CONVERSION_CYCLES + 7);

    // Assert reset in the middle of a conversion, away from any edge
    #(20.0);
    rst_n = 1'b0;
    $display("%0.1f ns: reset asserted in the middle of a conversion", $realtime);
    run_cycles(3);
    #(9.0);
    rst_n = 1'b1;
    $display("%0.1f ns: reset released", $realtime);
    run_cycles(SYNC_CYCLES + 3 * CONVERSION_CYCLES + 4);

    // Repeat both in the asynchronous mode, with the reset asserted while the loop runs
    change_mode(1'b1);
    run_cycles(SYNC_CYCLES + 4 * CONVERSION_CYCLES + 4);
    #(50.0);
    rst_n = 1'b0;
    $display("%0.1f ns: reset asserted in the middle of a conversion, comp_en %b", $realtime, comp_en);
    run_cycles(3);
    #(9.0);
    rst_n = 1'b1;
    $display("%0.1f ns: reset released", $realtime);
    run_cycles(SYNC_CYCLES + 3 * CONVERSION_CYCLES + 7);

    // Return to the synchronous mode
    change_mode(1'b0);
    run_cycles(SYNC_CYCLES + 3 * CONVERSION_CYCLES);

    // Wait for the check after the last falling edge
    @(negedge clk);
    #(2 * SETTLE_NS);
    if (checks != 2 * cycles)
      $fatal(1, "ran %0d checks over %0d cycles, not one at each of the %0d edges", checks, cycles, 2 * cycles);
    $display("ran %0d checks over %0d cycles and %0d codes", checks, cycles, conversions);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
