// Reset test: every output known after reset
`timescale 1ns / 1ps

module reset_tb;

  localparam real T_REF = 32.0;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       fb = 1'b0;
  logic       up = 1'b0;
  logic       dn = 1'b0;
  logic [2:0] addr = '0;
  logic [7:0] wdata = '0;
  logic       wen = 1'b0;
  logic       ren = 1'b0;
  logic [7:0] rdata;
  logic       en, cal, loop_en, bias_bypass, reg_bypass, t0, t1, s;
  logic [3:0] band;
  logic [4:0] pump, p;

  umbrack_ctrl dut (.*);

  logic [29:0] outputs;
  assign outputs = {rdata, en, cal, loop_en, bias_bypass, reg_bypass, t0, t1, band, pump, p, s};

  always #(T_REF / 2) ref_clk = !ref_clk;

  // fb: 0 held low, 1 held high, 2 running about 3 % above the reference
  int  fb_mode = 0;
  real fb_half = T_REF / 2 / 1.03;

  always begin
    #(fb_half);
    if (fb_mode == 2)
      fb = !fb;
    else
      fb = fb_mode == 1;
  end

  // Mark every output bit that is ever unknown while checking
  logic [29:0] unknown;
  bit          checking = 1'b0;
  int          samples = 0;

  always @(negedge ref_clk)
    if (checking) begin
      samples++;
      for (int i = 0; i < $bits(outputs); i++)
        if ($isunknown(outputs[i]))
          unknown[i] = 1'b1;
    end

  task automatic host(input logic [2:0] a, input logic [7:0] d, input logic write);
    @(negedge ref_clk);
    addr = a;
    wdata = d;
    wen = write;
    ren = !write;
    @(negedge ref_clk);
    wen = 1'b0;
    ren = 1'b0;
  endtask

  task automatic scenario(input int mode, input string name, output int count);
    fb_mode = mode;
    unknown = '0;
    samples = 0;

    // Reset with an edge after t = 0, so the asynchronous reset fires
    @(negedge ref_clk);
    rst_n = 1'b0;
    #1;
    checking = 1'b1;
    repeat (4) @(negedge ref_clk);
    rst_n = 1'b1;

    // Idle, then a start and reads of every register
    repeat (40) @(negedge ref_clk);
    host(3'd1, 8'd24, 1'b1);
    host(3'd0, 8'd5, 1'b1);
    for (int cycle = 0; cycle < 1000; cycle += 50) begin
      for (int a = 0; a < 8; a++)
        host(3'(a), 8'd0, 1'b0);
      repeat (34) @(negedge ref_clk);
    end
    checking = 1'b0;

    count = 0;
    for (int i = 0; i < $bits(outputs); i++)
      count += unknown[i];
    $display("reset_tb: fb %s: %0d samples, unknown bits %b", name, samples, unknown);
    $display("reset_tb: fb %s: unknown_bits = %0d", name, count);
  endtask

  int mode;
  int count;

  initial begin
    if (!$value$plusargs("fb=%d", mode)) begin
      $display("reset_tb: error: no +fb=0|1|2");
      $fatal(1);
    end
    $display("reset_tb: start, fb mode %0d", mode);
    scenario(mode, mode == 0 ? "held low" : mode == 1 ? "held high" : "running", count);
    $display("reset_tb: done");
    $finish;
  end

endmodule
