// Two-stage ones count of the comparator thermometer code.
`timescale 1ns / 1ps

module ones_count (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [6:0] therm,
  output logic [2:0] ones
);

  logic [6:0] therm_q;
  logic [1:0] low_count;   // therm[2:0]
  logic [2:0] high_count;  // therm[6:3]

  // CAPTURE
  // The comparators' outputs go straight into flip-flops, because their
  // timing margin is measured to a D pin and leaves no room for an adder.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) therm_q <= '0;
    else        therm_q <= therm;
  end

  // PARTIAL COUNTS
  // A single 7-input count needs three XOR levels and misses 1 ns in the
  // slow library, so the count is split and registered here first.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      low_count  <= '0;
      high_count <= '0;
    end else begin
      low_count  <= 2'(therm_q[0]) + 2'(therm_q[1]) + 2'(therm_q[2]);
      high_count <= 3'(therm_q[3]) + 3'(therm_q[4]) + 3'(therm_q[5]) + 3'(therm_q[6]);
    end
  end

  // SUM
  assign ones = 3'(low_count) + high_count;

endmodule
