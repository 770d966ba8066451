// Divided-clock counter
`timescale 1ns / 1ps

module fb_counter (
  input  logic       fb,
  input  logic       rst_n,
  input  logic       mark,
  output logic       echo,
  output logic [9:0] hold
);

  logic       mark_fb;
  logic [9:0] count;

  sync2 mark_sync (.clk(fb), .rst_n(rst_n), .d(mark), .q(mark_fb));

  // A change of mark ends one window and starts the next on the same edge,
  // so back-to-back windows lose no fb period. The count saturates.
  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      echo <= 1'b0;
      hold <= '0;
      count <= '0;
    end else if (mark_fb != echo) begin
      echo <= mark_fb;
      hold <= count;
      count <= 10'd1;
    end else if (count != '1) begin
      count <= count + 10'd1;
    end

endmodule
