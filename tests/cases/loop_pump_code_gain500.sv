// Pump code with G = 500
module pump_code #(
  parameter int GAIN = 500,
  parameter int WIDTH = 5
) ();
endmodule
