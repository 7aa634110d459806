// Start-up offset calibration of the seven comparators by binary search.
`timescale 1ns / 1ps

module calibration #(
  parameter int BIAS_WAIT = 256,  // cycles of clk before cal_en, 1024 of clk_logic
  parameter int SETTLE    = 2,    // samples dropped after every trim change
  // Votes only average noise. Within the hysteresis band the decisions
  // alternate or repeat however many are taken. 15 votes cut a noise of one
  // trim step to about a third of a step.
  parameter int VOTES     = 15,
  parameter int DRAIN     = 4     // cycles of clk from cal_en falling to cal_done
) (
  input  logic        clk,        // clk_logic divided by four, stopped after calibration
  input  logic        rst_n,
  input  logic [6:0]  therm_q,
  output logic        cal_en,
  output logic        cal_done,
  output logic [6:0]  cal_range,  // offset beyond the trim reach
  output logic [34:0] trim
);

  localparam int MAJORITY   = (VOTES + 1) / 2;
  localparam int LAST       = SETTLE + VOTES + 1;  // final slot of a search step
  localparam int WAIT_BITS  = $clog2(BIAS_WAIT);
  localparam int SLOT_BITS  = $clog2(LAST + 1);
  localparam int COUNT_BITS = $clog2(VOTES + 1);

  logic                  rst_sync_n;
  logic [WAIT_BITS-1:0]  wait_count;
  logic [SLOT_BITS-1:0]  slot;
  logic [5:0]            step;           // one-hot, five trial bits then the end-code check
  logic [4:0]            trial;
  logic                  counting;
  logic                  decide;
  logic [6:0]            sample;
  logic [COUNT_BITS-1:0] votes [7];      // ones among the counted samples
  logic [6:0]            majority;
  logic [4:0]            approximation [7]; // trim code plus 16

  // RESET
  // rst_n is the clk_logic domain's synchronised reset. Its release comes two
  // clk_logic cycles before the first edge of this clock, which the
  // constraints take as a multicycle path.
  reset_sync reset_synchroniser (
    .clk        (clk),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  // SEQUENCE
  // cal_en rises with the first trial code (bit 4 set, code 0) in place, so
  // the mux and the first trim share one settling time. A sixth step holds
  // every trim at its result, because the search never tries code -16 and
  // only that trial tells an offset just inside the reach from one beyond it.
  // cal_done then waits DRAIN cycles after cal_en falls, so that the code it
  // announces comes from conversions on the input with the final trims (code
  // follows cal_en by five clk_logic cycles in the model).
  assign trial    = step[5:1];
  assign decide   = cal_en && slot == SLOT_BITS'(LAST);
  assign counting = slot > SLOT_BITS'(SETTLE) && slot <= SLOT_BITS'(SETTLE + VOTES);

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      wait_count <= '0;
      slot       <= '0;
      step       <= 6'b100000;
      cal_en     <= 1'b0;
      cal_done   <= 1'b0;
    end else if (cal_en) begin
      slot <= decide ? '0 : slot + 1'b1;
      if (decide) begin
        step   <= step >> 1;
        cal_en <= ~step[0];
      end
    end else if (step != '0) begin
      wait_count <= wait_count + 1'b1;
      if (wait_count == WAIT_BITS'(BIAS_WAIT - 1)) cal_en <= 1'b1;
    end else if (!cal_done) begin
      slot <= slot + 1'b1;
      if (slot == SLOT_BITS'(DRAIN - 1)) cal_done <= 1'b1;
    end
  end

  // VOTES
  // therm_q is taken into a register of this clock first, so that the
  // crossing from clk_logic ends on one flip-flop a bit. A sample taken k
  // slots after a trim change holds therm_q from about 4k clk_logic cycles
  // after it. The converter needs three to five, counting the late arrival
  // of this clock, so the first counted sample (k = SETTLE + 1, about 11
  // cycles) has several cycles of margin.
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) sample <= '0;
    else             sample <= therm_q & {7{cal_en}};
  end

  for (genvar k = 0; k < 7; k++) begin : slice
    always_ff @(posedge clk or negedge rst_sync_n) begin
      if (!rst_sync_n)                votes[k] <= '0;
      else if (slot == '0)            votes[k] <= '0;
      else if (counting && sample[k]) votes[k] <= votes[k] + 1'b1;
    end

    assign majority[k] = votes[k] >= COUNT_BITS'(MAJORITY);

    // SEARCH
    // A majority of ones means the threshold is still too low, so the bit
    // on trial stays and the next one is tried.
    always_ff @(posedge clk or negedge rst_sync_n) begin
      if (!rst_sync_n)             approximation[k] <= 5'b10000;
      else if (decide && !step[0]) approximation[k] <= (approximation[k] & ~trial) | (trial & {5{majority[k]}}) | (trial >> 1);
    end

    // RANGE
    // Set when the end code still decides towards the outside of the range:
    // low at -16, or high at +15.
    always_ff @(posedge clk or negedge rst_sync_n) begin
      if (!rst_sync_n)           cal_range[k] <= 1'b0;
      else if (decide && step[0]) cal_range[k] <= approximation[k] == 5'b00000 ? !majority[k]
                                                : approximation[k] == 5'b11111 &&  majority[k];
    end

    assign trim[5*k +: 5] = {~approximation[k][4], approximation[k][3:0]};
  end

endmodule
