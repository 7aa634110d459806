// Directed vote test of the calibration search on a driven thermometer code.
`timescale 1ns / 1ps

module votes_tb;

  localparam int SEED        = 23;
  localparam int CAL_EN_EDGE = 1032;
  localparam int DONE_EDGE   = 1504;
  localparam int STEPS       = 6;     // five search steps, then the end-code check
  localparam int SLOTS       = 19;    // calibration clock cycles a step
  localparam int SETTLE      = 2;     // dropped samples after each trim change
  localparam int VOTES       = 15;

  // ONES AMONG THE COUNTED SAMPLES
  // One row a step, comparator 1 first. Comparators 1 and 5 walk to +15 and
  // comparators 2 and 3 to -16, and the check step sets the range flag of
  // comparators 1 and 2 only.
  int ones [STEPS][7] = '{
    '{15, 6, 7, 8, 9, 7, 6},
    '{15, 6, 7, 7, 8, 9, 8},
    '{15, 6, 7, 9, 8, 6, 7},
    '{15, 6, 7, 6, 8, 8, 9},
    '{15, 6, 7, 8, 8, 7, 15},
    '{15, 7, 8, 6, 7, 9, 15}
  };

  logic        clk_logic = 1'b0;
  logic        rst_n     = 1'b0;
  logic [6:0]  therm     = '0;
  logic [2:0]  code;
  logic        cal_en;
  logic        cal_done;
  logic [6:0]  cal_range;
  logic [34:0] trim;

  int failures    = 0;
  int checks      = 0;
  int edges       = 0;
  int cal_en_edge = -1;
  int done_edge   = -1;
  int seed        = SEED;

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

  always #0.5 clk_logic = ~clk_logic;

  // CHECK
  task automatic check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      $display("votes_tb: FAIL %s", what);
    end
  endtask

  // SEQUENCE MONITORS
  always @(posedge clk_logic) if (rst_n) edges++;
  always @(posedge cal_en) cal_en_edge = edges;
  always @(posedge cal_done) done_edge = edges;

  // PATTERN
  // Bit k of the sample taken in slot j of step s. A count of eight or more
  // has ones at both ends of the counted window and zeros outside it, and a
  // count of seven or less the reverse, so a window one sample off in either
  // direction moves the count across the majority.
  function automatic logic vote_bit(input int s, input int j, input int k);
    int i, count;
    count = ones[s][k];
    i = j - SETTLE;
    if (i < 0 || i >= VOTES) return count < 8;
    if (count >= 8)          return i < count - 1 || i == VOTES - 1;
    return i >= 1 && i <= count;
  endfunction

  // A calibration clock that stops early must not hang the test.
  task automatic next_calibration_edge(output bit seen);
    seen = 1'b0;
    fork : edge_or_timeout
      begin
        @(posedge dut.cal_clk);
        seen = 1'b1;
      end
      #8;
    join_any
    disable edge_or_timeout;
  endtask

  function automatic int trim_code(input int k);
    logic [4:0] field;
    field = trim[5 * k +: 5];
    return field[4] ? int'(field) - 32 : int'(field);
  endfunction

  // SEQUENCE
  initial begin
    int approximation [7];
    logic [6:0] expected_range;
    logic [6:0] pattern;
    int trial;
    bit seen;
    int missing;

    for (int k = 0; k < 7; k++) approximation[k] = 16;
    missing = 0;

    repeat (3) @(posedge clk_logic);
    #0.13 rst_n = 1'b1;

    // random decisions through the bias wait
    while (cal_en !== 1'b1 && edges < 2 * CAL_EN_EDGE) begin
      @(negedge clk_logic);
      therm = 7'($random(seed));
    end
    check(cal_en_edge == CAL_EN_EDGE, $sformatf("cal_en rose %0d edges after reset release, expected %0d", cal_en_edge, CAL_EN_EDGE));

    // Each pattern is set on a falling clk_logic edge after the calibration
    // clock edge before it and stands until the edge that samples it.
    for (int s = 0; s < STEPS; s++) begin
      for (int j = 0; j < SLOTS; j++) begin
        @(negedge clk_logic);
        for (int k = 0; k < 7; k++) pattern[k] = vote_bit(s, j, k);
        therm = pattern;
        next_calibration_edge(seen);
        if (!seen) missing++;
      end
      #0.1;

      // expected search after the step
      trial = 16 >> s;
      for (int k = 0; k < 7; k++) begin
        if (s < STEPS - 1) begin
          approximation[k] = (approximation[k] & ~trial) | (ones[s][k] >= 8 ? trial : 0) | (trial >> 1);
        end else begin
          expected_range[k] = approximation[k] == 0 ? ones[s][k] < 8 : approximation[k] == 31 && ones[s][k] >= 8;
        end
        check(trim_code(k) == approximation[k] - 16,
              $sformatf("step %0d comparator %0d trim %0d, expected %0d", s + 1, k + 1, trim_code(k), approximation[k] - 16));
      end
    end

    check(missing == 0, $sformatf("%0d calibration clock edges missing in the search", missing));

    // end of calibration
    for (int n = 0; n < 40 && cal_done !== 1'b1; n++) begin
      @(negedge clk_logic);
      therm = 7'($random(seed));
    end
    #0.1;
    check(cal_en === 1'b0, "cal_en low after the check step");
    check(done_edge == DONE_EDGE, $sformatf("cal_done rose %0d edges after reset release, expected %0d", done_edge, DONE_EDGE));
    check(cal_range === expected_range, $sformatf("cal_range %b, expected %b", cal_range, expected_range));

    $display("cal_en_edge = %0d", cal_en_edge);
    $display("cal_cycles = %0d", done_edge);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
