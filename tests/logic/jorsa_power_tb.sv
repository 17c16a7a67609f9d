// Switching activity of the routed jorsa_sar for OpenSTA, gate level around the ideal model
`timescale 1ns / 10fs

module jorsa_power_tb;

  localparam real PERIOD = 12.5;
  localparam real CENTER = 0.6;
  localparam real LSB = 2.4 / 1024;
  localparam int CONVERSIONS = 64;

  // The power deck's input: a -1 dBFS sine at 3/32 of the sample rate. Each
  // conversion gets the sine's value at its own sampling instant, held, so
  // that the ideal model's code is known exactly.
  localparam real AMPLITUDE = 1.2 * 0.891250938;
  localparam real CYCLES_PER_CONVERSION = 3.0 / 32.0;

  logic       clk = 1'b0;
  logic       en;
  real        inp = CENTER;
  real        inn = CENTER;
  wire  [9:0] dout;
  wire        done;

  jorsa_adc_model adc (.*);

  always #(PERIOD / 2) clk = ~clk;

  int    conversions = 0;
  int    failures = 0;
  int    expected;
  string vcd_path;

  function automatic int code_for(input real volts);
    real position = $floor(volts / LSB) + 512;
    return position < 0 ? 0 : position > 1023 ? 1023 : int'(position);
  endfunction

  task automatic drive(input int index);
    real volts = AMPLITUDE * $sin(6.283185307179586 * CYCLES_PER_CONVERSION * index + 0.3);
    inp = CENTER + volts / 2.0;
    inn = CENTER - volts / 2.0;
  endtask

  always @(negedge adc.sample)
    if (en === 1'b1) expected = code_for(inp - inn);

  initial begin
    if (!$value$plusargs("vcd=%s", vcd_path)) $fatal(1, "jorsa_power_tb: no +vcd=FILE");

    // Two conversions to settle, then the dumped ones. The window starts and
    // ends 2 ns after a DONE rise, so it holds whole conversions.
    drive(0);
    #1 en = 1'b0;
    repeat (2) @(posedge clk);
    #3.1 en = 1'b1;
    for (int k = 0; k < CONVERSIONS + 2; k++) begin
      @(posedge done);
      #2;
      // The flops switch 0.1 ns after the edge in these models. The first
      // conversion tracks from the model's start and is not checked.
      if (k > 0 && dout !== 10'(expected)) begin
        failures++;
        $display("CODE at %.3f ns: DOUT %0d, expected %0d", $realtime, dout, expected);
      end
      if (k == 1) begin
        $dumpfile(vcd_path);
        $dumpvars(2, jorsa_power_tb.adc.sar);
      end
      if (k > 1) conversions++;
      drive(k + 1);
    end
    $dumpoff;

    $display("jorsa_power_tb: %0d conversions dumped", conversions);
    $display("power_conversions = %0d", conversions);
    $display("power_code_failures = %0d", failures);
    $finish;
  end

  initial begin
    #100us;
    $fatal(1, "jorsa_power_tb timed out");
  end

endmodule
