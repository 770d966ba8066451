// Pump code from the tap count difference
`timescale 1ns / 1ps

module pump_code #(
  parameter int GAIN = 740,
  parameter int LEAST_DIFFERENCE = 8
) (
  input  logic signed [10:0] difference,
  output logic [4:0]         code,
  output logic               fail
);

  logic [10:0] divisor;
  logic [11:0] numerator;
  logic [7:0]  quotient;

  assign fail = difference < $signed(11'(LEAST_DIFFERENCE));
  assign divisor = {difference[9:0], 1'b0};
  assign numerator = 12'(2 * GAIN) + {2'b00, difference[9:0]};

  // Divide 2 GAIN + dc by 2 dc, which rounds GAIN / dc half up
  always_comb begin
    logic [19:0] remainder;
    remainder = {8'd0, numerator};
    quotient = '0;
    for (int i = 7; i >= 0; i--)
      if (remainder >= ({9'd0, divisor} << i)) begin
        remainder = remainder - ({9'd0, divisor} << i);
        quotient[i] = 1'b1;
      end
  end

  // Clamp to 1 to 31; a failed calibration closes the loop at 31
  assign code = fail || quotient > 8'd31 ? 5'd31 :
                quotient == 8'd0         ? 5'd1  : quotient[4:0];

endmodule
