// Flat-port wrapper of adc_logic for ngspice d_cosim.
`timescale 1ns / 1ps

module adc_logic_cosim (
  input  logic [8:0]  inputs,     // clk_logic, rst_n, therm[6:0]
  output logic [11:0] outputs,    // code[2:0], cal_en, cal_done, cal_range[6:0]
  output logic [14:0] trim_high,  // trim[34:20]
  output logic [19:0] trim_low    // trim[19:0]
);

  // The Icarus shim carries a port in one 32-bit VPI word and loses the bits
  // above it, so trim leaves in two ports. Taken in order, the output ports
  // still form one vector, MSB first: code, cal_en, cal_done, cal_range, trim.

  adc_logic logic_core (
    .clk_logic (inputs[8]),
    .rst_n     (inputs[7]),
    .therm     (inputs[6:0]),
    .code      (outputs[11:9]),
    .cal_en    (outputs[8]),
    .cal_done  (outputs[7]),
    .cal_range (outputs[6:0]),
    .trim      ({trim_high, trim_low})
  );

endmodule
