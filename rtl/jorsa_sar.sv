// This module sequences the conversions of the Jorsa SAR ADC. Each conversion
// takes 16 cycles of the gated clock: four of sampling, ten comparator decisions
// with the MSB first, one with the code on DOUT and DONE high, and one that
// returns the bottom plates to their start levels. Only the cycle counter, SAMPLE
// and DONE are clocked in every cycle, while each decision sits in a latch that
// opens once a conversion and DOUT takes one edge a conversion. Lowering EN stops
// the clock and holds every register in reset.

module jorsa_sar (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,
    output logic       sample,
    output logic       cmpclk,
    output logic [8:0] down_p,
    output logic [8:0] down_n,
    output logic [9:0] dout,
    output logic       done
);

  logic       clk_gated;
  logic       sync_clk;
  logic [1:0] sync;
  logic       ready;
  logic [3:0] step;
  logic [3:0] cycle;
  logic       evaluating;
  logic       dout_hold;
  logic       dout_clk;
  logic [8:0] window_select;
  logic [8:0] window;
  logic [8:0] decided;
  logic [8:0] decision;

  // The counter runs in Gray code, one bit per edge, and holds the code of
  // cycle + 1, so that cycle 15 (the reset state) is all zeros.
  function automatic logic [3:0] code_of(input logic [3:0] number);
    logic [3:0] count;
    count = number + 4'd1;
    return count ^ (count >> 1);
  endfunction

  function automatic logic [3:0] cycle_of(input logic [3:0] code);
    logic [3:0] count;
    count[3] = code[3];
    for (int k = 2; k >= 0; k--) count[k] = count[k+1] ^ code[k];
    return count - 4'd1;
  endfunction

  assign cycle = cycle_of(step);

  // Clock gates
  // A plain AND instead of a latch-based gate keeps the free-running CLK from
  // switching anything while EN is low, and the flow keeps it as CLK's only
  // load. The other gates are kit cells too, so that the clock-gating checks
  // are timed on a simple gate. The ORs hold their clock high while their
  // enable moves, which it does only after a rising edge. The NOR2Bs pass the
  // low phase, during which the counter is still.
`ifdef SYNTHESIS
  sg13g2_and2_1 clock_gate (.A(clk), .B(en), .X(clk_gated));
  sg13g2_or2_1 sync_gate (.A(clk_gated), .B(ready), .X(sync_clk));
  sg13g2_or2_1 dout_gate (.A(clk_gated), .B(dout_hold), .X(dout_clk));
  sg13g2_nor2b_1 cmpclk_gate (.A(clk_gated), .B_N(evaluating), .Y(cmpclk));
  for (genvar k = 0; k < 9; k++) begin : windows
    sg13g2_nor2b_1 window_gate (.A(clk_gated), .B_N(window_select[k]), .Y(window[k]));
  end
`else
  assign clk_gated = clk & en;
  assign sync_clk  = clk_gated | ready;
  assign dout_clk  = clk_gated | dout_hold;
  assign cmpclk    = ~clk_gated & evaluating;
  assign window    = {9{~clk_gated}} & window_select;
`endif

  // Reset release
  // Every other register stays in reset until sync[1] rises, which keeps a
  // runt first pulse of clk_gated away from the sequencer. Once ready, the
  // synchroniser's clock is held high.
  always_ff @(posedge sync_clk or negedge en)
    if (!en) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};

  assign ready = sync[1];

  // Cycle sequence
  always_ff @(posedge clk_gated or negedge ready)
    if (!ready) begin
      step   <= code_of(4'd15);
      sample <= 1'b0;
      done   <= 1'b0;
    end else begin
      step   <= code_of(cycle + 4'd1);
      sample <= cycle == 4'd15 || cycle < 4'd3;
      done   <= cycle == 4'd13;
    end

  // The comparator resolves while CLK is low. EN is ANDed in directly because
  // ~clk_gated rises when EN falls during the high phase, and the counter
  // only clears later through the reset synchroniser.
  assign evaluating = en && cycle >= 4'd4 && cycle <= 4'd13;

  // Decisions
  // Decision k is made in the low phase of cycle 12 - k, and its latch is
  // open for exactly that phase, so cmp must stay valid for the latch's hold
  // time after CLK rises. The latches have no reset: a bit's latch is always
  // written before its mask rises in the same conversion.
  always_comb
    for (int k = 0; k < 9; k++) window_select[k] = cycle == 4'(12 - k);

  always_latch
    for (int k = 0; k < 9; k++)
      if (window[k]) decision[k] = cmp;

  // DOUT is clocked once, by the edge that ends the LSB's decision.
  assign dout_hold = cycle != 4'd13;

  always_ff @(posedge dout_clk or negedge ready)
    if (!ready) dout <= '0;
    else dout <= {decision, cmp};

  // Masks of the decided bits
  // decided[k] is high from cycle 13 - k to 14. Each is a read-once function
  // of the Gray counter, so the one counter bit that moves at an edge reaches
  // it by a single path, and it cannot leave a runt on a bottom-plate
  // control. When EN falls, ready drops before the counter clears and holds
  // every mask low while it does. flow/check_decode.py checks both on the
  // routed netlist.
  assign decided[0] = ready & step[3] & ~step[2] & ~step[1];
  assign decided[1] = ready & step[3] & ~step[2] & (~step[1] | step[0]);
  assign decided[2] = ready & step[3] & ~step[2];
  assign decided[3] = ready & step[3] & (~step[2] | (step[1] & ~step[0]));
  assign decided[4] = ready & step[3] & (~step[2] | step[1]);
  assign decided[5] = ready & step[3] & (~step[2] | step[1] | step[0]);
  assign decided[6] = ready & step[3];
  assign decided[7] = ready & (step[3] | (step[2] & ~step[1] & ~step[0]));
  assign decided[8] = ready & (step[3] | (step[2] & ~step[1]));

  // Side decode
  // A decision's latch is closed and still when its mask moves, so each side
  // switches exactly once, and both sides come from the one latch.
  assign down_p = decided & decision;
  assign down_n = decided & ~decision;

endmodule
