// Unresolved comparator decisions on the routed jorsa_sar, gate level
`timescale 1ns / 1ps

module jorsa_gate_tb;

  localparam real PERIOD = 12.5;
  localparam int CONVERSIONS = 48;

  logic       clk = 1'b0;
  logic       en;
  logic       cmp = 1'b0;
  wire        sample;
  wire        cmpclk;
  wire  [8:0] down_p;
  wire  [8:0] down_n;
  wire  [9:0] dout;
  wire        done;

  jorsa_sar dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Bookkeeping
  integer     seed;
  int         captures;
  int         conversions = 0;
  int         checks = 0;
  int         split_failures = 0;
  int         code_failures = 0;
  int         unresolved = 0;
  logic [8:0] split_bits = '0;
  bit   [9:0] clean;
  logic [9:0] clean_value;

  function automatic int pick(input int range);
    return {$random(seed)} % range;
  endfunction

  // Comparator
  // Half of the decisions are clean. The rest are held at mid-level (X) through
  // the capture edge, or move 10 ps before or after it, inside the flops'
  // setup or hold window.
  always @(posedge cmpclk) begin
    int mode;
    logic level;
    mode = pick(6);
    level = pick(2);
    clean[9 - captures] = mode < 3;
    clean_value[9 - captures] = level;
    if (mode >= 3) unresolved++;

    case (mode)
      3: begin
        #0.2 cmp = 1'bx;
        @(negedge cmpclk);
        #0.2 cmp = level;
      end
      4: begin
        #0.2 cmp = ~level;
        #(PERIOD / 2 - 0.21) cmp = level;
      end
      5: begin
        #0.2 cmp = ~level;
        @(negedge cmpclk);
        #0.01 cmp = level;
      end
      default: #0.2 cmp = level;
    endcase
  end

  // Sides after each capture edge
  // Every decided bit must have stepped down exactly one side, and every bit
  // still to come neither.
  always @(negedge cmpclk)
    if (en === 1'b1) begin
      captures++;
      #1;
      for (int k = 0; k < 9; k++) begin
        bit decided;
        decided = k >= 9 - captures;
        checks++;
        if (decided ? (down_p[k] ^ down_n[k]) !== 1'b1 : (down_p[k] | down_n[k]) !== 1'b0) begin
          if (!split_bits[k])
            $display("SPLIT at %.3f ns, conversion %0d, bit %0d after %0d decisions: down_p %b, down_n %b",
                     $realtime, conversions, k, captures, down_p[k], down_n[k]);
          split_bits[k] = 1'b1;
        end
      end
    end

  // Code against the clean decisions
  always @(posedge done) begin
    #1;
    checks++;
    for (int k = 0; k < 10; k++)
      if (clean[k] && dout[k] !== clean_value[k]) begin
        code_failures++;
        $display("CODE at %.3f ns, conversion %0d: DOUT %b, bit %0d decided %b", $realtime,
                 conversions, dout, k, clean_value[k]);
        break;
      end
  end

  // Start of each conversion
  always @(posedge sample) begin
    if (captures != 0) begin
      conversions++;
      split_failures += $countones(split_bits);
    end
    captures = 0;
    split_bits = '0;
    clean = '0;
  end

  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    #1 en = 1'b0;
    repeat (3) @(posedge clk);
    #3.1 en = 1'b1;
    wait (conversions == CONVERSIONS);
    #1 en = 1'b0;

    $display("jorsa_gate_tb: %0d conversions, %0d unresolved decisions, %0d checks", conversions,
             unresolved, checks);
    $display("split_decision_failures = %0d", split_failures);
    $display("gate_code_failures = %0d", code_failures);
    // A failed check is a figure for sign-off, so only a run that tried no
    // unresolved decision or checked nothing stops with an error.
    if (checks == 0 || unresolved == 0) $fatal(1, "jorsa_gate_tb checked nothing");
    $finish;
  end

  initial begin
    #100us;
    $fatal(1, "jorsa_gate_tb timed out");
  end

endmodule
