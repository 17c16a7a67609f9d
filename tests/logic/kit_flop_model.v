// Testbench models of the kit's reset flip-flops for gate-level runs
`timescale 1ns / 1ps

// A D that is unknown, or that moves inside the setup or hold window, resolves
// to a random level drawn from this instance's own seed, the way each real flop
// settles on its own from a metastable state. The seed is +seed=N mixed with the
// instance path, so a run is repeatable and no two flops share a draw.
module jorsa_tb_flop (
    output reg Q,
    input      CLK,
    input      D,
    input      RESET_B
);

  localparam real SETUP = 0.05;
  localparam real HOLD = 0.03;
  localparam real CLK_TO_Q = 0.1;

  integer   seed;
  realtime  d_moved = -1.0e9;
  realtime  clk_rose = -1.0e9;

  initial begin
    string path;
    integer base;
    if (!$value$plusargs("seed=%d", base)) base = 1;
    path = $sformatf("%m");
    seed = base;
    for (int i = 0; i < path.len(); i++) seed = seed * 31 + path[i];
    void'($random(seed));
  end

  function automatic logic draw();
    return $random(seed) & 1;
  endfunction

  always @(D) begin
    d_moved = $realtime;
    if (RESET_B === 1'b1 && $realtime - clk_rose < HOLD) Q <= #(CLK_TO_Q) draw();
  end

  always @(posedge CLK)
    if (RESET_B === 1'b1) begin
      clk_rose = $realtime;
      if ((D !== 1'b0 && D !== 1'b1) || $realtime - d_moved < SETUP) Q <= #(CLK_TO_Q) draw();
      else Q <= #(CLK_TO_Q) D;
    end

  always @(RESET_B)
    if (RESET_B === 1'b0) Q <= #(CLK_TO_Q) 1'b0;

endmodule

module sg13g2_dfrbpq_1 (output Q, input CLK, input D, input RESET_B);
  jorsa_tb_flop core (.Q(Q), .CLK(CLK), .D(D), .RESET_B(RESET_B));
endmodule

module sg13g2_dfrbpq_2 (output Q, input CLK, input D, input RESET_B);
  jorsa_tb_flop core (.Q(Q), .CLK(CLK), .D(D), .RESET_B(RESET_B));
endmodule

module sg13g2_dfrbp_1 (output Q, output Q_N, input CLK, input D, input RESET_B);
  jorsa_tb_flop core (.Q(Q), .CLK(CLK), .D(D), .RESET_B(RESET_B));
  assign Q_N = ~Q;
endmodule

module sg13g2_dfrbp_2 (output Q, output Q_N, input CLK, input D, input RESET_B);
  jorsa_tb_flop core (.Q(Q), .CLK(CLK), .D(D), .RESET_B(RESET_B));
  assign Q_N = ~Q;
endmodule

// A latch resolves the same way when D is unknown or moves inside the setup
// or hold window around its closing edge. While open it passes D, unknowns
// included, because only its closed level reaches a bottom-plate control.
module jorsa_tb_latch (
    output reg Q,
    input      GATE,
    input      D
);

  localparam real SETUP = 0.05;
  localparam real HOLD = 0.03;
  localparam real GATE_TO_Q = 0.1;

  integer   seed;
  realtime  d_moved = -1.0e9;
  realtime  gate_fell = -1.0e9;

  initial begin
    string path;
    integer base;
    if (!$value$plusargs("seed=%d", base)) base = 1;
    path = $sformatf("%m");
    seed = base;
    for (int i = 0; i < path.len(); i++) seed = seed * 31 + path[i];
    void'($random(seed));
  end

  function automatic logic draw();
    return $random(seed) & 1;
  endfunction

  always @(D) begin
    d_moved = $realtime;
    if (GATE === 1'b1) Q <= #(GATE_TO_Q) D;
    else if ($realtime - gate_fell < HOLD) Q <= #(GATE_TO_Q) draw();
  end

  always @(posedge GATE) Q <= #(GATE_TO_Q) D;

  always @(negedge GATE) begin
    gate_fell = $realtime;
    if ((D !== 1'b0 && D !== 1'b1) || $realtime - d_moved < SETUP) Q <= #(GATE_TO_Q) draw();
  end

endmodule

module sg13g2_dlhq_1 (output Q, input D, input GATE);
  jorsa_tb_latch core (.Q(Q), .GATE(GATE), .D(D));
endmodule
