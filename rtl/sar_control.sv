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
  // The mode is taken on every falling edge, so each gate is one AND whose enable moves only
  // while clk is low, and the tree is built after the gate. async_en changes only while rst_n is
  // low, when every flip-flop behind these gates is held in reset, so a pulse cut by a gate is
  // never taken. The unused mode's flip-flops see no edge.
  logic sync_mode;
  logic async_mode;
  logic sync_clk;
  logic fall_clk;
  logic loop_clk;

  always_ff @(negedge clk) begin
    sync_mode  <= ~async_en;
    async_mode <= async_en;
  end

  assign sync_clk = clk & sync_mode;
  assign fall_clk = ~clk & async_mode;
  assign loop_clk = valid & async_mode;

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
  // also toggles in the synchronous mode, where loop_clk is still, so the loop is at its reset
  // values whenever async_en is set. It is a twin of window, which synthesis merges, so that no
  // net serves as both a reset and data.
  logic loop_reset_n;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) loop_reset_n <= 1'b0;
    else loop_reset_n <= next_cycle >= 4'(HOLD_CYCLE) && next_cycle < 4'(LAST_CYCLE);
  end

  // Register one decision on each rising edge of valid.
  // loop_cm doubles as the step count: its zeros fill in from pair 8, and the pair that moves
  // is the highest one still at VCM. The tenth edge registers b0, any later one is extra.
  logic [8:0] loop_cm, loop_up_p, loop_up_n;
  logic [8:0] step;
  logic       loop_b0;
  logic       done;
  logic       extra;

  assign step = loop_cm & ~{1'b0, loop_cm[8:1]};

  always_ff @(posedge loop_clk or negedge loop_reset_n) begin
    if (!loop_reset_n) begin
      loop_cm   <= '1;
      loop_up_p <= '0;
      loop_up_n <= '0;
      loop_b0   <= 1'b0;
      done      <= 1'b0;
      extra     <= 1'b0;
    end else if (done) begin
      extra <= 1'b1;
    end else if (loop_cm == '0) begin
      loop_b0 <= decision;
      done    <= 1'b1;
    end else begin
      for (int pair = 0; pair < 9; pair++)
        if (step[pair]) begin
          loop_up_p[pair] <= ~decision;
          loop_up_n[pair] <= decision;
        end
      loop_cm <= {1'b0, loop_cm[8:1]};
    end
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
