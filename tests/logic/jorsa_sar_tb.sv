// Wake and conversion test of jorsa_sar against an ideal comparator and DAC
`timescale 1ns / 1ps

module jorsa_sar_tb;

  localparam real PERIOD = 12.5;
  localparam int TRIALS = 16;
  localparam int CONVERSIONS = 3;

  logic       clk = 1'b0;
  logic       en;
  logic       cmp;
  logic       sample;
  logic       cmpclk;
  logic [8:0] down_p;
  logic [8:0] down_n;
  logic [9:0] dout;
  logic       done;

  jorsa_sar dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // EN rise delay after a rising CLK edge (ns)
  real phases [TRIALS] = '{
      0.020, 6.230, 12.480, 6.270, 0.045, 6.205, 12.455, 6.290,
      1.000, 2.300, 3.700, 5.000, 7.500, 8.800, 10.100, 11.400
  };

  int codes [5] = '{50, 970, 512, 341, 682};

  // Bookkeeping
  int  passed = 0;
  int  failed = 0;
  int  reset_unknown = 0;
  logic [31:0] snapshot;
  int  en_fall_failed = 0;
  int  trial;
  int  expected;
  real vin;
  real enabled_at;
  int  edges;
  int  dones;
  int  pulses;
  int  done_edge;
  int  sample_edge;
  bit  done_last;
  bit  sample_last;
  logic [9:0] dout_last;
  bit  parked;
  real pulse_start;
  logic [3:0] step_last;
  logic [3:0] moved;
  bit  counting;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %.3f ns, trial %0d: %s", $realtime, trial, what);
    end
  endtask

  function automatic logic [31:0] outputs_now();
    return {1'b0, sample, cmpclk, down_p, down_n, dout, done};
  endfunction

  function automatic bit all_low();
    return sample === 1'b0 && cmpclk === 1'b0 && down_p === '0 && down_n === '0 &&
        dout === '0 && done === 1'b0;
  endfunction

  // Ideal comparator
  // The output goes to X 1 ns into the reset phase, so a capture outside the
  // decision window shows up as a wrong or unknown code.
  always @(posedge cmpclk) cmp <= #0.2 vin > int'(down_p) - int'(down_n);
  always @(negedge cmpclk) cmp <= #1 1'bx;

  // Comparator clock pulses
  always @(posedge cmpclk) begin
    pulses++;
    pulse_start = $realtime;
    check(en === 1'b1 && clk === 1'b0 && sample === 1'b0,
          "CMPCLK rises only with EN high, CLK low and SAMPLE low");
  end

  always @(negedge cmpclk)
    if (en === 1'b1)
      check($realtime - pulse_start > PERIOD / 2 - 0.002 &&
            $realtime - pulse_start < PERIOD / 2 + 0.002,
            $sformatf("CMPCLK pulse of %.3f ns", $realtime - pulse_start));

  // Outputs while EN is low, and known outputs while it is high
  always @(sample, cmpclk, down_p, down_n, dout, done, clk)
    if (parked) check(all_low(), "outputs not at rest while EN is low");

  always @(sample, cmpclk, down_p, down_n, dout, done)
    if (en === 1'b1 && edges > 0)
      check(!$isunknown({sample, cmpclk, down_p, down_n, dout, done}), "output X or Z");

  // Clocked checks, 1 ps after each rising CLK edge
  always @(posedge clk) begin
    #0.001;
    if (en === 1'b1) begin
      edges++;
      check(!$isunknown({sample, cmpclk, down_p, down_n, dout, done}), "output X or Z");
      check((down_p & down_n) === '0, "both halves of a bit stepped down");

      // The masks are decoded glitch-free only if one counter bit moves an edge.
      moved = dut.step ^ step_last;
      if (counting)
        check(moved != 0 && (moved & (moved - 1)) == 0,
              $sformatf("counter moved from %b to %b", step_last, dut.step));
      counting  = dut.ready;
      step_last = dut.step;

      if (done && !done_last) begin
        check(dout === 10'(expected),
              $sformatf("DONE %0d shows code %0d, expected %0d", dones + 1, dout, expected));
        check(pulses == 10, $sformatf("%0d comparator decisions before DONE", pulses));
        if (dones == 0) begin
          check(edges >= 16 && edges <= 19, $sformatf("first DONE %0d clocks after EN", edges));
          $display("trial %2d: EN at %6.3f ns after CLK rise, code %4d, first DONE after %0d clocks (%.3f ns)",
                   trial, phases[trial], expected, edges, $realtime - 0.001 - enabled_at);
        end else begin
          check(edges - done_edge == 16, $sformatf("DONE %0d clocks after the last", edges - done_edge));
        end
        dones++;
        done_edge = edges;
        pulses = 0;
      end

      if (!done && done_last)
        check(edges - done_edge == 1, $sformatf("DONE high for %0d clocks", edges - done_edge));

      if (dout !== dout_last)
        check(done && !done_last, "DOUT changed without DONE");

      if (sample && !sample_last) sample_edge = edges;
      if (!sample && sample_last)
        check(edges - sample_edge == 4, $sformatf("SAMPLE high for %0d clocks", edges - sample_edge));

      done_last   = done;
      sample_last = sample;
      dout_last   = dout;
    end
  end

  // Stimulus
  initial begin
    #1 en = 1'b0;
    #1 parked = 1'b1;
    snapshot = outputs_now();
    for (int bit_index = 0; bit_index < 31; bit_index++)
      if ($isunknown(snapshot[bit_index])) reset_unknown++;
    check(all_low(), "outputs not at rest after the first EN fall");

    for (trial = 0; trial < TRIALS; trial++) begin
      real deadline;
      int  drop_edges;
      real drop_delay;

      // Input half an LSB above the lower threshold of the expected code
      expected = codes[trial % 5];
      vin = expected - 512 + 0.5;

      repeat (2) @(posedge clk);
      #(phases[trial]);
      parked = 1'b0;
      edges = 0;
      dones = 0;
      pulses = 0;
      done_last = 1'b0;
      sample_last = 1'b0;
      dout_last = '0;
      counting = 1'b0;
      enabled_at = $realtime;
      en = 1'b1;

      deadline = $realtime + (CONVERSIONS + 2) * 16 * PERIOD;
      while (dones < CONVERSIONS && $realtime < deadline) @(posedge clk);
      check(dones == CONVERSIONS, $sformatf("%0d of %0d DONE pulses", dones, CONVERSIONS));

      // Drop EN at a different point of the next conversion in every trial
      drop_edges = (trial * 7) % 16;
      drop_delay = 0.05 + 0.77 * trial;
      repeat (drop_edges) @(posedge clk);
      #(drop_delay);
      en = 1'b0;
      #0.001;
      if (!all_low()) en_fall_failed++;
      check(all_low(), $sformatf("outputs not at rest 1 ps after EN fall (DOUT %b, DONE %b)", dout, done));
      parked = 1'b1;
    end

    repeat (4) @(posedge clk);
    $display("jorsa_sar_tb: %0d passed, %0d failed", passed, failed);
    $display("reset_unknown_outputs = %0d", reset_unknown);
    $display("en_fall_failures = %0d", en_fall_failed);
    $display("wake_test_failures = %0d", failed);
    // A failed check is a figure for sign-off, so only a run that checked
    // nothing stops with an error.
    if (passed == 0) $fatal(1, "jorsa_sar_tb checked nothing");
    $finish;
  end

  initial begin
    #100us;
    $fatal(1, "jorsa_sar_tb timed out");
  end

endmodule
