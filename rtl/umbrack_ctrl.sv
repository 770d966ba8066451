// Umbrack controller
`timescale 1ns / 1ps

module umbrack_ctrl (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       up,
  input  logic       dn,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       wen,
  input  logic       ren,
  output logic [7:0] rdata,
  output logic       en,
  output logic       cal,
  output logic       loop_en,
  output logic       bias_bypass,
  output logic       reg_bypass,
  output logic       t0,
  output logic       t1,
  output logic [3:0] band,
  output logic [4:0] pump,
  output logic [4:0] p,
  output logic       s
);

  logic       enable;
  logic       soft_reset;
  logic       auto_restart;
  logic       bypass_changed;
  logic [5:0] n;
  logic       n_changed;

  logic       mark;
  logic       echo;
  logic [9:0] hold;
  logic       meter_idle;
  logic       meter_done;
  logic [9:0] meter_count;

  logic       sequence_boundary;
  logic       lock_boundary;
  logic [7:0] dc;
  logic       band_fail;
  logic       cal_fail;
  logic       closed;
  logic       starting;

  logic       locked;
  logic       acquiring;
  logic       lost;
  logic       timeout;

  // Divider setting, N = 2P + S
  assign p = n[5:1];
  assign s = n[0];

  host_regs registers (
    .clk(ref_clk), .rst_n(rst_n),
    .addr(addr), .wdata(wdata), .wen(wen), .ren(ren), .rdata(rdata),
    .enable(enable), .soft_reset(soft_reset), .auto_restart(auto_restart),
    .reg_bypass(reg_bypass), .bypass_changed(bypass_changed),
    .n(n), .n_changed(n_changed),
    .locked(locked && closed), .lock_lost_event(lost), .lock_timeout_event(timeout),
    .cal_fail(cal_fail), .band_fail(band_fail), .busy(starting || acquiring),
    .band(band), .dc(dc), .pump(pump)
  );

  // fb count, in the fb domain
  fb_counter counter (.fb(fb), .rst_n(rst_n), .mark(mark), .echo(echo), .hold(hold));

  fb_meter meter (
    .clk(ref_clk), .rst_n(rst_n),
    .boundary(sequence_boundary || lock_boundary),
    .echo(echo), .hold(hold),
    .mark(mark), .idle(meter_idle), .done(meter_done), .count(meter_count)
  );

  sequencer steps (
    .clk(ref_clk), .rst_n(rst_n),
    .run(enable && !soft_reset),
    .restart(n_changed || bypass_changed || (auto_restart && (lost || timeout))),
    .meter_idle(meter_idle), .meter_done(meter_done), .meter_count(meter_count),
    .boundary(sequence_boundary),
    .en(en), .cal(cal), .loop_en(loop_en), .bias_bypass(bias_bypass), .t0(t0), .t1(t1),
    .band(band), .pump(pump), .dc(dc),
    .band_fail(band_fail), .cal_fail(cal_fail),
    .closed(closed), .starting(starting)
  );

  lock_detect detector (
    .clk(ref_clk), .rst_n(rst_n),
    .active(closed),
    .up(up), .dn(dn),
    .meter_done(meter_done), .meter_count(meter_count),
    .boundary(lock_boundary),
    .locked(locked), .acquiring(acquiring), .lost(lost), .timeout(timeout)
  );

endmodule
