// Pump code from the tap count difference
`timescale 1ns / 1ps

module pump_code #(
  parameter int GAIN = 1480,
  parameter int LEAST_DIFFERENCE = 8
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic signed [10:0] difference,
  output logic [4:0]         code,
  output logic               fail,
  output logic               ready
);

  // The quotient is found one bit a cycle, from the bit worth 32 down, because a
  // combinational division misses setup in one reference cycle at the slow cold view.
  // Any quotient of 32 or more clamps to 31, so six steps are enough.
  localparam int STEPS = 6;

  logic [11:0]        remainder;
  logic [15:0]        trial;
  logic [STEPS-1:0]   quotient;
  logic [STEPS-1:0]   step;
  logic               fits;

  assign fits = {4'd0, remainder} >= trial;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      remainder <= '0;
      trial <= '0;
      quotient <= '0;
      step <= '0;
      fail <= 1'b1;
    end else if (start) begin
      // Divide 2 GAIN + dc by 2 dc, which rounds GAIN / dc half up
      remainder <= 12'(2 * GAIN) + {2'b00, difference[9:0]};
      trial <= {5'd0, difference[9:0], 1'b0} << (STEPS - 1);
      quotient <= '0;
      step <= 1'b1 << (STEPS - 1);
      fail <= difference < $signed(11'(LEAST_DIFFERENCE));
    end else if (step != '0) begin
      if (fits)
        remainder <= remainder - trial[11:0];
      trial <= trial >> 1;
      quotient <= {quotient[STEPS-2:0], fits};
      step <= step >> 1;
    end

  assign ready = step == '0;

  // Clamp to 1 to 31; a failed calibration closes the loop at 31
  assign code = fail || quotient[STEPS-1] ? 5'd31 :
                quotient == '0             ? 5'd1  : quotient[4:0];

endmodule
