// Pump code with a smaller calibration constant
`timescale 1ns / 1ps

module pump_code #(
  parameter int GAIN = 460,
  parameter int LEAST_DIFFERENCE = 8
) (
  input  logic signed [10:0] difference,
  output logic [4:0]         code,
  output logic               fail
);
endmodule
