// Controller testbench with a behavioural ring and detector
`timescale 1ns / 1ps

module ctrl_tb;

  localparam real T_REF = 32.0;
  localparam real F_REF = 31.25e6;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       fb_open = 1'b0;
  logic       fb_slip = 1'b0;
  logic       fb;
  logic       up, dn;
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

  // Ring bands at the mid tap, band 0 fastest
  real  f_mid [16];
  real  gain = 0.8;
  real  ring_scale = 1.0;
  real  fb_jump = 0.0;
  int   fb_mode = 0;
  int   failures = 0;
  int   cases = 0;

  initial
    for (int b = 0; b < 16; b++)
      f_mid[b] = 1.6e9 * (0.907 ** b);

  always #(T_REF / 2) ref_clk = !ref_clk;

  // Open-loop divided clock from band and tap
  function automatic real ctrl_volts();
    if (t0) return 0.60;
    if (t1) return 1.10;
    return 0.85;
  endfunction

  always begin
    real f;
    f = f_mid[band] * ring_scale * (1.0 + gain * (ctrl_volts() - 0.85));
    if (!en || f <= 0.0) begin
      #(T_REF);
    end else begin
      #(0.5e9 * (2 * p + s) / f);
      fb_open = !fb_open;
    end
  end

  // Slipping loop: one cycle in 74
  always #(T_REF * 74.0 / 73.0 / 2) fb_slip = !fb_slip;

  // Closed loop: locked to ref with a small lag, slipping, or left open
  logic ref_late;
  always @(ref_clk) ref_late <= #(0.2 + fb_jump) ref_clk;

  always_comb
    case (loop_en ? fb_mode : 2)
      0: fb = ref_late;
      1: fb = fb_slip;
      default: fb = fb_open;
    endcase

  // Tri-state detector
  logic up_q = 1'b0, dn_q = 1'b0, pfd_reset;
  assign #0.3 pfd_reset = up_q && dn_q;
  always @(posedge ref_clk or posedge pfd_reset) up_q <= pfd_reset ? 1'b0 : 1'b1;
  always @(posedge fb or posedge pfd_reset) dn_q <= pfd_reset ? 1'b0 : 1'b1;
  assign up = up_q;
  assign dn = dn_q;

  // Host port
  task automatic write(input logic [2:0] a, input logic [7:0] d);
    @(negedge ref_clk);
    addr = a; wdata = d; wen = 1'b1;
    @(negedge ref_clk);
    wen = 1'b0;
  endtask

  task automatic read(input logic [2:0] a, output logic [7:0] d);
    @(negedge ref_clk);
    addr = a; ren = 1'b1;
    @(negedge ref_clk);
    ren = 1'b0;
    d = rdata;
  endtask

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("ctrl_tb: FAIL %s", what);
    end else begin
      $display("ctrl_tb: ok   %s", what);
    end
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  task automatic wait_status(input int bit_index, input int limit, output int took);
    logic [7:0] status;
    took = -1;
    for (int i = 0; i < limit; i += 8) begin
      read(3'd2, status);
      if (status[bit_index]) begin
        took = i;
        break;
      end
      cycles(6);
    end
  endtask

  // Band whose divided frequency is nearest the target, and the runner-up distance
  task automatic nearest_band(output int best, output real margin);
    real target, d, best_d, next_d;
    target = (2 * p + s) * F_REF;
    best = 0;
    best_d = 1e99;
    next_d = 1e99;
    for (int b = 0; b < 16; b++) begin
      d = (f_mid[b] * ring_scale - target) / target;
      d = d < 0 ? -d : d;
      if (d < best_d) begin
        next_d = best_d;
        best_d = d;
        best = b;
      end else if (d < next_d) begin
        next_d = d;
      end
    end
    margin = (next_d - best_d) * 32.0;
  endtask

  task automatic cold_start(input int n, output int lock_cycles);
    logic [7:0] value;
    int best;
    real margin;
    write(3'd0, 8'd0);
    write(3'd1, 8'(n));
    write(3'd0, 8'd1);
    wait_status(0, 1200, lock_cycles);
    nearest_band(best, margin);
    read(3'd3, value);
    check(lock_cycles >= 0, $sformatf("N = %0d locks (%0d cycles)", n, lock_cycles));
    check(value == best || margin < 2.0,
          $sformatf("N = %0d band %0d, nearest %0d (margin %.2f counts)", n, value, best, margin));
  endtask

  logic [7:0] status, value, dc;
  int took;

  initial begin
    $display("ctrl_tb: reset");
    #1 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    cycles(4);
    check($isunknown(outputs) == 1'b0, "outputs known after reset");
    read(3'd0, value);
    check(!reg_bypass && value == 0, $sformatf("reg_bypass low after reset (ctrl %b)", value));

    $display("ctrl_tb: cold starts");
    for (int k = 0; k < 4; k++) begin
      int n;
      n = k == 0 ? 16 : k == 1 ? 17 : k == 2 ? 24 : 32;
      cold_start(n, took);
      cases++;
      read(3'd4, dc);
      read(3'd5, value);
      check(value == ($signed(dc) < 8 ? 31 : ((2 * dut.steps.calculator.GAIN + $signed(dc)) / (2 * $signed(dc)))),
            $sformatf("N = %0d pump code %0d from dc %0d", n, value, $signed(dc)));
    end

    $display("ctrl_tb: refused and accepted divide writes");
    cases++;
    write(3'd1, 8'd40);
    cycles(4);
    read(3'd2, status);
    check(status[0] && status[5] && !status[4], $sformatf("write of 40 refused, still locked (status %b)", status));
    read(3'd1, value);
    check(value == 32, $sformatf("N kept at %0d", value));
    read(3'd2, status);
    check(!status[5], "n_error cleared on read");
    write(3'd1, 8'd32);
    cycles(2);
    read(3'd2, status);
    check(status[0] && !status[4], "write of the N in use changes nothing");
    write(3'd1, 8'd24);
    cycles(2);
    read(3'd2, status);
    check(!status[0] && status[4], "accepted change restarts");
    wait_status(0, 1200, took);
    check(took >= 0, $sformatf("relocks at N = 24 (%0d cycles)", took));

    $display("ctrl_tb: reference phase jump");
    cases++;
    read(3'd2, status);
    fb_jump = 20.0;
    cycles(8);
    read(3'd2, status);
    check(status[1] && !status[0], $sformatf("phase jump sets lock_lost (status %b)", status));
    read(3'd2, status);
    check(!status[1], "lock_lost cleared on read");
    fb_jump = 0.0;
    wait_status(0, 400, took);
    check(took >= 0, "locks again without auto_restart");

    $display("ctrl_tb: regulator bypass");
    cases++;
    write(3'd0, 8'h01);
    cycles(2);
    read(3'd2, status);
    check(status[0] && !status[4] && !reg_bypass,
          $sformatf("write of the ctrl value in use changes nothing (status %b)", status));
    write(3'd0, 8'h09);
    check(reg_bypass, "reg_bypass follows the write");
    cycles(2);
    read(3'd2, status);
    check(!status[0] && status[4] && cal && !loop_en && band == 0,
          $sformatf("setting reg_bypass restarts from power-up (status %b, band %0d)", status, band));
    read(3'd0, value);
    check(value == 8'h09, $sformatf("ctrl reads back %b", value));
    wait_status(0, 1200, took);
    check(took >= 0, $sformatf("locks with reg_bypass set (%0d cycles)", took));
    write(3'd0, 8'h09);
    cycles(2);
    read(3'd2, status);
    check(status[0] && !status[4] && reg_bypass,
          $sformatf("write of the same reg_bypass changes nothing (status %b)", status));
    write(3'd0, 8'h01);
    check(!reg_bypass, "reg_bypass clears with the write");
    cycles(2);
    read(3'd2, status);
    check(!status[0] && status[4], $sformatf("clearing reg_bypass restarts (status %b)", status));

    // Change the bit again during the band search
    cycles(190);
    value = {4'd0, band};
    write(3'd0, 8'h09);
    cycles(2);
    check(value != 0 && band == 0 && cal && !t0 && !t1 && reg_bypass,
          $sformatf("change during the search restarts from power-up (band %0d, then %0d)", value, band));
    wait_status(0, 1200, took);
    check(took >= 0, $sformatf("locks after the change during the search (%0d cycles)", took));
    write(3'd0, 8'h01);
    wait_status(0, 1200, took);
    check(took >= 0 && !reg_bypass, $sformatf("locks again with reg_bypass clear (%0d cycles)", took));

    $display("ctrl_tb: slipping loop");
    cases++;
    write(3'd0, 8'd0);
    fb_mode = 1;
    write(3'd0, 8'd1);
    wait_status(6, 1200, took);
    check(took >= 0, "slipping loop times out");
    for (int i = 0; i < 20; i++) begin
      read(3'd2, status);
      check(!status[0], "slipping loop never locked");
      cycles(30);
    end

    $display("ctrl_tb: auto restart");
    cases++;
    write(3'd0, 8'd0);
    write(3'd0, 8'd5);
    wait_status(6, 1200, took);
    check(took >= 0, "times out again");
    read(3'd2, status);
    check(status[4], $sformatf("busy again after the restart (status %b)", status));
    fb_mode = 0;
    wait_status(0, 1200, took);
    check(took >= 0, "locks after the restart");

    $display("ctrl_tb: calibration that can't succeed");
    cases++;
    write(3'd0, 8'd0);
    gain = 0.0;
    write(3'd0, 8'd1);
    wait_status(0, 1200, took);
    read(3'd2, status);
    read(3'd5, value);
    read(3'd4, dc);
    check(status[2] && value == 31, $sformatf("cal_fail with dc %0d, pump %0d", $signed(dc), value));
    gain = 0.8;

    $display("ctrl_tb: ring too slow in every band");
    cases++;
    write(3'd0, 8'd0);
    ring_scale = 0.3;
    write(3'd0, 8'd1);
    cycles(400);
    read(3'd2, status);
    check(!status[3] && status[4], $sformatf("no band_fail before the tap counts (status %b)", status));
    cycles(400);
    read(3'd2, status);
    read(3'd3, value);
    check(status[3] && !status[4] && !loop_en && value == 0,
          $sformatf("band_fail in band %0d, sequence stopped (status %b)", value, status));
    ring_scale = 1.0;

    // Steeper ring, so that an end band 25 % off at the mid tap still reaches the target between the taps
    $display("ctrl_tb: band 0 slow at the mid tap but in reach");
    cases++;
    gain = 1.6;
    ring_scale = 0.75 * 32 * F_REF / f_mid[0];
    cold_start(32, took);
    read(3'd3, value);
    check(value == 0, $sformatf("band %0d kept", value));

    $display("ctrl_tb: band 15 fast at the mid tap but in reach");
    cases++;
    ring_scale = 1.25 * 32 * F_REF / f_mid[15];
    cold_start(32, took);
    read(3'd3, value);
    check(value == 15, $sformatf("band %0d kept", value));
    gain = 0.8;

    $display("ctrl_tb: ring too fast in every band");
    cases++;
    write(3'd0, 8'd0);
    ring_scale = 1.4 * 32 * F_REF / f_mid[15];
    write(3'd0, 8'd1);
    cycles(800);
    read(3'd2, status);
    read(3'd3, value);
    check(status[3] && !status[4] && !loop_en && value == 15,
          $sformatf("band_fail in band %0d, sequence stopped (status %b)", value, status));
    ring_scale = 1.0;

    $display("ctrl_tb: dead fb");
    cases++;
    write(3'd0, 8'd0);
    ring_scale = 0.0;
    write(3'd0, 8'd1);
    cycles(800);
    read(3'd2, status);
    check(status[3] && !status[4] && !loop_en, $sformatf("dead fb ends in band_fail (status %b)", status));
    ring_scale = 1.0;

    $display("ctrl_tb: enable and reset dropped mid-sequence");
    cases++;
    write(3'd0, 8'd0);
    write(3'd0, 8'd1);
    cycles(200);
    write(3'd0, 8'd0);
    cycles(4);
    check(!en && !cal && !loop_en && !bias_bypass, "enable dropped turns the core off");
    write(3'd0, 8'd1);
    cycles(300);
    write(3'd1, 8'd99);
    write(3'd0, 8'd3);
    cycles(4);
    read(3'd2, status);
    check(!en && !cal && status == 0, $sformatf("soft_reset turns the core off and clears status (%b)", status));
    write(3'd0, 8'd1);
    cycles(300);
    rst_n = 1'b0;
    #50;
    check(!en && !loop_en && rdata == 0, "reset turns the core off");
    rst_n = 1'b1;
    write(3'd1, 8'd24);
    write(3'd0, 8'd1);
    wait_status(0, 1200, took);
    check(took >= 0, "locks after reset");

    $display("ctrl_tb: failures = %0d", failures);
    $display("ctrl_tb: cases = %0d", cases);
    $finish;
  end

  initial begin
    #5ms;
    $display("ctrl_tb: FAIL time limit");
    $finish;
  end

endmodule
