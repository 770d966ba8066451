// Lock and loss-of-lock detector
`timescale 1ns / 1ps

module lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       active,
  input  logic       up,
  input  logic       dn,
  input  logic       meter_done,
  input  logic [9:0] meter_count,
  output logic       boundary,
  output logic       locked,
  output logic       acquiring,
  output logic       lost,
  output logic       timeout
);

  localparam logic [4:0] WINDOW_LAST = 5'd31;
  localparam logic [8:0] TIMEOUT_CYCLES = 9'd256;
  localparam logic signed [11:0] TARGET = 12'sd32;

  // Three windows, because a loop slipping a cycle in 74 stays within half a
  // cycle of phase, where the falling-edge check is blind, for 74 cycles.
  localparam logic [1:0] LOCK_WINDOWS = 2'd3;

  // Sample up and dn on the falling edge of the reference, where both must be
  // low in lock. Two flops, because the pulses are asynchronous to that edge.
  logic up_meta, dn_meta, phase_high;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      up_meta <= 1'b0;
      dn_meta <= 1'b0;
      phase_high <= 1'b0;
    end else begin
      up_meta <= up;
      dn_meta <= dn;
      phase_high <= up_meta || dn_meta;
    end

  logic [4:0]        window_timer;
  logic [8:0]        since_close;
  logic              first;
  logic              ever_locked;
  logic              phase_seen;
  logic              phase_window;
  logic signed [2:0] sum;
  logic [1:0]        good;

  // Running sum of count errors
  logic signed [11:0] error;
  logic signed [11:0] next_sum;
  logic               in_range;

  assign error = $signed({2'b00, meter_count}) - TARGET;
  assign next_sum = error + 12'(sum);
  assign in_range = next_sum >= -12'sd1 && next_sum <= 12'sd1;
  assign acquiring = active && !ever_locked && since_close != TIMEOUT_CYCLES;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      window_timer <= '0;
      since_close <= '0;
      first <= 1'b1;
      ever_locked <= 1'b0;
      phase_seen <= 1'b0;
      phase_window <= 1'b0;
      sum <= '0;
      good <= '0;
      boundary <= 1'b0;
      locked <= 1'b0;
      lost <= 1'b0;
      timeout <= 1'b0;
    end else if (!active) begin
      window_timer <= '0;
      since_close <= '0;
      first <= 1'b1;
      ever_locked <= 1'b0;
      phase_seen <= 1'b0;
      phase_window <= 1'b0;
      sum <= '0;
      good <= '0;
      boundary <= 1'b0;
      locked <= 1'b0;
      lost <= 1'b0;
      timeout <= 1'b0;
    end else begin
      lost <= 1'b0;
      timeout <= 1'b0;

      // Mark a window every 32 cycles, the first one at close
      boundary <= window_timer == '0;
      window_timer <= window_timer == WINDOW_LAST ? '0 : window_timer + 5'd1;
      if (window_timer == '0) begin
        phase_window <= phase_seen || phase_high;
        phase_seen <= 1'b0;
      end else begin
        phase_seen <= phase_seen || phase_high;
      end

      // Time out once, 256 cycles after close
      if (since_close != TIMEOUT_CYCLES) begin
        since_close <= since_close + 9'd1;
        if (since_close == TIMEOUT_CYCLES - 9'd1 && !ever_locked && !locked)
          timeout <= 1'b1;
      end

      if (locked && phase_high) begin
        // A phase error beyond half a cycle
        locked <= 1'b0;
        lost <= 1'b1;
        sum <= '0;
        good <= '0;
      end else if (meter_done) begin
        if (first) begin
          first <= 1'b0;
        end else if (!locked) begin
          if (in_range && !phase_window) begin
            sum <= next_sum[2:0];
            good <= good + 2'd1;
            if (good == LOCK_WINDOWS - 2'd1) begin
              // Count slips from here on, so that a sum left at -1 or 1 by the
              // window quantization cannot hide a slip of two cycles
              sum <= '0;
              locked <= 1'b1;
              ever_locked <= 1'b1;
            end
          end else begin
            sum <= '0;
            good <= '0;
          end
        end else if (!in_range) begin
          locked <= 1'b0;
          lost <= 1'b1;
          sum <= '0;
          good <= '0;
        end else begin
          sum <= next_sum[2:0];
        end
      end
    end

endmodule
