// Reset test of adc_logic: every output must be known once rst_n has gone low.
`timescale 1ns / 1ps

module reset_tb;

  localparam int SEED = 11;

  // rst_n starts low with no edge, as when the supply comes up under reset
  logic        clk_logic = 1'b0;
  logic        rst_n     = 1'b0;
  logic [6:0]  therm     = '0;
  logic        running   = 1'b0;
  logic [2:0]  code;
  logic        cal_en;
  logic        cal_done;
  logic [6:0]  cal_range;
  logic [34:0] trim;

  int unknown_outputs   = 0;
  int checks            = 0;
  int sequence_failures = 0;
  int seed              = SEED;

  adc_logic dut (
    .clk_logic (clk_logic),
    .rst_n     (rst_n),
    .therm     (therm),
    .code      (code),
    .cal_en    (cal_en),
    .cal_done  (cal_done),
    .cal_range (cal_range),
    .trim      (trim)
  );

  // CHECK
  task automatic check(input string instant);
    logic [46:0] outputs;
    int unknown;
    outputs = {code, cal_en, cal_done, cal_range, trim};
    unknown = 0;
    for (int i = 0; i < $bits(outputs); i++) if ($isunknown(outputs[i])) unknown++;
    if (unknown != 0) $display("reset_tb: %0d unknown output bits at %.3f ns (%s): code %b cal_en %b cal_done %b cal_range %b trim %b",
                               unknown, $realtime, instant, code, cal_en, cal_done, cal_range, trim);
    unknown_outputs += unknown;
    checks++;
  endtask

  // CLOCK AND THERMOMETER
  // therm changes half a cycle away from the capturing edge.
  always begin
    wait (running);
    #0.5 clk_logic = 1'b1;
    #0.5 clk_logic = 1'b0;
    therm = 7'($random(seed));
  end

  always @(negedge clk_logic) check("falling clock edge");
  always @(code or cal_en or cal_done or cal_range or trim) #0.001 check("output change");

  // SEQUENCE
  initial begin
    // before the first clock edge
    #0.001 check("time zero");
    #1     check("1 ns");
    #2.5   check("3.5 ns");
    #1.4   check("4.9 ns");
    #0.1   running = 1'b1;

    // reset held over five edges, then released off the edges
    repeat (5) @(posedge clk_logic) #0.2 check("edge under reset");
    #0.13 rst_n = 1'b1;
    #0.001 check("release");

    // a reset pulse in the search, off the edges
    for (int cycle = 0; cycle < 2000 && cal_en !== 1'b1; cycle++) @(posedge clk_logic);
    if (cal_en !== 1'b1) begin
      $display("reset_tb: cal_en never rose after the first release");
      sequence_failures++;
    end
    repeat (60) @(posedge clk_logic);
    #0.37 rst_n = 1'b0;
    #0.001 check("second reset");
    #0.5  check("second reset, 0.5 ns");
    #1.6  rst_n = 1'b1;
    #0.001 check("second release");

    // calibration must run again to the end
    repeat (2000) @(posedge clk_logic);
    #0.2 check("end");
    if (cal_done !== 1'b1 || cal_en !== 1'b0) begin
      $display("reset_tb: calibration did not finish after the second reset (cal_en %b cal_done %b)", cal_en, cal_done);
      sequence_failures++;
    end

    $display("reset_checks = %0d", checks);
    $display("sequence_failures = %0d", sequence_failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
