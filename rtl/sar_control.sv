// SAR conversion control

`timescale 1ns / 1ps

module sar_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp_p,
    input  logic       comp_n,
    output logic       sample,
    output logic       comp_en,
    output logic [8:0] cm,
    output logic [8:0] up_p,
    output logic [8:0] up_n,
    output logic [9:0] data,
    output logic       eoc
);

  localparam int unsigned LAST_CYCLE = 13;
  localparam int unsigned HOLD_CYCLE = 3;

  logic [1:0] reset_sync;
  logic       rst_sync_n;
  logic [3:0] cycle;
  logic [3:0] next_cycle;
  logic [9:1] bits;
  logic       primed;
  logic       fresh;
  logic       decision;

  // Assert reset at once, release it on a clock edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end
  assign rst_sync_n = reset_sync[1];

  // A lone or doubled comparator output reads as 0
  assign decision   = comp_p & ~comp_n;
  assign next_cycle = (cycle == 4'(LAST_CYCLE)) ? 4'd0 : cycle + 4'd1;

  // Count the fourteen cycles of a conversion
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) cycle <= 4'd0;
    else cycle <= next_cycle;
  end

  // Track for cycles 0 to 2, compare in cycles 3 to 12
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      sample  <= 1'b1;
      comp_en <= 1'b0;
    end else begin
      sample  <= next_cycle < 4'(HOLD_CYCLE);
      comp_en <= next_cycle >= 4'(HOLD_CYCLE) && next_cycle < 4'(LAST_CYCLE);
    end
  end

  // Move pair k off VCM by the decision of bit k+1
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      cm   <= '1;
      up_p <= '0;
      up_n <= '0;
      bits <= '0;
    end else if (next_cycle >= 4'd4 && next_cycle <= 4'd12) begin
      cm[12-next_cycle]    <= 1'b0;
      up_p[12-next_cycle]  <= ~decision;
      up_n[12-next_cycle]  <= decision;
      bits[13-next_cycle]  <= decision;
    end else if (next_cycle == 4'(LAST_CYCLE)) begin
      cm <= '1;
    end
  end

  // Load the code with b0 straight from the comparator, flag it one cycle later.
  // The first conversion after reset may have tracked for less than three cycles, so it
  // loads nothing and raises no eoc.
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      data   <= '0;
      eoc    <= 1'b0;
      primed <= 1'b0;
      fresh  <= 1'b0;
    end else begin
      if (next_cycle == 4'(LAST_CYCLE)) begin
        if (primed) data <= {bits, decision};
        fresh  <= primed;
        primed <= 1'b1;
      end
      eoc <= next_cycle == 4'd0 && fresh;
    end
  end

endmodule
