// Digital back end of the Doovik flash converter.
`timescale 1ns / 1ps

module adc_logic (
  input  logic        clk_logic,
  input  logic        rst_n,
  input  logic [6:0]  therm,
  output logic [2:0]  code,
  output logic        cal_en,
  output logic        cal_done,
  output logic [6:0]  cal_range,
  output logic [34:0] trim
);

  logic        rst_sync_n;
  logic [6:0]  therm_q;
  logic [2:0]  ones;
  logic [2:0]  code_q;
  logic [1:0]  divider;         // Johnson count, 00 01 11 10
  logic        cal_clk;
  logic        cal_en_q;
  logic        cal_done_q;
  logic [6:0]  cal_range_q;
  logic [34:0] trim_q;

  // RESET
  reset_sync reset_synchroniser (
    .clk        (clk_logic),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  // CODE PATH
  ones_count counter (
    .clk     (clk_logic),
    .rst_n   (rst_sync_n),
    .therm   (therm),
    .therm_q (therm_q),
    .ones    (ones)
  );

  always_ff @(posedge clk_logic or negedge rst_sync_n) begin
    if (!rst_sync_n) code_q <= '0;
    else             code_q <= ones;
  end

  // CALIBRATION CLOCK
  // cal_clk rises as the count enters 11, and cal_done stops the count in
  // 00. The count only looks at cal_done in 00, three clk_logic cycles after
  // the cal_clk edge that set it, so the path from the slower clock has
  // three cycles (a multicycle path in the constraints). The count parks
  // with cal_clk low, which is also its reset state, so that a reset never
  // makes a rising edge on cal_clk.
  always_ff @(posedge clk_logic or negedge rst_sync_n) begin
    if (!rst_sync_n)                            divider <= 2'b00;
    else if (!(cal_done_q && divider == 2'b00)) divider <= {divider[0], ~divider[1]};
  end

  // The constraints create the divided clock on this gate's output, so it is
  // placed by name. The flow removes buffers and clones clock inverters,
  // which would lose the clock, but leaves an AND gate alone.
`ifdef SYNTHESIS
  sg13g2_and2_2 cal_clk_driver (.A(divider[1]), .B(divider[1]), .X(cal_clk));
`else
  assign cal_clk = divider[1];
`endif

  // CALIBRATION
  calibration calibrator (
    .clk       (cal_clk),
    .rst_n     (rst_sync_n),
    .therm_q   (therm_q),
    .cal_en    (cal_en_q),
    .cal_done  (cal_done_q),
    .cal_range (cal_range_q),
    .trim      (trim_q)
  );

  // OUTPUTS
  // rst_n clears every output directly. A reset that is already low when the
  // supply or the simulation starts gives the flip-flops no edge to clear on,
  // and their state stays unknown until the first clock edge. The gates make
  // the outputs zero (trim at mid-code) as soon as rst_n is low.
  assign code      = code_q & {3{rst_n}};
  assign cal_en    = cal_en_q & rst_n;
  assign cal_done  = cal_done_q & rst_n;
  assign cal_range = cal_range_q & {7{rst_n}};
  assign trim      = trim_q & {35{rst_n}};

endmodule
