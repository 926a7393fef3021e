// SAR conversion control

`timescale 1ns / 1ps

module sar_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp_p,
    input  logic       comp_n,
    input  logic       valid,
    input  logic       async_en,
    output logic       sample,
    output logic       comp_en,
    output logic [8:0] cm,
    output logic [8:0] up_p,
    output logic [8:0] up_n,
    output logic [9:0] data,
    output logic       eoc,
    output logic       ovr
);

  localparam int unsigned LAST_CYCLE = 13;
  localparam int unsigned HOLD_CYCLE = 3;

  logic [1:0] reset_sync;
  logic       rst_sync_n;
  logic [3:0] cycle;
  logic [3:0] next_cycle;
  logic       window;
  logic       primed;
  logic       fresh;
  logic       decision;

  // Gate the clock of each mode's own flip-flops.
  // The mode is taken on every falling edge, so each gate of clk is one AND whose enable moves
  // only while clk is low, and the tree is built after the gate. The loop's gates of valid take
  // async_mode in their enables. async_en changes only while rst_n is low, when every flip-flop
  // behind these gates is held in reset, so a pulse cut by a gate is never taken. The unused
  // mode's flip-flops see no edge.
  logic sync_mode;
  logic async_mode;
  logic sync_clk;
  logic fall_clk;

  always_ff @(negedge clk) begin
    sync_mode  <= ~async_en;
    async_mode <= async_en;
  end

  assign sync_clk = clk & sync_mode;
  assign fall_clk = ~clk & async_mode;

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
      sample <= 1'b1;
      window <= 1'b0;
    end else begin
      sample <= next_cycle < 4'(HOLD_CYCLE);
      window <= next_cycle >= 4'(HOLD_CYCLE) && next_cycle < 4'(LAST_CYCLE);
    end
  end

  // Synchronous mode: move pair k off VCM by the decision of bit k+1
  logic [8:0] sync_cm, sync_up_p, sync_up_n;
  logic [9:1] sync_bits;

  always_ff @(posedge sync_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      sync_cm   <= '1;
      sync_up_p <= '0;
      sync_up_n <= '0;
      sync_bits <= '0;
    end else if (next_cycle >= 4'd4 && next_cycle <= 4'd12) begin
      sync_cm[12-next_cycle]   <= 1'b0;
      sync_up_p[12-next_cycle] <= ~decision;
      sync_up_n[12-next_cycle] <= decision;
      sync_bits[13-next_cycle] <= decision;
    end else if (next_cycle == 4'(LAST_CYCLE)) begin
      sync_cm <= '1;
    end
  end

  // Asynchronous mode: arm the loop on the falling edge inside the hold cycle
  logic armed;

  always_ff @(posedge fall_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) armed <= 1'b0;
    else armed <= window;
  end

  // Hold the loop in reset from the edge that starts cycle 13 to the hold edge.
  // The release comes half a cycle before run rises, clear of the first valid edge. The reset
  // also toggles in the synchronous mode, where valid reaches no loop flip-flop, so the loop is
  // at its reset values whenever async_en is set. It is a twin of window, which synthesis
  // merges, so that no net serves as both a reset and data.
  logic loop_reset_n;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) loop_reset_n <= 1'b0;
    else loop_reset_n <= next_cycle >= 4'(HOLD_CYCLE) && next_cycle < 4'(LAST_CYCLE);
  end

  // Register one decision on each rising edge of valid.
  // A count of the edges, moved on valid's falling edge and held at 10, picks the group that the
  // next rising edge clocks: pair 8 down to pair 0, then b0 with done, then extra for any edge
  // after the tenth. Each group takes valid through a gate of its own whose enable moves only while valid
  // is low, so a registration clocks only the flip-flops that change.
  logic [3:0]  count;
  logic [10:0] step;
  logic [10:0] step_clk;
  logic        count_clk;
  logic [8:0]  loop_cm, loop_up_p, loop_up_n;
  logic        loop_b0;
  logic        done;
  logic        extra;

  assign count_clk = ~valid & async_mode;

  always_ff @(posedge count_clk or negedge loop_reset_n) begin
    if (!loop_reset_n) count <= 4'd0;
    else if (count != 4'd10) count <= count + 4'd1;
  end

  for (genvar group = 0; group < 11; group++) begin : groups
    assign step[group] = async_mode && count == 4'(group < 9 ? 8 - group : group);
  end

  assign step_clk = {11{valid}} & step;

  // Keep each pair's cm in a flip-flop that resets to 0, which is faster than one that sets
  for (genvar pair = 0; pair < 9; pair++) begin : pairs
    logic moved, up_p_bit, up_n_bit;

    always_ff @(posedge step_clk[pair] or negedge loop_reset_n) begin
      if (!loop_reset_n) begin
        moved    <= 1'b0;
        up_p_bit <= 1'b0;
        up_n_bit <= 1'b0;
      end else begin
        moved    <= 1'b1;
        up_p_bit <= ~decision;
        up_n_bit <= decision;
      end
    end

    assign loop_cm[pair]   = ~moved;
    assign loop_up_p[pair] = up_p_bit;
    assign loop_up_n[pair] = up_n_bit;
  end

  always_ff @(posedge step_clk[9] or negedge loop_reset_n) begin
    if (!loop_reset_n) begin
      loop_b0 <= 1'b0;
      done    <= 1'b0;
    end else begin
      loop_b0 <= decision;
      done    <= 1'b1;
    end
  end

  always_ff @(posedge step_clk[10] or negedge loop_reset_n) begin
    if (!loop_reset_n) extra <= 1'b0;
    else extra <= 1'b1;
  end

  // Run from the falling edge in cycle 3 to the tenth registration or the edge into cycle 13.
  // run drives the comparator's clock gate, so it must not glitch. Each of its terms changes
  // on its own edge, except at the edge into cycle 13, where window falls and then resets done.
  // done's fall comes through the reset of a flip-flop, so it always lags window's.
  logic run;

  assign run = window & armed & ~done;

  // Select the outputs of the mode in use
  assign comp_en = async_en ? run : window;
  assign cm      = async_en ? loop_cm : sync_cm;
  assign up_p    = async_en ? loop_up_p : sync_up_p;
  assign up_n    = async_en ? loop_up_n : sync_up_n;

  // Load the code with b0 straight from the comparator, flag it one cycle later.
  // The first conversion after reset may have tracked for less than three cycles, so it
  // loads nothing and raises no eoc. In the asynchronous mode the bits come from the loop,
  // which has stood still since run fell, and late is the first of two stages for ovr.
  // The load takes only the edge into cycle 13, through a gate enabled on the falling edge.
  // The loop is reset on that same edge, which races data's hold: the reset reaches the loop's
  // outputs only through loop_reset_n's clock-to-Q, its buffers and a reset-to-Q, which the
  // flow does not time.
  logic load_enable;
  logic load_clk;
  logic late;

  always_ff @(negedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) load_enable <= 1'b0;
    else load_enable <= next_cycle == 4'(LAST_CYCLE);
  end

  assign load_clk = clk & load_enable;

  always_ff @(posedge load_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      data   <= '0;
      primed <= 1'b0;
      fresh  <= 1'b0;
      late   <= 1'b0;
    end else begin
      if (primed) data <= async_en ? {loop_up_n, loop_b0} : {sync_bits, decision};
      fresh  <= primed;
      primed <= 1'b1;
      late   <= async_en & (~done | extra);
    end
  end

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      eoc <= 1'b0;
      ovr <= 1'b0;
    end else begin
      eoc <= next_cycle == 4'd0 && fresh;
      ovr <= next_cycle == 4'd0 && fresh && late;
    end
  end

endmodule
