// Pump code whose calibration constant is a localparam
`timescale 1ns / 1ps

module pump_code (
  input  logic signed [10:0] difference,
  output logic [4:0]         code,
  output logic               fail
);
  localparam int GAIN = 920;
endmodule
