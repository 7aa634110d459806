// Self-checking start-up calibration bench of adc_logic on the converter model.
`timescale 1ns / 1ps

// The case file comes in as a macro, because Icarus cannot pass a parameter
// on to a string-typed parameter of an instance.
`ifndef CASE_FILE
`define CASE_FILE "tests/cases/offsets_near_zero.par"
`endif

module calibration_tb #(parameter int SEED = 1);

  localparam string CASE_FILE = `CASE_FILE;

  localparam int  BIAS_WAIT   = 1024;
  localparam int  DONE_LIMIT  = 4096;
  localparam int  CAL_EN_EDGE = 1032;    // reset synchronisers and bias wait
  localparam int  DONE_EDGE   = 1504;    // six steps of 76 cycles and the drain of 16
  localparam int  SETTLED     = 8;       // codes checked from cal_done on
  localparam real LSB         = 0.075;
  localparam real RAMP_STEP   = 0.01 * LSB;
  localparam int  RAMP_POINTS = 901;     // -4.5 LSB to +4.5 LSB
  localparam int  PIPELINE    = 8;       // samples from vin to code, with margin

  logic        clk   = 1'b1;
  logic        rst_n = 1'b0;
  real         vin   = 0.0;
  logic        clk_logic;
  logic [6:0]  therm;
  logic [2:0]  code;
  logic        cal_en;
  logic        cal_done;
  logic [6:0]  cal_range;
  logic [34:0] trim;

  int  failures = 0;
  int  checks   = 0;
  int  edges    = 0;                     // clk_logic edges since the last release
  int  cal_en_edge   = -1;
  int  cal_en_rises  = 0;
  int  done_edge     = -1;
  bit  released      = 1'b0;
  bit  settled       = 1'b0;             // calibration finished, trims frozen
  bit  overlap       = 1'b0;             // cal_en seen high with cal_done
  bit  moved         = 1'b0;             // trim, cal_range or cal_done changed after settling
  int  late_cal_edges = 0;               // calibration clock edges after settling
  int  reset_cycle   = 0;
  int  last_stale    = -1;               // last clk_logic edge whose code was not 0
  logic [34:0] final_trim;
  logic [6:0]  final_range;

  real calibration_offset [7];
  real hysteresis [7];
  real weight [5][7];
  real noise;

  // CONVERTER AND LOGIC
  adc_model #(.PARAMETERS(`CASE_FILE), .SEED(SEED)) converter (
    .clk       (clk),
    .vin       (vin),
    .cal_en    (cal_en),
    .trim      (trim),
    .clk_logic (clk_logic),
    .therm     (therm)
  );

  adc_logic logic_core (
    .clk_logic (clk_logic),
    .rst_n     (rst_n),
    .therm     (therm),
    .code      (code),
    .cal_en    (cal_en),
    .cal_done  (cal_done),
    .cal_range (cal_range),
    .trim      (trim)
  );

  always #0.5 clk = ~clk;

  // CHECK
  task automatic check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      $display("calibration_tb: FAIL %s", what);
    end
  endtask

  // CASE FILE
  // Reads value index of a key with one or seven values. A missing or short
  // key stops the run, so a garbled case never passes.
  function automatic real case_value(input string key, input int index, input int values = 7);
    int fd, count, found;
    string line, name;
    real v0, v1, v2, v3, v4, v5, v6;
    fd = $fopen(CASE_FILE, "r");
    if (fd == 0) $fatal(1, "calibration_tb: cannot open %s", CASE_FILE);
    found = 0;
    case_value = 0.0;
    while (!$feof(fd)) begin
      line = "";
      count = $fgets(line, fd);
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          if (i == 0) line = "";
          else        line = line.substr(0, i - 1);
          break;
        end
      name = "";
      count = $sscanf(line, "%s %f %f %f %f %f %f %f", name, v0, v1, v2, v3, v4, v5, v6);
      if (count >= 1 && name == key) begin
        if (count != values + 1) $fatal(1, "calibration_tb: %s needs %0d values in %s", key, values, CASE_FILE);
        case (index)
          0: case_value = v0;
          1: case_value = v1;
          2: case_value = v2;
          3: case_value = v3;
          4: case_value = v4;
          5: case_value = v5;
          default: case_value = v6;
        endcase
        found = 1;
      end
    end
    $fclose(fd);
    if (!found) $fatal(1, "calibration_tb: %s missing in %s", key, CASE_FILE);
  endfunction

  // EXPECTED TRIM
  // The comparator reads high while the residual, offset plus trim, is below
  // zero. Within half the hysteresis plus four noise sigma of zero either
  // decision can win the vote.
  function automatic real residual(input int k, input int c);
    residual = calibration_offset[k];
    for (int b = 0; b < 5; b++) if (((c + 32) >> b) & 1) residual += weight[b][k];
  endfunction

  function automatic real tolerance(input int k);
    return (hysteresis[k] < 0.0 ? -hysteresis[k] : hysteresis[k]) / 2.0 + 4.0 * noise;
  endfunction

  // The search ends on the code whose residual is closest to zero from below,
  // or at -16 if none reads high. Printed only, the checks use the residuals.
  function automatic int expected_code(input int k);
    real best;
    expected_code = -16;
    best = -1.0e9;
    for (int c = -16; c < 16; c++)
      if (residual(k, c) < 0.0 && residual(k, c) > best) begin
        best = residual(k, c);
        expected_code = c;
      end
  endfunction

  function automatic int trim_code(input logic [34:0] bits, input int k);
    logic [4:0] field;
    field = bits[5 * k +: 5];
    return field[4] ? int'(field) - 32 : int'(field);
  endfunction

  // SEQUENCE MONITORS
  always @(posedge clk_logic) if (released) edges++;

  always @(posedge cal_en) if (released) begin
    cal_en_rises++;
    cal_en_edge = edges;
  end

  always @(posedge cal_done) if (released) done_edge = edges;

  // Each of these is counted once at the end of the run.
  always @(posedge clk_logic) if (released && cal_done === 1'b1 && cal_en !== 1'b0) overlap = 1'b1;

  always @(trim or cal_done or cal_range)
    if (settled && (cal_done !== 1'b1 || trim !== final_trim || cal_range !== final_range)) moved = 1'b1;

  // The input stands at code 0 through calibration. A code from decisions on
  // the calibration taps reads higher, because every comparator ends its
  // search on a trim that reads high.
  always @(posedge clk_logic) if (released && cal_done !== 1'b1) #0.1 if (code !== 3'd0) last_stale = edges;

  // The calibration clock must stop once calibration is done, because the
  // logic's power budget counts only the code path after it.
  always @(posedge logic_core.cal_clk) if (settled) late_cal_edges++;

  // RESET
  task automatic release_reset();
    @(negedge clk_logic);
    #0.21;
    edges        = 0;
    cal_en_edge  = -1;
    cal_en_rises = 0;
    done_edge    = -1;
    rst_n        = 1'b1;
    released     = 1'b1;
  endtask

  // SEQUENCE
  initial begin
    string summary, next;
    int expected, found;
    logic [4:0] field;                   // Icarus misreads $isunknown of an indexed part-select
    int first [8], last [8];
    int sample;
    int unknown_codes;
    int wrong_codes;
    real low, high;
    logic [6:0] expected_range, judged;

    if (!$value$plusargs("reset_cycle=%d", reset_cycle)) reset_cycle = 0;

    for (int k = 0; k < 7; k++) begin
      calibration_offset[k] = case_value("calibration_offset_mv", k);
      hysteresis[k]         = case_value("hysteresis_mv", k);
      for (int b = 0; b < 5; b++) weight[b][k] = case_value($sformatf("trim_weight_mv_b%0d", b), k);
    end
    noise = case_value("noise_mv", 0, 1);
    vin   = -4.5 * LSB;

    repeat (10) @(posedge clk_logic);
    release_reset();

    // reset in the middle of calibration
    if (reset_cycle > 0) begin
      repeat (reset_cycle) @(posedge clk_logic);
      check(cal_en === 1'b1, $sformatf("cal_en high when reset falls %0d edges after release", reset_cycle));
      check(cal_en_edge >= BIAS_WAIT, $sformatf("cal_en rose %0d edges after the first release", cal_en_edge));
      #0.37 rst_n = 1'b0;
      released = 1'b0;
      #0.01 check(cal_en === 1'b0 && cal_done === 1'b0 && trim === '0, "outputs cleared by a reset during calibration");
      repeat (3) @(posedge clk_logic);
      release_reset();
    end

    // calibration
    while (cal_done !== 1'b1 && edges < DONE_LIMIT + 16) @(posedge clk_logic or posedge cal_done);
    check(done_edge >= 0 && done_edge <= DONE_LIMIT,
          $sformatf("cal_done %0d edges after reset release, limit %0d", done_edge, DONE_LIMIT));
    check(done_edge == DONE_EDGE, $sformatf("cal_done rose %0d edges after reset release, expected %0d", done_edge, DONE_EDGE));
    check(cal_en_rises == 1, $sformatf("cal_en rose %0d times", cal_en_rises));
    check(cal_en_edge >= BIAS_WAIT, $sformatf("cal_en rose %0d edges after reset release", cal_en_edge));
    check(cal_en_edge == CAL_EN_EDGE, $sformatf("cal_en rose %0d edges after reset release, expected %0d", cal_en_edge, CAL_EN_EDGE));
    #0.1 check(cal_en === 1'b0, "cal_en low after cal_done");
    final_trim  = trim;
    final_range = cal_range;
    settled     = 1'b1;
    $display("cal_en_edge = %0d", cal_en_edge);
    $display("cal_cycles = %0d", done_edge);

    // first codes after cal_done
    wrong_codes = 0;
    for (int n = 0; n < SETTLED; n++) begin
      if (code !== 3'd0) wrong_codes++;
      @(posedge clk_logic) #0.1;
    end
    check(wrong_codes == 0, $sformatf("%0d of the first %0d codes from cal_done on differ from 0", wrong_codes, SETTLED));
    $display("settled codes ahead of cal_done = %0d", done_edge - last_stale - 1);

    // trims and range flags
    // The code found must read high and the next one low. A range end is
    // judged on its inner side alone, because -16 is also where an offset
    // beyond the reach is pinned, and +15 has no next code.
    summary = "";
    expected_range = '0;
    judged = '0;
    for (int k = 0; k < 7; k++) begin
      expected = expected_code(k);
      found    = trim_code(final_trim, k);
      summary  = {summary, $sformatf(" %0d/%0d", found, expected)};
      field    = final_trim[5 * k +: 5];
      low      = found > -16 ? residual(k, found) : -1.0e9;
      high     = found < 15  ? residual(k, found + 1) : 1.0e9;
      next     = "none";
      if (found < 15) next = $sformatf("%.2f mV", residual(k, found + 1));
      check(!$isunknown(field) && low < tolerance(k) && high > -tolerance(k),
            $sformatf("comparator %0d trim %0d, residual %.2f mV there and %s a code up, tolerance %.2f mV",
                      k + 1, found, residual(k, found), next, tolerance(k)));

      // The flag is judged unless the end code lies within the tolerance.
      judged[k] = 1'b1;
      if (found == -16 && residual(k, -16) > tolerance(k))   expected_range[k] = 1'b1;
      else if (found == 15 && residual(k, 15) < -tolerance(k)) expected_range[k] = 1'b1;
      else if (found == -16 || found == 15)
        judged[k] = residual(k, found) > tolerance(k) || residual(k, found) < -tolerance(k);
      if (judged[k])
        check(cal_range[k] === expected_range[k],
              $sformatf("comparator %0d cal_range %b at trim %0d, expected %b", k + 1, cal_range[k], found, expected_range[k]));
    end
    $display("trims found/expected:%s", summary);
    $display("cal_range %b, expected %b where judged %b", cal_range, expected_range, judged);

    // ramp
    unknown_codes = 0;
    for (int c = 0; c < 8; c++) begin
      first[c] = -1;
      last[c]  = -1;
    end
    for (sample = 0; sample < RAMP_POINTS + PIPELINE; sample++) begin
      @(posedge clk);
      vin = -4.5 * LSB + RAMP_STEP * ((sample < RAMP_POINTS) ? sample : RAMP_POINTS - 1);
      @(posedge clk_logic);
      if (sample < PIPELINE) continue;
      if ($isunknown(code)) begin
        unknown_codes++;
      end else begin
        if (first[code] < 0) first[code] = sample;
        last[code] = sample;
      end
    end
    summary = "";
    for (int c = 0; c < 8; c++) summary = {summary, $sformatf(" %0d..%0d", first[c], last[c])};
    $display("ramp code spans:%s", summary);
    check(unknown_codes == 0, $sformatf("%0d unknown codes on the ramp", unknown_codes));
    for (int c = 0; c < 8; c++) check(first[c] >= 0, $sformatf("code %0d missing on the ramp", c));
    for (int c = 1; c < 8; c++)
      check(first[c] > first[c - 1] && last[c] > last[c - 1], $sformatf("code %0d out of order on the ramp", c));

    check(!overlap, "cal_en high after cal_done");
    check(!moved, "trim, cal_range or cal_done moved after calibration");
    check(late_cal_edges == 0, $sformatf("calibration clock ran on for %0d edges after cal_done", late_cal_edges));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
