// Pump code table
`timescale 1ns / 1ps

module pump_code_tb;

  // The sequencer starts the division on the first of its eight close cycles and
  // takes the code at the end of the last, so the code must be ready seven edges
  // after the start, counting the edge that loads the difference.
  localparam int READY_CYCLES = 7;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               start = 1'b0;
  logic signed [10:0] difference = '0;
  logic [4:0]         code;
  logic               fail;
  logic               ready;
  int                 failures = 0;
  int                 cycles;
  int                 expected;

  pump_code dut (
    .clk(clk), .rst_n(rst_n), .start(start), .difference(difference),
    .code(code), .fail(fail), .ready(ready));

  always #16 clk = ~clk;

  // Print and check the code for every difference the input can hold
  initial begin
    #5 rst_n = 1'b1;
    for (int dc = -1024; dc <= 1023; dc++) begin
      @(negedge clk);
      difference = 11'(dc);
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      difference = 11'(dc ^ 11'h2aa);
      cycles = 1;
      while (!ready && cycles < 4 * READY_CYCLES) begin
        @(negedge clk);
        cycles++;
      end

      // Round half up, then clamp
      if (dc < dut.LEAST_DIFFERENCE)
        expected = 31;
      else
        expected = (2 * dut.GAIN + dc) / (2 * dc);
      if (expected > 31)
        expected = 31;
      if (expected < 1)
        expected = 1;

      if (cycles > READY_CYCLES) begin
        $display("FAIL dc %0d ready after %0d cycles", dc, cycles);
        failures++;
      end
      if (code !== 5'(expected) || fail !== (dc < dut.LEAST_DIFFERENCE)) begin
        $display("FAIL dc %0d code %0d fail %0d, expected %0d", dc, code, fail, expected);
        failures++;
      end
      $display("%0d %0d %0d", dc, code, fail);
    end
    $display("pump_code_tb: failures = %0d", failures);
    $display("pump_code_tb: done");
    $finish;
  end

endmodule
