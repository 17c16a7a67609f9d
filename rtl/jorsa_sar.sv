// This module sequences the conversions of the Jorsa SAR ADC. Each conversion
// takes 16 cycles of the gated clock: four of sampling, ten comparator decisions
// with the MSB first, one with the code on DOUT and DONE high, and one that
// returns the bottom plates to their start levels. After each decision the
// higher side of the monotonic capacitor array steps down by one bit, and
// lowering EN stops the clock and holds every register in reset.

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
  logic [1:0] sync;
  logic       ready;
  logic [3:0] cycle;
  logic       evaluate;
  logic [8:0] decided;
  logic [8:0] decision;

  // A plain AND instead of a latch-based gate keeps the free-running CLK from
  // switching anything while EN is low. Synthesis gets the gate as a kit cell,
  // which the flow keeps as CLK's only load and starts the clock tree behind.
`ifdef SYNTHESIS
  sg13g2_and2_1 clock_gate (.A(clk), .B(en), .X(clk_gated));
`else
  assign clk_gated = clk & en;
`endif

  // Reset release
  // Every other register stays in reset until sync[1] rises, which keeps a
  // runt first pulse of clk_gated away from the sequencer.
  always_ff @(posedge clk_gated or negedge en)
    if (!en) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};

  assign ready = sync[1];

  // Cycle sequence
  always_ff @(posedge clk_gated or negedge ready)
    if (!ready) begin
      cycle    <= 4'd15;
      sample   <= 1'b0;
      evaluate <= 1'b0;
      done     <= 1'b0;
    end else begin
      cycle    <= cycle + 4'd1;
      sample   <= cycle == 4'd15 || cycle < 4'd3;
      evaluate <= cycle >= 4'd3 && cycle < 4'd13;
      done     <= cycle == 4'd13;
    end

  // The comparator resolves while CLK is low. EN is ANDed in directly because
  // ~clk_gated rises when EN falls during the high phase, and the evaluate
  // flag only clears later through the reset synchroniser.
  assign cmpclk = evaluate & en & ~clk_gated;

  // Successive approximation
  // cmp is captured on the edge that ends the evaluate phase, so the comparator
  // output must stay valid for the hold time after CLK rises. Each decision is
  // held in exactly one flop, and both sides' controls are decoded from it, so
  // a comparator that has not resolved at the capture edge still moves exactly
  // one side. The decision flops are left out of the reset, because decided
  // masks them and an EN fall then moves only the mask.
  always_ff @(posedge clk_gated or negedge ready)
    if (!ready) begin
      decided <= '0;
      dout    <= '0;
    end else begin
      for (int k = 1; k <= 9; k++)
        if (cycle == 4'(13 - k)) decided[k-1] <= 1'b1;

      if (cycle == 4'd13) dout <= {decision, cmp};
      if (cycle == 4'd14) decided <= '0;
    end

  always_ff @(posedge clk_gated)
    if (cycle == 4'd15) decision <= '0;
    else
      for (int k = 1; k <= 9; k++)
        if (cycle == 4'(13 - k)) decision[k-1] <= cmp;

  // Side decode
  // An AND whose inputs move in opposite directions at one edge can leave a runt
  // on a bottom-plate control. So the mask falls alone at the return edge, and
  // the bits are cleared a cycle later behind it. At the capture edge the bit
  // leaves 0, so down_p's inputs only rise. down_n's move apart on a decision of
  // 1, and the mapping must put the mask on a NOR2B's inverted input, one gate
  // behind the bit (flow/write_spice.py fails otherwise).
  assign down_p = decided & decision;
  assign down_n = decided & ~decision;

endmodule
