// Self-checking test of jorsa_sar around the ideal converter model
`timescale 1ns / 10fs

module jorsa_bench_tb;

  localparam real PERIOD = 12.5;
  localparam real CENTER = 0.6;
  localparam real LSB = 2.4 / 1024;
  localparam real RANDOM_SPAN = 1.21;
  localparam int RANDOM_CONVERSIONS = 400;
  localparam int TRIALS = 40;

  logic       clk = 1'b0;
  logic       en;
  real        inp = CENTER;
  real        inn = CENTER;
  logic [9:0] dout;
  logic       done;

  jorsa_adc_model adc (
      .inp(inp),
      .inn(inn),
      .clk(clk),
      .en(en),
      .dout(dout),
      .done(done)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Levels past both ends, and boundaries met within 0.02 LSB
  real ends[4] = '{-1.25, -1.2, 1.2, 1.25};
  int main_boundaries[5] = '{1, 256, 512, 768, 1023};

  // EN rise, ns after a rising CLK edge
  // The first eight and the next six lie within 50 ps of a rising and a
  // falling edge, the rest are spread over the period.
  real near_edges[14] = '{
      0.010, 0.020, 0.030, 0.045, 12.455, 12.470, 12.480, 12.490,
      6.205, 6.220, 6.240, 6.260, 6.280, 6.295
  };
  real rise_phases[TRIALS];
  initial begin
    foreach (near_edges[k]) rise_phases[k] = near_edges[k];
    for (int k = 14; k < TRIALS; k++) rise_phases[k] = 0.35 + 0.45 * (k - 14);
  end

  // EN fall, ns after the last DONE rise
  // DONE is high for the first 12.5 ns, SAMPLE from 25 to 75 ns, the decisions
  // run to 200 ns, and the next DONE rises at 200 ns.
  real drop_offsets[TRIALS] = '{
      0.010, 0.020, 0.030, 0.045, 1.000, 6.240, 6.260, 9.400, 12.455, 12.490,
      12.510, 12.530, 12.550, 18.740, 18.760, 24.960,
      25.010, 25.045, 31.270, 50.600, 74.980, 75.020,
      81.240, 81.260, 93.700, 106.200, 118.760, 137.530, 150.010, 162.490,
      178.000, 187.480, 193.740, 199.955, 199.990, 200.010, 200.040, 206.240,
      212.490, 212.510
  };

  // EN low time before the wait for the next rising CLK edge (ns)
  real low_times[4] = '{0.0, 0.5, 12.5, 60.0};

  // Bookkeeping
  int         passed = 0;
  int         failed = 0;
  int         conversions = 0;
  integer     seed = 20;
  bit         reset_seen = 1'b0;
  bit         parked = 1'b0;
  bit         held = 1'b0;
  int         held_code;
  realtime    sample_rise_time;
  realtime    sample_length;
  int         decisions;
  realtime    en_rise_time;
  realtime    clk_rise_time;
  int         edges;
  int         dones;
  int         done_edge;
  bit         done_last;
  bit         overdue;
  logic [9:0] dout_last;
  real        levels[$];

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %.3f ns: %s", $realtime, what);
    end
  endtask

  function automatic int code_for(input real volts);
    real position = $floor(volts / LSB) + 512;
    return position < 0 ? 0 : position > 1023 ? 1023 : int'(position);
  endfunction

  function automatic real level_at(input real position);
    return (position - 512) * LSB;
  endfunction

  function automatic real random_level();
    return ((($random(seed) & 32'hffffff) + 0.5) / 16777216.0 * 2.0 - 1.0) * RANDOM_SPAN;
  endfunction

  task automatic drive(input real volts);
    inp = CENTER + volts / 2.0;
    inn = CENTER - volts / 2.0;
  endtask

  task automatic finish_run;
    if (passed == 0) check(1'b0, "no check ran");
    $display("jorsa_bench_tb: %0d conversions, %0d checks passed, %0d failed", conversions, passed,
             failed);
    $display("bench_failures = %0d", failed);
    $finish;
  endtask

  // Sample and decisions of each conversion
  // The input only moves while SAMPLE is low, so the level at its falling edge
  // is the one that the conversion must report.
  always @(posedge adc.sample) sample_rise_time = $realtime;

  always @(negedge adc.sample)
    if (en === 1'b1) begin
      held_code = code_for(inp - inn);
      held = 1'b1;
      sample_length = $realtime - sample_rise_time;
      decisions = 0;
    end

  always @(posedge adc.cmpclk) decisions++;

  always @(negedge en) begin
    held = 1'b0;
    decisions = 0;
  end

  always @(posedge en) begin
    en_rise_time = $realtime;
    edges = 0;
    dones = 0;
    done_edge = 0;
    done_last = 1'b0;
    overdue = 1'b0;
    dout_last = dout;
  end

  // Outputs between clock edges
  // DOUT and DONE are tested apart, because Icarus 13 has called {dout, done}
  // unknown with both known.
  always @(dout or done)
    if (reset_seen && ($isunknown(dout) || $isunknown(done)))
      check(1'b0, $sformatf("DOUT %b, DONE %b", dout, done));

  always @(dout or done)
    if (parked && (dout !== '0 || done !== 1'b0))
      check(1'b0, $sformatf("DOUT %0d, DONE %b while EN is low", dout, done));

  always @(dout)
    if (en === 1'b1 && $realtime != clk_rise_time)
      check(1'b0, $sformatf("DOUT moved to %0d between CLK edges", dout));

  // Clocked checks, 1 ps after each rising CLK edge
  always @(posedge clk) begin
    clk_rise_time = $realtime;
    #0.001;
    if (en === 1'b1) begin
      edges++;

      if (done === 1'b1 && !done_last) begin
        if (dones == 0)
          check($realtime - en_rise_time <= 20 * PERIOD,
                $sformatf("first DONE %.3f ns after EN rose", $realtime - en_rise_time));
        else
          check(edges - done_edge == 16, $sformatf("DONE %0d CLK cycles after the last", edges - done_edge));
        check(held, "DONE without a sample of its own");
        check(sample_length > 4 * PERIOD - 0.001 && sample_length < 4 * PERIOD + 0.001,
              $sformatf("DONE after a sample of %.3f ns", sample_length));
        check(decisions == 10, $sformatf("DONE after %0d decisions", decisions));
        check(dout === 10'(held_code), $sformatf("DOUT %0d, expected %0d", dout, held_code));
        held = 1'b0;
        dones++;
        done_edge = edges;
        overdue = 1'b0;
        conversions++;
      end else if (dout !== dout_last) begin
        check(1'b0, $sformatf("DOUT moved from %0d to %0d without DONE", dout_last, dout));
      end

      if (done !== 1'b1 && done_last)
        check(edges - done_edge == 1, $sformatf("DONE high for %0d CLK cycles", edges - done_edge));

      if (!overdue && edges > (dones == 0 ? 20 : done_edge + 16)) begin
        overdue = 1'b1;
        check(1'b0, dones == 0 ? "no DONE within 20 CLK cycles of EN" : "no DONE 16 CLK cycles after the last");
      end

      done_last = done === 1'b1;
      dout_last = dout;
    end
  end

  // Stimulus steps
  task automatic wait_done(input int cycles);
    bit seen = 1'b0;
    fork
      begin
        fork
          begin
            @(posedge done);
            seen = 1'b1;
          end
          repeat (cycles) @(posedge clk);
        join_any
        disable fork;
      end
    join
    if (!seen) check(1'b0, $sformatf("no DONE to wait for within %0d CLK cycles", cycles));
  endtask

  task automatic raise(input real phase);
    @(posedge clk);
    #(phase);
    parked = 1'b0;
    en = 1'b1;
  endtask

  task automatic drop;
    en = 1'b0;
    #0.002;
    check(dout === '0 && done === 1'b0, $sformatf("DOUT %0d, DONE %b 2 ps after EN fell", dout, done));
    parked = 1'b1;
  endtask

  initial begin
    int boundaries[4];
    int last_code;
    bit listed[1024];

    // First reset
    #1 en = 1'b0;
    #0.002;
    check(dout === '0 && done === 1'b0, $sformatf("DOUT %b, DONE %b after the first EN fall", dout, done));
    reset_seen = 1'b1;
    parked = 1'b1;

    // Levels past both ends
    foreach (ends[k]) levels.push_back(ends[k]);

    // Half an LSB either side of every bit boundary
    // The boundaries are the powers of two counted from zero, from mid-scale
    // and from full scale.
    for (int power = 1; power <= 512; power *= 2) begin
      boundaries = '{power, 512 - power, 512 + power, 1024 - power};
      foreach (boundaries[k])
        if (boundaries[k] >= 1 && boundaries[k] <= 1023)
          for (int code = boundaries[k] - 1; code <= boundaries[k]; code++)
            if (!listed[code]) begin
              listed[code] = 1'b1;
              levels.push_back(level_at(code + 0.5));
            end
    end

    // Within 0.02 LSB of the main boundaries
    foreach (main_boundaries[k]) begin
      levels.push_back(level_at(main_boundaries[k] - 0.02));
      levels.push_back(level_at(main_boundaries[k] + 0.02));
    end

    for (int k = 0; k < RANDOM_CONVERSIONS; k++) levels.push_back(random_level());

    // One stream of conversions, the next level applied 1 ns after each DONE
    drive(levels[0]);
    raise(3.1);
    foreach (levels[k]) begin
      wait_done(k == 0 ? 21 : 17);
      #1;
      if (k + 1 < levels.size()) drive(levels[k+1]);
    end
    last_code = code_for(levels[$]);
    #100.6 drop;

    // EN dropped and raised at many phases
    // Each trial starts on a new code, so a DOUT left from before the EN fall
    // cannot pass for the right one.
    for (int trial = 0; trial < TRIALS; trial++) begin
      real volts;
      do volts = random_level(); while (code_for(volts) == last_code);
      drive(volts);
      #(low_times[trial%4]);
      raise(rise_phases[trial]);
      wait_done(21);

      if (trial % 3 == 0) begin
        #1;
        do volts = random_level(); while (code_for(volts) == code_for(inp - inn));
        drive(volts);
        wait_done(17);
      end

      #(drop_offsets[trial]);
      last_code = code_for(inp - inn);
      drop;
    end

    repeat (4) @(posedge clk);
    finish_run;
  end

  // Watchdog
  initial begin
    #1ms;
    check(1'b0, "watchdog: the run did not end");
    finish_run;
  end

endmodule
