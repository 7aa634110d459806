// Calibration and conversion records of the model under the calibration logic.
`timescale 1ns / 1ps

module converter_tb #(
  parameter PARAMETERS = "model.par",
  parameter int    SEED       = 1
);

  localparam real PI          = 3.14159265358979;
  localparam real LSB         = 0.075;
  localparam real AMPLITUDE   = 0.3;
  localparam int  CAL_LIMIT   = 8192;   // cycles waited for cal_done before giving up
  localparam real RAMP_STEP   = 0.01;   // LSB

  logic        clk = 1'b1;
  logic        rst_n = 1'b0;
  real         vin = 0.0;
  real         period = 1.0;
  logic        raw = 1'b0;
  logic        cal_en;
  logic        cal_done;
  logic [6:0]  cal_range;
  logic [34:0] trim;
  logic [34:0] model_trim;
  logic [6:0]  therm;
  logic        clk_logic;
  logic [2:0]  code;
  int          latency;
  string       folder;
  int          sweep;
  int          sweep_cycles;

  // DEVICES
  // raw holds the model's trims at zero for the records before calibration,
  // without touching the logic.
  assign model_trim = raw ? '0 : trim;

  adc_model #(.PARAMETERS(PARAMETERS), .SEED(SEED)) model (
    .clk       (clk),
    .vin       (vin),
    .cal_en    (cal_en),
    .trim      (model_trim),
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

  // CLOCK
  // High in track; a sample is taken at each falling edge.
  always #(period / 2.0) clk = ~clk;

  // INPUT GENERATORS
  // Sample n is taken at the falling edge t0 + n periods, and its code is read
  // latency falling edges later.
  task automatic sine_record(input string name, input int points, input int cycles, input real phase_deg);
    int  file;
    real frequency;
    real t0;

    file = open(name);
    frequency = cycles / (points * period);
    @(posedge clk);
    t0 = $realtime + period / 2.0;
    fork
      while ($realtime < t0 + (points + latency + 1) * period) begin
        vin = AMPLITUDE * $sin(2.0 * PI * frequency * ($realtime - t0) + phase_deg * PI / 180.0);
        #0.005;
      end
      begin
        @(negedge clk);
        repeat (latency) @(negedge clk);
        for (int n = 0; n < points; n++) begin
          $fdisplay(file, "%0d", code);
          @(negedge clk);
        end
      end
    join
    $fclose(file);
  endtask

  // One ramp step a conversion, each set at the start of track.
  task automatic ramp_record(input string name);
    int file;
    int steps;

    file = open(name);
    steps = $rtoi(2.0 * 4.6 / RAMP_STEP + 0.5) + 1;
    @(posedge clk);
    fork
      for (int n = 0; n < steps; n++) begin
        vin = ramp_level(n);
        @(posedge clk);
      end
      begin
        @(negedge clk);
        repeat (latency) @(negedge clk);
        for (int n = 0; n < steps; n++) begin
          $fdisplay(file, "%.6f %0d", ramp_level(n), code);
          @(negedge clk);
        end
      end
    join
    $fclose(file);
  endtask

  function automatic real ramp_level(input int n);
    return (-4.6 + n * RAMP_STEP) * LSB;
  endfunction

  function automatic int open(input string name);
    int file;
    file = $fopen({folder, "/", name}, "w");
    if (file == 0) $fatal(1, "converter_tb: cannot write %s/%s", folder, name);
    return file;
  endfunction

  // LATENCY
  // Cycles from a sample to its code, found from a step at the input.
  task automatic measure_latency();
    vin = -0.4;
    repeat (8) @(negedge clk);
    @(posedge clk);
    vin = 0.4;
    @(negedge clk);
    latency = 0;
    while (code != 3'd7 && latency < 16) begin
      @(negedge clk);
      latency++;
    end
    if (latency >= 16) $fatal(1, "converter_tb: no code 7 within 16 cycles of a full-scale step");
  endtask

  // SEQUENCE
  initial begin : run
    int file;
    int cycles;

    if (!$value$plusargs("folder=%s", folder)) folder = ".";
    sweep = $value$plusargs("sweep_cycles=%d", sweep_cycles);

    // calibration
    #10.2;
    rst_n = 1'b1;
    cycles = 0;
    while (!cal_done && cycles < CAL_LIMIT) begin
      @(posedge clk_logic);
      cycles++;
    end
    file = open("calibration.txt");
    $fdisplay(file, "cal_cycles %0d", cycles);
    $fdisplay(file, "trims %0d %0d %0d %0d %0d %0d %0d",
              $signed(trim[4:0]), $signed(trim[9:5]), $signed(trim[14:10]), $signed(trim[19:15]),
              $signed(trim[24:20]), $signed(trim[29:25]), $signed(trim[34:30]));
    $fclose(file);

    // after calibration
    measure_latency();
    if (sweep) begin
      // one 256-point record of sweep_cycles cycles, for SNDR against input frequency
      sine_record($sformatf("sweep_%0d.txt", sweep_cycles), 256, sweep_cycles, 150.46875);
      $finish;
    end
    sine_record("nyquist.txt", 256, 127, 150.46875);
    ramp_record("ramp_calibrated.txt");

    // before calibration
    raw = 1'b1;
    repeat (4) @(negedge clk);
    ramp_record("ramp_raw.txt");
    sine_record("sine_117.txt", 128, 15, 150.46875);

    // 1.25 GS/s, after calibration
    raw = 1'b0;
    @(posedge clk);
    period = 0.8;
    repeat (8) @(negedge clk);
    sine_record("nyquist_1g25.txt", 256, 127, 150.46875);
    $finish;
  end

endmodule
