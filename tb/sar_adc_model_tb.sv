// Converter model testbench: ramp, sine or listed inputs into a code file

`timescale 1ns / 1ps

module sar_adc_model_tb;

  localparam real PERIOD_NS = 71.4;
  localparam real FULL_SCALE = 2.4;

  logic       clk = 1'b1;
  logic       rst_n = 1'b0;
  real        vin = 0.0;
  logic [9:0] data;
  logic       eoc;
  logic       ovr;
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
      .busy    ()
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  real    inputs[$];
  int     count, cycles, file, codes_file, started, converted, overruns;
  real    level_dbfs, span, amplitude, value;
  string  path;

  // Build the input record
  initial begin
    async_en = $test$plusargs("async");
    if (!$value$plusargs("codes=%s", path)) $fatal(1, "no +codes=FILE for the output");
    codes_file = $fopen(path, "w");
    if (codes_file == 0) $fatal(1, "can't write %s", path);

    if ($value$plusargs("ramp=%d", count)) begin
      if (!$value$plusargs("span=%f", span)) span = 1.02;
      for (int n = 0; n < count; n++)
        inputs.push_back(span * FULL_SCALE * ((real'(n) + 0.5) / real'(count) - 0.5));
      $display("ramp of %0d samples over %.3f of full scale", count, span);
    end else if ($value$plusargs("sine=%d", count)) begin
      if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "a sine needs +cycles=M");
      if (!$value$plusargs("level=%f", level_dbfs)) level_dbfs = -1.0;
      amplitude = FULL_SCALE / 2 * 10.0 ** (level_dbfs / 20.0);
      for (int n = 0; n < count; n++)
        inputs.push_back(amplitude * $sin(6.283185307179586 * real'(cycles) * real'(n) / real'(count)));
      $display("sine of %0d samples, %0d cycles, %.2f dBFS", count, cycles, level_dbfs);
    end else if ($value$plusargs("inputs=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "can't read %s", path);
      while ($fscanf(file, "%f", value) == 1) inputs.push_back(value);
      $fclose(file);
      if (inputs.size() == 0) $fatal(1, "%s holds no input", path);
      $display("%0d listed inputs from %s", inputs.size(), path);
    end else $fatal(1, "give +ramp=N, +sine=N +cycles=M or +inputs=FILE");

    // Release reset on a falling edge, away from the controller's clock
    vin = inputs[0];
    #(2 * PERIOD_NS + PERIOD_NS / 2);
    rst_n = 1'b1;
  end

  // Give each conversion its input while it tracks; the first one after reset is discarded
  always @(posedge adc.sample) begin
    if (rst_n) begin
      started++;
      if (started <= inputs.size()) vin = inputs[started - 1];
    end
  end

  // Print the loop's figures of an asynchronous run
  task automatic report_loop();
    $display("ovr_count = %0d", overruns);
    $display("%0d conversions reached their tenth registration", adc.timed_conversions);
    if (adc.timed_conversions == 0) $fatal(1, "no conversion time to report");
    $display("conversion_time_ns = %.3f", adc.worst_conversion_ns);
  endtask

  // Write each code, which belongs to the input given one conversion earlier
  always @(posedge eoc) begin
    $fdisplay(codes_file, "%0d", data);
    converted++;
    if (ovr) overruns++;
    if (converted % 262144 == 0) $display("%0d codes", converted);
    if (converted == inputs.size()) begin
      $fclose(codes_file);
      if (async_en) report_loop();
      $display("wrote %0d codes", converted);
      $finish;
    end
  end

endmodule
