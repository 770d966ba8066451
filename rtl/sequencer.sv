// Start-up, band search and gain calibration
`timescale 1ns / 1ps

module sequencer (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              run,
  input  logic              restart,
  input  logic              meter_idle,
  input  logic              meter_done,
  input  logic [9:0]        meter_count,
  output logic              boundary,
  output logic              en,
  output logic              cal,
  output logic              loop_en,
  output logic              bias_bypass,
  output logic              t0,
  output logic              t1,
  output logic [3:0]        band,
  output logic [4:0]        pump,
  output logic [7:0]        dc,
  output logic              band_fail,
  output logic              cal_fail,
  output logic              closed,
  output logic              starting
);

  localparam logic [9:0] TARGET = 10'd32;
  localparam logic [9:0] TAP_TARGET = 10'd128;
  localparam logic [7:0] POWER_UP_CYCLES = 8'd32;
  localparam logic [7:0] CLOSE_CYCLES = 8'd8;

  typedef enum logic [3:0] {
    OFF, POWER_UP, SEARCH, NEIGHBOUR, CHOOSE, TAP_A, TAP_B, CLOSE, CLOSED, STOPPED
  } state_t;

  typedef enum logic [1:0] {SETTLE, COUNT, WAIT} phase_t;

  state_t            state;
  phase_t            phase;
  logic [7:0]        timer;
  logic [1:0]        bit_index;
  logic              kept_any;
  logic [3:0]        base;
  logic [9:0]        fast_count;
  logic [9:0]        slow_count;
  logic [9:0]        count_a;
  logic signed [10:0] difference;
  logic [4:0]        code;
  logic              code_fail;
  logic              code_ready;

  // Measurement lengths
  logic              long_count;
  logic [7:0]        settle_cycles;
  logic [7:0]        count_cycles;

  assign long_count = state == TAP_A || state == TAP_B;
  assign settle_cycles = long_count ? 8'd8 : 8'd4;
  assign count_cycles = long_count ? 8'd128 : 8'd32;

  // Search decisions
  logic              keep;
  logic [3:0]        trial_mask;
  logic [3:0]        searched;
  logic [9:0]        fast_distance;
  logic [9:0]        slow_distance;

  assign keep = meter_count > TARGET;
  assign trial_mask = 4'b0001 << bit_index;
  assign searched = keep ? band : band & ~trial_mask;
  assign fast_distance = fast_count > TARGET ? fast_count - TARGET : TARGET - fast_count;
  assign slow_distance = slow_count > TARGET ? slow_count - TARGET : TARGET - slow_count;

  // Start the division once the difference is registered, on the first close cycle
  pump_code calculator (.clk(clk), .rst_n(rst_n), .start(state == CLOSE && timer == 8'd0),
                        .difference(difference), .code(code), .fail(code_fail), .ready(code_ready));

  assign closed = state == CLOSED;
  assign starting = state != OFF && state != CLOSED && state != STOPPED;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= OFF;
      phase <= SETTLE;
      timer <= '0;
      bit_index <= '0;
      kept_any <= 1'b0;
      base <= '0;
      fast_count <= '0;
      slow_count <= '0;
      count_a <= '0;
      difference <= '0;
      boundary <= 1'b0;
      band <= '0;
      pump <= 5'd16;
      dc <= '0;
      band_fail <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      boundary <= 1'b0;

      if (!run) begin
        state <= OFF;
        phase <= SETTLE;
        timer <= '0;
      end else if (state == OFF || restart) begin
        state <= POWER_UP;
        phase <= SETTLE;
        timer <= '0;
        band <= '0;
        kept_any <= 1'b0;
        band_fail <= 1'b0;
        cal_fail <= 1'b0;
      end else begin
        case (state)
          POWER_UP:
            if (timer == POWER_UP_CYCLES - 8'd1) begin
              state <= SEARCH;
              bit_index <= 2'd3;
              band <= 4'b1000;
              timer <= '0;
            end else begin
              timer <= timer + 8'd1;
            end

          SEARCH, NEIGHBOUR, TAP_A, TAP_B:
            case (phase)
              SETTLE:
                if (timer < settle_cycles - 8'd1) begin
                  timer <= timer + 8'd1;
                end else if (meter_idle) begin
                  boundary <= 1'b1;
                  phase <= COUNT;
                  timer <= '0;
                end

              COUNT:
                if (timer == count_cycles - 8'd1) begin
                  boundary <= 1'b1;
                  phase <= WAIT;
                end else begin
                  timer <= timer + 8'd1;
                end

              default:
                if (meter_done) begin
                  phase <= SETTLE;
                  timer <= '0;
                  case (state)
                    SEARCH: begin
                      if (keep) begin
                        fast_count <= meter_count;
                        kept_any <= 1'b1;
                      end else begin
                        slow_count <= meter_count;
                      end
                      if (bit_index != 2'd0) begin
                        bit_index <= bit_index - 2'd1;
                        band <= searched | (trial_mask >> 1);
                      end else begin
                        // Count the one band of the pair that the search has not counted
                        base <= searched;
                        if (!kept_any && !keep) begin
                          band <= 4'd0;
                          state <= NEIGHBOUR;
                        end else if (searched[0] && searched != 4'd15) begin
                          band <= searched + 4'd1;
                          state <= NEIGHBOUR;
                        end else begin
                          band <= searched;
                          state <= CHOOSE;
                        end
                      end
                    end

                    NEIGHBOUR: begin
                      if (kept_any)
                        slow_count <= meter_count;
                      else
                        fast_count <= meter_count;
                      state <= CHOOSE;
                    end

                    TAP_A: begin
                      count_a <= meter_count;
                      state <= TAP_B;
                    end

                    // Stop when an end band can't reach the target between the taps
                    default: begin
                      difference <= $signed({1'b0, meter_count}) - $signed({1'b0, count_a});
                      if ((band == 4'd0 && meter_count < TAP_TARGET) ||
                          (band == 4'd15 && count_a > TAP_TARGET)) begin
                        band_fail <= 1'b1;
                        state <= STOPPED;
                      end else begin
                        state <= CLOSE;
                      end
                    end
                  endcase
                end
            endcase

          // Keep the band whose count is nearer the target
          CHOOSE: begin
            band <= base != 4'd15 && slow_distance < fast_distance ? base + 4'd1 : base;
            state <= TAP_A;
          end

          CLOSE:
            if (timer == CLOSE_CYCLES - 8'd1 && code_ready) begin
              state <= CLOSED;
              pump <= code;
              cal_fail <= code_fail;
              if (difference > 11'sd127)
                dc <= 8'd127;
              else if (difference < -11'sd128)
                dc <= 8'h80;
              else
                dc <= difference[7:0];
            end else if (timer != CLOSE_CYCLES - 8'd1) begin
              timer <= timer + 8'd1;
            end

          default: ;
        endcase
      end
    end

  // Registered analog controls
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en <= 1'b0;
      cal <= 1'b0;
      loop_en <= 1'b0;
      bias_bypass <= 1'b0;
      t0 <= 1'b0;
      t1 <= 1'b0;
    end else begin
      en <= state != OFF;
      cal <= state != OFF && state != CLOSED;
      loop_en <= state == CLOSED;
      bias_bypass <= state != OFF && state != CLOSED;
      t0 <= state == TAP_A;
      t1 <= state == TAP_B;
    end

endmodule
