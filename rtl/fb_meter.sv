// Reference side of the fb count
`timescale 1ns / 1ps

module fb_meter #(
  parameter int TIMEOUT = 20
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       boundary,
  input  logic       echo,
  input  logic [9:0] hold,
  output logic       mark,
  output logic       idle,
  output logic       done,
  output logic [9:0] count
);

  logic       ack;
  logic       waiting;
  logic       start_ok;
  logic [4:0] timer;

  sync2 echo_sync (.clk(clk), .rst_n(rst_n), .d(echo), .q(ack));

  assign idle = !waiting;

  // Toggle mark only once the last change has come back, so that the fb side
  // never misses one. A window whose start or end was not acknowledged within
  // TIMEOUT cycles reads 0, which is how a dead or very slow fb shows.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mark <= 1'b0;
      waiting <= 1'b0;
      start_ok <= 1'b0;
      timer <= '0;
      done <= 1'b0;
      count <= '0;
    end else begin
      done <= 1'b0;
      if (boundary) begin
        if (!waiting && ack == mark) begin
          mark <= !mark;
          waiting <= 1'b1;
          timer <= '0;
        end else begin
          waiting <= 1'b0;
          start_ok <= 1'b0;
          done <= 1'b1;
          count <= '0;
        end
      end else if (waiting) begin
        if (ack == mark) begin
          waiting <= 1'b0;
          start_ok <= 1'b1;
          done <= 1'b1;
          count <= start_ok ? hold : '0;
        end else if (timer == 5'(TIMEOUT - 1)) begin
          waiting <= 1'b0;
          start_ok <= 1'b0;
          done <= 1'b1;
          count <= '0;
        end else begin
          timer <= timer + 5'd1;
        end
      end
    end

endmodule
