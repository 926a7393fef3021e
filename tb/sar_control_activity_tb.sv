// Controller activity for power estimates

`timescale 1ns / 1ps

module sar_control_activity_tb;

  localparam real HALF_PERIOD_NS = 35.7;
  localparam int  CONVERSION_CYCLES = 14;
  localparam int  WARM_UP_CYCLES = 2 + 2 * CONVERSION_CYCLES;

  // Loop timing near tt: decision, copy of valid, its high time and T3
  localparam real DECISION_NS = 2.0;
  localparam real VALID_COPY_NS = 1.0;
  localparam real VALID_HIGH_NS = 1.3;
  localparam real T3_NS = 30.0;

  bit         clk = 1'b1;
  logic       rst_n = 1'b0;
  logic       comp_p = 1'b0;
  logic       comp_n = 1'b1;
  logic       valid = 1'b0;
  logic       async_en = 1'b0;
  logic       sample, comp_en, eoc, ovr;
  logic [8:0] cm, up_p, up_n;
  logic [9:0] data;
  int         seed = 29;
  int         conversions;
  string      file;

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
`ifndef NO_BUSY
      .busy    (),
`endif
      .eoc     (eoc),
      .ovr     (ovr)
  );

  always #(HALF_PERIOD_NS) clk = ~clk;

  // Decide at random and copy the decision to valid
  task automatic decide();
    #(DECISION_NS);
    {comp_p, comp_n} = $random(seed) & 1 ? 2'b10 : 2'b01;
    #(VALID_COPY_NS);
    valid = 1'b1;
    #(VALID_HIGH_NS);
    valid = 1'b0;
  endtask

  // Synchronous mode: one decision in each low phase of the comparison window
  always @(negedge clk)
    if (!async_en && comp_en === 1'b1) decide();

  // Asynchronous mode: decide as long as run is high, one delay T3 apart
  always @(posedge comp_en)
    if (async_en)
      while (comp_en === 1'b1) begin
        decide();
        #(T3_NS);
      end

  initial begin
    async_en = $test$plusargs("async");
    if (!$value$plusargs("vcd=%s", file)) file = "sar_control_activity.vcd";
    if (!$value$plusargs("conversions=%d", conversions)) conversions = 40;
    if ($test$plusargs("whole")) begin
      $dumpfile(file);
      $dumpvars(0, dut);
    end
    repeat (4) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;

    // Dump whole conversions after two of warm-up, or the whole run with +whole
    repeat (WARM_UP_CYCLES) @(posedge clk);
    $display("%0.1f ns: dumping %0d conversions with async_en %0d into %s", $realtime, conversions, async_en,
             file);
    if (!$test$plusargs("whole")) begin
      $dumpfile(file);
      $dumpvars(0, dut);
    end
    repeat (conversions * CONVERSION_CYCLES) @(posedge clk);
    $display("%0.1f ns: done, last code %0d", $realtime, data);
    $finish;
  end

endmodule
