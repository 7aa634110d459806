// Real-number model of adc_core with the transistors' calibration pins.
`timescale 1ns / 1ps

module adc_model #(
  parameter PARAMETERS = "model.par",
  parameter int    SEED       = 1
) (
  input  logic        clk,        // high in track
  input  real         vin,        // differential input, V
  input  logic        cal_en,
  input  logic [34:0] trim,
  output logic        clk_logic,
  output logic [6:0]  therm
);

  localparam int  SLICES       = 7;
  localparam int  BITS         = 5;
  localparam real STEP_NS      = 0.005;  // integration step of the track and buffer poles
  localparam real PI           = 3.14159265358979;
  localparam real LOGIC_DELAY  = 0.35;   // clk rising to clk_logic rising
  localparam real OUTPUT_DELAY = 0.55;   // clk rising to therm, after the clk_logic edge

  // PARAMETERS
  real track_bandwidth_ghz;
  real buffer_bandwidth_ghz;
  real buffer_offset_mv;
  real buffer_gain;
  real buffer_cubic_per_v2;
  real tap_mv                [SLICES];
  real conversion_offset_mv  [SLICES];
  real calibration_offset_mv [SLICES];
  real hysteresis_mv         [SLICES];
  real trim_weight_mv        [SLICES][BITS];
  real noise_mv;
  real latch_tau_ps;
  real metastable_mv;

  // READING
  // Every key must appear exactly once, so a missing or repeated line stops the run.
  localparam int KEYS = 17;

  initial begin : read_parameters
    int    file;
    int    count;
    int    seen [KEYS];
    int    index;
    string line;
    string key;
    real   v [SLICES];

    foreach (seen[i]) seen[i] = 0;
    file = $fopen(PARAMETERS, "r");
    if (file == 0) $fatal(1, "adc_model: cannot open %s", PARAMETERS);
    while ($fgets(line, file)) begin
      if ($sscanf(line, "%s", key) != 1 || key.substr(0, 0) == "#") continue;
      count = $sscanf(line, "%s %f %f %f %f %f %f %f", key, v[0], v[1], v[2], v[3], v[4], v[5], v[6]);
      if (key == "track_bandwidth_ghz") begin index = 0;  track_bandwidth_ghz  = v[0]; end
      else if (key == "buffer_bandwidth_ghz") begin index = 1;  buffer_bandwidth_ghz = v[0]; end
      else if (key == "buffer_offset_mv") begin index = 2;  buffer_offset_mv     = v[0]; end
      else if (key == "buffer_gain") begin index = 3;  buffer_gain          = v[0]; end
      else if (key == "buffer_cubic_per_v2") begin index = 4;  buffer_cubic_per_v2  = v[0]; end
      else if (key == "noise_mv") begin index = 5;  noise_mv             = v[0]; end
      else if (key == "latch_tau_ps") begin index = 6;  latch_tau_ps         = v[0]; end
      else if (key == "metastable_mv") begin index = 7;  metastable_mv        = v[0]; end
      else if (key == "tap_mv") begin index = 8;  for (int k = 0; k < SLICES; k++) tap_mv[k]                = v[k]; end
      else if (key == "conversion_offset_mv") begin index = 9;  for (int k = 0; k < SLICES; k++) conversion_offset_mv[k]  = v[k]; end
      else if (key == "calibration_offset_mv") begin index = 10; for (int k = 0; k < SLICES; k++) calibration_offset_mv[k] = v[k]; end
      else if (key == "hysteresis_mv") begin index = 11; for (int k = 0; k < SLICES; k++) hysteresis_mv[k]         = v[k]; end
      else if (key == "trim_weight_mv_b0") begin index = 12; for (int k = 0; k < SLICES; k++) trim_weight_mv[k][0]     = v[k]; end
      else if (key == "trim_weight_mv_b1") begin index = 13; for (int k = 0; k < SLICES; k++) trim_weight_mv[k][1]     = v[k]; end
      else if (key == "trim_weight_mv_b2") begin index = 14; for (int k = 0; k < SLICES; k++) trim_weight_mv[k][2]     = v[k]; end
      else if (key == "trim_weight_mv_b3") begin index = 15; for (int k = 0; k < SLICES; k++) trim_weight_mv[k][3]     = v[k]; end
      else if (key == "trim_weight_mv_b4") begin index = 16; for (int k = 0; k < SLICES; k++) trim_weight_mv[k][4]     = v[k]; end
      else $fatal(1, "adc_model: unknown key %s in %s", key, PARAMETERS);
      if (count != (index < 8 ? 2 : SLICES + 1))
        $fatal(1, "adc_model: %s has %0d values: %s", key, count - 1, line);
      if (seen[index]) $fatal(1, "adc_model: %s given twice", key);
      seen[index] = 1;
    end
    $fclose(file);
    foreach (seen[i])
      if (!seen[i]) $fatal(1, "adc_model: %s lacks key number %0d of %0d", PARAMETERS, i + 1, KEYS);
  end

  // CLOCK TO THE LOGIC
  always @(clk) clk_logic <= #(LOGIC_DELAY) clk;

  // TRACK AND BUFFER
  // The hold node follows the input with the track pole while clk is high and
  // keeps its value in hold. The buffer output follows the DC transfer of the
  // held value with the buffer pole. Equation (3) of the reference paper sets
  // the track bandwidth and equation (11) the buffer's.
  real held = 0.0;  // V, input-referred
  real vout = 0.0;  // V, at the comparator inputs

  function automatic real transfer(input real v);
    return buffer_offset_mv / 1000.0 + buffer_gain * v + buffer_cubic_per_v2 * v * v * v;
  endfunction

  initial begin : integrate
    real track_alpha;
    real buffer_alpha;
    #0;
    track_alpha  = 1.0 - $exp(-2.0 * PI * track_bandwidth_ghz * STEP_NS);
    buffer_alpha = 1.0 - $exp(-2.0 * PI * buffer_bandwidth_ghz * STEP_NS);
    forever begin
      #(STEP_NS);
      if (clk) held = held + (vin - held) * track_alpha;
      vout = vout + (transfer(held) - vout) * buffer_alpha;
    end
  end

  // TRIM AND MUX PIPELINE
  // A new trim or cal_en must stand through one whole cycle before the hold in
  // which it counts, as the trim DAC and the mux settle through the preamplifier.
  logic [34:0] trim_sampled, trim_applied;
  logic        cal_sampled, cal_applied;

  always @(negedge clk) begin
    trim_applied <= trim_sampled;
    cal_applied  <= cal_sampled;
    trim_sampled <= trim;
    cal_sampled  <= cal_en;
  end

  function automatic real trim_shift_mv(input int k, input logic [34:0] codes);
    real shift = 0.0;
    for (int b = 0; b < BITS; b++)
      if (codes[5*k + b]) shift += trim_weight_mv[k][b];
    return shift;
  endfunction

  // DECISIONS
  // At the rising edge of clk each master regenerates on its overdrive: the
  // buffer output (or zero on its own taps) against its tap difference, its
  // offset, its trim and half its hysteresis towards the last decision, plus
  // noise. An overdrive under metastable_mv leaves the latch unresolved when the
  // slave closes, and the bit is a coin toss.
  int          seed = SEED;
  logic [6:0]  last = '0;
  logic [6:0]  decision;

  always @(posedge clk) begin
    for (int k = 0; k < SLICES; k++) begin : slice
      real overdrive;
      real offset;
      offset = cal_applied ? calibration_offset_mv[k] : conversion_offset_mv[k];
      overdrive = (cal_applied ? 0.0 : 1000.0 * vout - tap_mv[k])
                - offset - trim_shift_mv(k, trim_applied)
                - (last[k] ? 0.5 : -0.5) * hysteresis_mv[k]
                + noise_mv * $dist_normal(seed, 0, 1000000) / 1.0e6;
      if (overdrive > metastable_mv || overdrive < -metastable_mv) decision[k] = overdrive > 0.0;
      else                                                       decision[k] = $random(seed) & 1;
    end
    last  = decision;
    therm <= #(OUTPUT_DELAY) decision;
  end

  initial therm = '0;

endmodule
