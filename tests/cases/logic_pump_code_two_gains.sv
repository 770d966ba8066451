// Pump code with the calibration constant given twice
`timescale 1ns / 1ps

module pump_code #(
  parameter int GAIN = 920,
  parameter int GAIN = 460
) (
  input  logic signed [10:0] difference,
  output logic [4:0]         code,
  output logic               fail
);
endmodule
