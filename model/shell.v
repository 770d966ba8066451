// Controller shell for co-simulation
`timescale 1ns/1fs

module umbrack_shell(
  input  wire       ref_clk,
  input  wire       rst_n,
  input  wire       fb,
  input  wire       up,
  input  wire       dn,
  input  wire [2:0] addr,
  input  wire [7:0] wdata,
  input  wire       wen,
  input  wire       ren,
  output wire [7:0] rdata,
  output wire       en,
  output wire       cal,
  output wire       loop_en,
  output wire       bias_bypass,
  output wire       t0,
  output wire       t1,
  output wire [3:0] band,
  output wire [4:0] pump,
  output wire [4:0] p,
  output wire       s,
  // Keep reg_bypass last, because the co-simulation maps output bits in port order and ignores extra ones
  output wire       reg_bypass
);

  umbrack_ctrl ctrl(.ref_clk(ref_clk), .rst_n(rst_n), .fb(fb), .up(up), .dn(dn), .addr(addr), .wdata(wdata),
                    .wen(wen), .ren(ren), .rdata(rdata), .en(en), .cal(cal), .loop_en(loop_en),
                    .bias_bypass(bias_bypass), .reg_bypass(reg_bypass), .t0(t0), .t1(t1), .band(band), .pump(pump),
                    .p(p), .s(s));

  integer log;
  reg [2:0] read_addr;
  reg read_pending;

  initial begin
    log = $fopen("shell.log", "w");
    read_pending = 0;
  end

  // log edges at the detector
  always @(posedge ref_clk) $fwrite(log, "%.6f ref\n", $realtime);
  always @(posedge fb) $fwrite(log, "%.6f fb\n", $realtime);

  // log every controller output on change
  always @(en, cal, loop_en, bias_bypass, reg_bypass, t0, t1, band, pump, p, s)
    $fwrite(log, "%.6f out en=%b cal=%b loop_en=%b bias_bypass=%b reg_bypass=%b t0=%b t1=%b band=%0d pump=%0d p=%0d s=%b\n",
            $realtime, en, cal, loop_en, bias_bypass, reg_bypass, t0, t1, band, pump, p, s);

  // capture read data half a cycle after the strobe is sampled
  always @(posedge ref_clk) begin
    read_pending <= ren;
    read_addr <= addr;
  end
  always @(negedge ref_clk)
    if (read_pending) $fwrite(log, "%.6f read addr=%0d data=%b\n", $realtime, read_addr, rdata);

  always @(negedge rst_n) $fwrite(log, "%.6f reset\n", $realtime);

endmodule
