// Drives the model with a coherent sine or a list of DC levels and writes its codes.

`timescale 1ns / 10fs

module jorsa_model_tb;

  localparam real PERIOD_NS = 12.5;
  localparam real PI = 3.141592653589793;

  logic       clk = 1'b0;
  logic       en;
  real        inp;
  real        inn;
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

  always #(PERIOD_NS / 2) clk = ~clk;

  real vcm = 0.6;
  real amplitude = 1.0;
  real phase_degrees = 0.0;
  real frequency_hz;
  real differential;
  real levels[$];
  int points = 1024;
  int cycles = 101;
  int repeats = 1;
  int skip = 2;
  int file;
  int codes;
  int count;
  string path;
  string output_path;

  task automatic drive(real volts);
    inp = vcm + volts / 2.0;
    inn = vcm - volts / 2.0;
  endtask

  initial begin
    void'($value$plusargs("vcm=%f", vcm));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("phase=%f", phase_degrees));
    void'($value$plusargs("points=%d", points));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("repeats=%d", repeats));
    if (!$value$plusargs("codes=%s", output_path)) $fatal(1, "tb: +codes=FILE is required");
    codes = $fopen(output_path, "w");
    if (codes == 0) $fatal(1, "tb: cannot write %s", output_path);
    drive(0.0);

    // An EN fall resets the logic, as at power-up
    #1 en = 1'b0;

    // DC levels, each held for a number of conversions
    if ($value$plusargs("levels=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "tb: cannot open %s", path);
      while ($fscanf(file, "%f\n", differential) == 1) levels.push_back(differential);
      $fclose(file);
      if (levels.size() == 0) $fatal(1, "tb: no levels in %s", path);
      drive(levels[0]);
      #19 en = 1'b1;
      repeat (skip) @(posedge done);
      foreach (levels[k]) begin
        drive(levels[k]);
        @(posedge done);
        for (int r = 0; r < repeats; r++) begin
          @(posedge done);
          $fdisplay(codes, "%0d %0d", k, dout);
        end
      end
      $fclose(codes);
      $finish;
    end

    // Coherent sine: the sample rate is CLK over 16
    // The input steps on a grid that holds every clock edge, so the hold edge always
    // sees the input of its own instant. It steps finely only while the plates track,
    // because in hold the model reads it just for the switch's leakage.
    frequency_hz = 1e9 / (16.0 * PERIOD_NS) * cycles / points;
    #19 en = 1'b1;
    drive(0.0);
    @(posedge clk);
    fork
      forever begin
        drive(amplitude * $sin(2.0 * PI * frequency_hz * $realtime * 1e-9 + phase_degrees * PI / 180.0));
        #(adc.sample ? PERIOD_NS / 8 : PERIOD_NS / 2);
      end
      begin
        repeat (skip) @(posedge done);
        for (count = 0; count < points; count++) begin
          @(posedge done);
          $fdisplay(codes, "%0d", dout);
        end
        $fclose(codes);
        $finish;
      end
    join
  end

endmodule
