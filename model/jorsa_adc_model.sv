// Timed real-number model of the Jorsa converter around the same SAR logic as the
// silicon (rtl/jorsa_sar.sv). Each side's top plate is tracked through the switch's
// on-resistance while SAMPLE is high, then held with the switch's pedestal, kT/C
// noise and leakage. Every change of the bottom plates moves a top plate by charge
// conservation on the measured group weights and the voltage-dependent total
// capacitance, and the comparator decides on the top plates' difference with its
// offset and noise. Parameters come from a text file of "name value" lines, which
// model/characterise.py writes from block runs; with none given the converter is ideal.

`timescale 1ns / 10fs

module jorsa_adc_model (
    input  real        inp,
    input  real        inn,
    input  logic       clk,
    input  logic       en,
    output logic [9:0] dout,
    output logic       done
);

  localparam int GROUPS = 12;
  localparam int LEVELS = 32;
  localparam real BOLTZMANN = 1.380649e-23;

  // group order: 128a 128b 64a 64b 32a 32b 32 16 8 4 2 1
  function automatic int units(int group);
    return group < 2 ? 128 : group < 4 ? 64 : group < 7 ? 32 : 16 >> (group - 7);
  endfunction

  logic       sample;
  logic       cmpclk;
  logic       cmp;
  logic [8:0] down_p;
  logic [8:0] down_n;

  jorsa_sar sar (
      .clk(clk),
      .en(en),
      .cmp(cmp),
      .sample(sample),
      .cmpclk(cmpclk),
      .down_p(down_p),
      .down_n(down_n),
      .dout(dout),
      .done(done)
  );

  // Parameters, ideal by default

  real vref = 1.2;
  real temperature_c = 25.0;
  real source_ohm = 200.0;
  real decision_ns = 0.5;
  real comparator_offset_v = 0.0;
  real comparator_offset_cm_v = 0.6;
  real comparator_offset_slope = 0.0;
  real comparator_noise_v = 0.0;
  real center_v = 0.6;
  real table_start_v = 0.0;
  real table_step_v = 0.1;
  int table_levels = 13;

  // index 0 is the P side, 1 the N side
  real weight[2][GROUPS];
  real total_ff[2];
  real slope_per_v[2];
  real curve_per_v2[2];
  real ron_ohm[2][LEVELS];
  real pedestal_v[2][LEVELS];
  real leak_a[2];
  real leak_decade_v[2];

  // Run controls, from plusargs
  bit noise_on;
  int seed;

  // State
  real top[2];
  real bottom[2][GROUPS];
  real input_v[2];
  realtime updated[2];

  // Charge on a top plate, over the total capacitance at center_v
  function automatic real charge(int side, real v);
    real x = v - center_v;
    return x + slope_per_v[side] * x * x / 2.0 + curve_per_v2[side] * x * x * x / 3.0;
  endfunction

  function automatic real capacitance(int side, real v);
    real x = v - center_v;
    return 1.0 + slope_per_v[side] * x + curve_per_v2[side] * x * x;
  endfunction

  // Newton steps from the present level, which is always close
  function automatic real level_for(int side, real target, real start);
    real v = start;
    for (int step = 0; step < 8; step++) v = v - (charge(side, v) - target) / capacitance(side, v);
    return v;
  endfunction

  // Linear between the table's levels, flat beyond its ends
  function automatic real table_value(bit pedestal, int side, real v);
    real position = (v - table_start_v) / table_step_v;
    int index;
    real low;
    real high;
    if (position < 0.0) position = 0.0;
    if (position > table_levels - 1) position = table_levels - 1;
    index = int'($floor(position));
    if (index > table_levels - 2) index = table_levels - 2;
    low = pedestal ? pedestal_v[side][index] : ron_ohm[side][index];
    high = pedestal ? pedestal_v[side][index+1] : ron_ohm[side][index+1];
    return low + (position - index) * (high - low);
  endfunction

  function automatic real uniform();
    int draw = $random(seed);
    return ((draw & 32'h00ffffff) + 0.5) / 16777216.0;
  endfunction

  function automatic real gaussian();
    real first = uniform();
    real second = uniform();
    return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
  endfunction

  function automatic real side_input(int side);
    return side == 0 ? inp : inn;
  endfunction

  // Bottom-plate levels for the present controls
  // A split group's a half falls on the side that was higher and its b half rises on
  // the side that was lower. The plain groups 32, 8 and 2 fall on the higher side only,
  // and 16, 4 and 1 (groups 7, 9 and 11) rise on the lower side only.
  function automatic real bottom_level(int side, int group);
    logic [8:0] own;
    logic [8:0] other;
    own   = side == 0 ? down_p : down_n;
    other = side == 0 ? down_n : down_p;
    if (group < 6) return group % 2 ? (other[8-group/2] ? vref : 0.0) : (own[8-group/2] ? 0.0 : vref);
    if (group % 2) return other[11-group] ? vref : 0.0;
    return own[11-group] ? 0.0 : vref;
  endfunction

  // Leakage of the open switch
  // Subthreshold current from whichever terminal is lower, so it grows as the held
  // plate or the input nears VSS, and it saturates once the two are 0.1 V apart.
  task automatic leak(int side);
    real elapsed = ($realtime - updated[side]) * 1e-9;
    real vin = side_input(side);
    real low = top[side] < vin ? top[side] : vin;
    real difference = vin - top[side];
    real thermal = BOLTZMANN * (temperature_c + 273.15) / 1.602176634e-19;
    real current;
    if (!sample && elapsed > 0.0 && leak_a[side] > 0.0) begin
      current = leak_a[side] * $pow(10.0, -low / leak_decade_v[side])
          * (1.0 - $exp(-(difference < 0 ? -difference : difference) / thermal));
      top[side] = top[side] + (difference < 0 ? -current : current) * elapsed
          / (total_ff[side] * capacitance(side, top[side]) * 1e-15);
    end
    updated[side] = $realtime;
  endtask

  // Tracking
  // The top plate follows the input through the source and the switch. Each step is
  // solved exactly for an input that ramps linearly across it.
  task automatic track(int side);
    real elapsed = ($realtime - updated[side]) * 1e-9;
    real vin = side_input(side);
    real rate;
    real tau;
    real decay;
    if (elapsed > 0.0) begin
      tau = (source_ohm + table_value(0, side, vin)) * total_ff[side]
          * capacitance(side, top[side]) * 1e-15;
      rate = (vin - input_v[side]) / elapsed;
      decay = $exp(-elapsed / tau);
      top[side] = vin - rate * tau + (top[side] - input_v[side] + rate * tau) * decay;
    end
    input_v[side] = vin;
    updated[side] = $realtime;
  endtask

  // Parameter file
  task automatic read_parameters(string path);
    int file;
    int count;
    string name;
    real value;
    int side;
    int index;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count == -1) break;
      if (count != 2) $fatal(1, "model: unreadable line near '%s' in %s", name, path);
      side = name.substr(name.len() - 2, name.len() - 1) == "_n" ? 1 : 0;
      if (name == "vref") vref = value;
      else if (name == "temperature_c") temperature_c = value;
      else if (name == "source_ohm") source_ohm = value;
      else if (name == "decision_ns") decision_ns = value;
      else if (name == "comparator_offset_v") comparator_offset_v = value;
      else if (name == "comparator_offset_cm_v") comparator_offset_cm_v = value;
      else if (name == "comparator_offset_slope") comparator_offset_slope = value;
      else if (name == "comparator_noise_v") comparator_noise_v = value;
      else if (name == "center_v") center_v = value;
      else if (name == "table_start_v") table_start_v = value;
      else if (name == "table_step_v") table_step_v = value;
      else if (name == "table_levels" && value >= 2 && value <= LEVELS) table_levels = int'(value);
      else if ($sscanf(name, "weight_%d_", index) == 1 && index < GROUPS) weight[side][index] = value;
      else if ($sscanf(name, "ron_%d_", index) == 1 && index < LEVELS) ron_ohm[side][index] = value;
      else if ($sscanf(name, "pedestal_%d_", index) == 1 && index < LEVELS) pedestal_v[side][index] = value;
      else if (name == {"total_ff", side ? "_n" : "_p"}) total_ff[side] = value;
      else if (name == {"slope_per_v", side ? "_n" : "_p"}) slope_per_v[side] = value;
      else if (name == {"curve_per_v2", side ? "_n" : "_p"}) curve_per_v2[side] = value;
      else if (name == {"leak_a", side ? "_n" : "_p"}) leak_a[side] = value;
      else if (name == {"leak_decade_v", side ? "_n" : "_p"}) leak_decade_v[side] = value;
      else $fatal(1, "model: unknown parameter %s in %s", name, path);
    end
    $fclose(file);
  endtask

  initial begin
    string path;
    for (int side = 0; side < 2; side++) begin
      for (int g = 0; g < GROUPS; g++) weight[side][g] = units(g) / 512.0;
      for (int k = 0; k < LEVELS; k++) begin
        ron_ohm[side][k] = 0.0;
        pedestal_v[side][k] = 0.0;
      end
      total_ff[side] = 3240.0;
      slope_per_v[side] = 0.0;
      curve_per_v2[side] = 0.0;
      leak_a[side] = 0.0;
      leak_decade_v[side] = 0.1;
    end
    if ($value$plusargs("params=%s", path)) read_parameters(path);
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    noise_on = $test$plusargs("noise");

    for (int side = 0; side < 2; side++) begin
      top[side] = vref / 2.0;
      input_v[side] = side_input(side);
      updated[side] = 0;
      for (int g = 0; g < GROUPS; g++) bottom[side][g] = bottom_level(side, g);
    end
  end

  // Sampling
  always @(posedge sample)
    for (int side = 0; side < 2; side++) begin
      leak(side);
      input_v[side] = side_input(side);
    end

  always @(inp or inn)
    if (sample) begin
      track(0);
      track(1);
    end

  always @(negedge sample)
    for (int side = 0; side < 2; side++) begin
      real kt_c;
      track(side);
      top[side] = top[side] + table_value(1, side, side_input(side));
      if (noise_on) begin
        kt_c = $sqrt(BOLTZMANN * (temperature_c + 273.15) / (total_ff[side] * 1e-15));
        top[side] = top[side] + kt_c * gaussian();
      end
    end

  // Charge redistribution on every move of the bottom plates
  always @(down_p or down_n or en)
    for (int side = 0; side < 2; side++) begin
      real target;
      real level;
      if (sample) track(side);
      else leak(side);
      target = charge(side, top[side]);
      for (int g = 0; g < GROUPS; g++) begin
        level = bottom_level(side, g);
        target = target + weight[side][g] * (level - bottom[side][g]);
        bottom[side][g] = level;
      end
      top[side] = level_for(side, target, top[side]);
    end

  // Comparator
  // The offset moves with the top plates' common mode, which the plain groups lower by
  // about 70 mV over a conversion.
  always @(posedge cmpclk) begin
    real difference;
    real threshold;
    #(decision_ns);
    leak(0);
    leak(1);
    difference = top[0] - top[1];
    threshold = comparator_offset_v
        + comparator_offset_slope * ((top[0] + top[1]) / 2.0 - comparator_offset_cm_v);
    if (noise_on) difference = difference + comparator_noise_v * gaussian();
    cmp = difference > threshold;
  end

  initial cmp = 1'b0;

endmodule
