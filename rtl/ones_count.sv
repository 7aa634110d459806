// Two-stage ones count of the comparator thermometer code.
`timescale 1ns / 1ps

module ones_count (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [6:0] therm,
  output logic [6:0] therm_q,
  output logic [2:0] ones
);

  logic [2:0] low_count;   // ones in therm_q[3:0]
  logic [1:0] high_count;  // ones in therm_q[6:4]
  logic       pair_carry, pair_twos;
  logic       carry;

  // CAPTURE
  // The comparators' outputs go straight into flip-flops, because their
  // timing margin is measured to a D pin and leaves no room for an adder.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) therm_q <= '0;
    else        therm_q <= therm;
  end

  // PARTIAL COUNTS
  // The slow library allows two to three gate levels between flip-flops at
  // 1 GHz. The first stage counts four bits and three bits, which leaves the
  // second stage one short add.
  assign pair_carry = (therm_q[0] ^ therm_q[1]) & (therm_q[2] ^ therm_q[3]);
  assign pair_twos  = (therm_q[0] & therm_q[1]) ^ (therm_q[2] & therm_q[3]);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      low_count  <= '0;
      high_count <= '0;
    end else begin
      low_count[0]  <= (therm_q[0] ^ therm_q[1]) ^ (therm_q[2] ^ therm_q[3]);
      low_count[1]  <= pair_twos | pair_carry;
      low_count[2]  <= &therm_q[3:0];
      high_count[0] <= (therm_q[4] ^ therm_q[5]) ^ therm_q[6];
      high_count[1] <= (therm_q[4] & therm_q[5]) | (therm_q[6] & (therm_q[4] | therm_q[5]));
    end
  end

  // SUM
  // low_count[2] is set only with the other two bits clear, so bit 2 takes
  // no carry chain.
  assign carry   = low_count[0] & high_count[0];
  assign ones[0] = low_count[0] ^ high_count[0];
  assign ones[1] = low_count[1] ^ high_count[1] ^ carry;
  assign ones[2] = low_count[2] | (low_count[1] & high_count[1])
                 | (carry & (low_count[1] | high_count[1]));

endmodule
