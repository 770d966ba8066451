// Pump code table
`timescale 1ns / 1ps

module pump_code_tb;

  logic signed [10:0] difference;
  logic [4:0]         code;
  logic               fail;

  pump_code dut (.difference(difference), .code(code), .fail(fail));

  // Print the code for every difference the counts can give
  initial begin
    for (int dc = -1023; dc <= 1023; dc++) begin
      difference = 11'(dc);
      #1;
      $display("%0d %0d %0d", dc, code, fail);
    end
    $display("pump_code_tb: done");
    $finish;
  end

endmodule
