// Pump code with two G parameters
module pump_code #(
  parameter int GAIN = 500,
  parameter int GAIN = 920
) ();
endmodule
