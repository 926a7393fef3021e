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
    output logic       ovr,
    output logic       busy
);

  localparam int unsigned LAST_CYCLE = 13;
  localparam int unsigned HOLD_CYCLE = 3;
  localparam int unsigned FIRST_DECISION_CYCLE = 4;
  localparam int unsigned LAST_DECISION_CYCLE = 12;

  logic [1:0] reset_sync;
  logic       rst_sync_n;
  logic [3:0] next_cycle;
  logic       window;
  logic       primed;
  logic       fresh;
  logic       sync_mode;
  logic       async_mode;
  logic       decision;
  logic       sync_decision;
  logic       loop_decision;

  // Code each cycle so that the counter moves one bit a cycle, which keeps its decoders quiet.
  // These are the first seven and the last seven codes of the 4-bit reflected Gray code.
  function automatic logic [3:0] gray(int unsigned number);
    case (number)
      0: return 4'b0000;
      1: return 4'b0001;
      2: return 4'b0011;
      3: return 4'b0010;
      4: return 4'b0110;
      5: return 4'b0111;
      6: return 4'b0101;
      7: return 4'b1101;
      8: return 4'b1111;
      9: return 4'b1110;
      10: return 4'b1010;
      11: return 4'b1011;
      12: return 4'b1001;
      default: return 4'b1000;
    endcase
  endfunction

  function automatic logic in_cycles(logic [3:0] state, int unsigned first, int unsigned last);
    for (int unsigned number = first; number <= last; number++) if (state == gray(number)) return 1'b1;
    return 1'b0;
  endfunction

  // A lone or doubled comparator output reads as 0
  // Each mode's pairs take a copy of their own, so the unused mode's inputs stay still.
  assign decision      = comp_p & ~comp_n;
  assign sync_decision = decision & sync_mode;
  assign loop_decision = decision & async_mode;

  // Count the fourteen cycles of a conversion on the falling edge.
  // next_cycle codes the cycle that the next rising edge begins. It moves only while clk is low,
  // so every clock enable decoded from it has settled before clk rises and holds while clk is high.
  logic [3:0] following;

  always_comb begin
    following = gray(0);
    for (int unsigned number = 0; number < LAST_CYCLE; number++)
      if (next_cycle == gray(number)) following = gray(number + 1);
  end

  always_ff @(negedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) next_cycle <= gray(0);
    else next_cycle <= following;
  end

  // Gate clk for each group of flip-flops.
  // Each gate is one kit cell, an AND of a clock with an enable decoded from the counter. Written
  // as logic, the gates were merged by synthesis with their enables' decoders into cells that
  // neither the clock tree nor the timer could trace. The groups take these rising edges:
  //   frame_clk  into cycles 0, 1, 3 and 13, and every edge while the counter is in reset
  //   load_clk   into cycle 13, behind frame_clk
  //   sync_clk   into cycles 4 to 12, synchronous mode only
  //   pair_clk   pair k's own decision edge, into cycle 12 - k, behind sync_clk
  // A reset that asserts while clk is high moves the counter and may cut a gated pulse short,
  // but every flip-flop behind these gates is then held in reset.
  logic       frame_enable;
  logic       load_enable;
  logic       sync_enable;
  logic [8:0] pair_enable;
  logic       frame_clk;
  logic       load_clk;
  logic       sync_clk;
  logic [8:0] pair_clk;

  assign frame_enable = in_cycles(next_cycle, 0, 1) || next_cycle == gray(HOLD_CYCLE) ||
                        next_cycle == gray(LAST_CYCLE);
  assign load_enable  = next_cycle == gray(LAST_CYCLE);
  assign sync_enable  = sync_mode && in_cycles(next_cycle, FIRST_DECISION_CYCLE, LAST_DECISION_CYCLE);

  for (genvar pair = 0; pair < 9; pair++) begin : pair_enables
    assign pair_enable[pair] = next_cycle == gray(LAST_DECISION_CYCLE - pair);
  end

  sar_clock_and frame_gate (
      .clock (clk),
      .enable(frame_enable),
      .gated (frame_clk)
  );

  sar_clock_and load_gate (
      .clock (frame_clk),
      .enable(load_enable),
      .gated (load_clk)
  );

  sar_clock_and sync_gate (
      .clock (clk),
      .enable(sync_enable),
      .gated (sync_clk)
  );

  for (genvar pair = 0; pair < 9; pair++) begin : pair_gates
    sar_clock_and gate (
        .clock (sync_clk),
        .enable(pair_enable[pair]),
        .gated (pair_clk[pair])
    );
  end

  // Take the mode on the falling edges of frame_clk while the controller is in reset.
  // The gate's enable falls on the edge that releases the reset, while frame_clk is high, so
  // it is a kit clock-gate cell, whose latch holds the enable until frame_clk falls. The mode
  // flip-flops take no edge while the controller runs. async_en changes only while rst_n is low.
  logic mode_clk;

  sar_clock_latch mode_gate (
      .clock (frame_clk),
      .enable(~rst_sync_n),
      .gated (mode_clk)
  );

  always_ff @(negedge mode_clk) begin
    sync_mode  <= ~async_en;
    async_mode <= async_en;
  end

  // Assert reset at once, release it on a clock edge
  // The synchroniser takes the rising edges of mode_clk, the last of them on the edge that
  // releases the reset.
  always_ff @(posedge mode_clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end
  assign rst_sync_n = reset_sync[1];

  // Track for cycles 0 to 2, compare in cycles 3 to 12
  always_ff @(posedge frame_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      sample <= 1'b1;
      window <= 1'b0;
    end else begin
      sample <= in_cycles(next_cycle, 0, HOLD_CYCLE - 1);
      window <= in_cycles(next_cycle, HOLD_CYCLE, LAST_CYCLE - 1);
    end
  end

  // Release the pairs on the falling edge inside the hold cycle.
  // held takes the falling edges of frame_clk, in cycles 0, 1, 3 and 13: it rises in cycle 3 and
  // falls in cycle 13, half a cycle after the code register has taken the pairs' bits. Each
  // mode's pairs take their reset from held through a gate of their own, so only the pairs in
  // use see its edges. armed is the loop's reset.
  logic held;
  logic armed;
  logic sync_held;

  always_ff @(negedge frame_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) held <= 1'b0;
    else held <= window;
  end

  assign armed     = held & async_mode;
  assign sync_held = held & sync_mode;

  // Synchronous mode: move pair k off VCM by the decision of bit k+1.
  // Each pair takes only its own decision edge and keeps the decision in its two up flip-flops
  // until sync_held resets them, so the code register reads the bits on the edge into cycle 13.
  // window masks the pair from that edge, so it returns to VCM there, and every output edge
  // comes from one register's edge.
  logic [8:0] sync_cm, sync_up_p, sync_up_n;
  logic [8:0] sync_bits;

  for (genvar pair = 0; pair < 9; pair++) begin : sync_pairs
    logic up_p_bit, up_n_bit;

    always_ff @(posedge pair_clk[pair] or negedge sync_held) begin
      if (!sync_held) begin
        up_p_bit <= 1'b0;
        up_n_bit <= 1'b0;
      end else begin
        up_p_bit <= ~sync_decision;
        up_n_bit <= sync_decision;
      end
    end

    assign sync_cm[pair]   = ~((up_p_bit | up_n_bit) & window);
    assign sync_up_p[pair] = up_p_bit & window;
    assign sync_up_n[pair] = up_n_bit & window;
    assign sync_bits[pair] = up_n_bit;
  end

  // Register one decision on each rising edge of valid.
  // A count of the edges, moved on valid's falling edge and held at 10, picks the group that the
  // next rising edge clocks: pair 8 down to pair 0, then b0 with done, then extra for any edge
  // after the tenth. Each group takes valid through a gate of its own whose enable moves only
  // while valid is low, so a registration clocks only the flip-flops that change. The loop is
  // held in reset while armed is low, which is always in the synchronous mode.
  logic [3:0]  count;
  logic [10:0] step;
  logic [10:0] step_clk;
  logic        count_clk;
  logic [8:0]  loop_cm, loop_up_p, loop_up_n;
  logic [8:0]  loop_bits;
  logic        loop_b0;
  logic        done;
  logic        extra;

  assign count_clk = ~valid & async_mode;

  always_ff @(posedge count_clk or negedge armed) begin
    if (!armed) count <= 4'd0;
    else if (count != 4'd10) count <= count + 4'd1;
  end

  for (genvar group = 0; group < 11; group++) begin : groups
    assign step[group] = async_mode && count == 4'(group < 9 ? 8 - group : group);
  end

  // Gate valid with one kit cell a group.
  // valid reaches every gate at a pin of its own and falls there before the count that its
  // falling edge moves can change an enable.
  for (genvar group = 0; group < 11; group++) begin : step_gates
    sar_clock_and gate (
        .clock (valid),
        .enable(step[group]),
        .gated (step_clk[group])
    );
  end

  // Keep each pair's cm in a flip-flop that resets to 0, which is faster than one that sets.
  // The pairs return to VCM on the edge into cycle 13 through window, which masks them until
  // armed resets them half a cycle later. Every output edge comes from one register's edge.
  for (genvar pair = 0; pair < 9; pair++) begin : pairs
    logic moved, up_p_bit, up_n_bit;

    always_ff @(posedge step_clk[pair] or negedge armed) begin
      if (!armed) begin
        moved    <= 1'b0;
        up_p_bit <= 1'b0;
        up_n_bit <= 1'b0;
      end else begin
        moved    <= 1'b1;
        up_p_bit <= ~loop_decision;
        up_n_bit <= loop_decision;
      end
    end

    assign loop_cm[pair]   = ~(moved & window);
    assign loop_up_p[pair] = up_p_bit & window;
    assign loop_up_n[pair] = up_n_bit & window;
    assign loop_bits[pair] = up_n_bit;
  end

  always_ff @(posedge step_clk[9] or negedge armed) begin
    if (!armed) begin
      loop_b0 <= 1'b0;
      done    <= 1'b0;
    end else begin
      loop_b0 <= loop_decision;
      done    <= 1'b1;
    end
  end

  always_ff @(posedge step_clk[10] or negedge armed) begin
    if (!armed) extra <= 1'b0;
    else extra <= 1'b1;
  end

  // Run from the falling edge in cycle 3 to the tenth registration or the edge into cycle 13.
  // run drives the comparator's clock gate, so it must not glitch. Each of its terms changes on
  // an edge of its own: armed rises while window is high and done low, done rises or window
  // falls to end the run, and armed falls, resetting done, only once window is low.
  logic run;

  assign run = window & armed & ~done;

  // Flag the conversion from the hold edge to its last registration.
  // busy is built as run is, so it never glitches: window rises on the hold edge with done held
  // low, then done rises on the tenth registration, or window falls on the edge into cycle 13
  // in the synchronous mode and in an overrun. done returns low only after window has fallen.
  assign busy = window & ~done;

  // Select the outputs of the mode in use
  assign comp_en = async_en ? run : window;
  assign cm      = async_en ? loop_cm : sync_cm;
  assign up_p    = async_en ? loop_up_p : sync_up_p;
  assign up_n    = async_en ? loop_up_n : sync_up_n;

  // Load the code with b0 straight from the comparator, flag it one cycle later.
  // The first conversion after reset may have tracked for less than three cycles, so it
  // loads nothing and raises no eoc. In the asynchronous mode the bits come from the loop,
  // which has stood still since run fell and is reset only on the next falling edge, and late
  // marks an overrun for ovr.
  logic late;

  always_ff @(posedge load_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      data   <= '0;
      primed <= 1'b0;
      fresh  <= 1'b0;
      late   <= 1'b0;
    end else begin
      if (primed) data <= async_en ? {loop_bits, loop_b0} : {sync_bits, sync_decision};
      fresh  <= primed;
      primed <= 1'b1;
      late   <= async_en & (~done | extra);
    end
  end

  always_ff @(posedge frame_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) eoc <= 1'b0;
    else eoc <= next_cycle == gray(0) && fresh;
  end

  // Flag an overrun with eoc
  // late changes only on the edge into cycle 13, while eoc is low, so ovr never glitches.
  assign ovr = eoc & late;

endmodule

// Clock gates of the controller
/* verilator lint_off DECLFILENAME */

// Pass the clock while enable is high, as one kit cell that synthesis leaves in place
module sar_clock_and (
    input  logic clock,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__and2_1 gate (
      .A(clock),
      .B(enable),
      .X(gated)
  );
`else
  assign gated = clock & enable;
`endif

endmodule

// Pass the clock while enable is high, through the kit's clock-gate cell, whose latch takes
// enable while clock is low
module sar_clock_latch (
    input  logic clock,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 gate (
      .CLK (clock),
      .GATE(enable),
      .GCLK(gated)
  );
`else
  logic open;

  always_latch if (!clock) open = enable;

  assign gated = clock & open;
`endif

endmodule

/* verilator lint_on DECLFILENAME */
