// Host registers
`timescale 1ns / 1ps

module host_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       wen,
  input  logic       ren,
  output logic [7:0] rdata,
  output logic       enable,
  output logic       soft_reset,
  output logic       auto_restart,
  output logic       reg_bypass,
  output logic       bypass_changed,
  output logic [5:0] n,
  output logic       n_changed,
  input  logic       locked,
  input  logic       lock_lost_event,
  input  logic       lock_timeout_event,
  input  logic       cal_fail,
  input  logic       band_fail,
  input  logic       busy,
  input  logic [3:0] band,
  input  logic [7:0] dc,
  input  logic [4:0] pump
);

  localparam logic [2:0] CTRL = 3'd0;
  localparam logic [2:0] DIVIDE = 3'd1;
  localparam logic [2:0] STATUS = 3'd2;
  localparam logic [2:0] BAND = 3'd3;
  localparam logic [2:0] GAIN = 3'd4;
  localparam logic [2:0] PUMP = 3'd5;

  logic lock_lost;
  logic n_error;
  logic lock_timeout;
  logic write_divide;
  logic divide_valid;
  logic status_read;

  assign write_divide = wen && addr == DIVIDE;
  assign divide_valid = wdata >= 8'd16 && wdata <= 8'd32;
  assign status_read = ren && addr == STATUS;

  // Control and divide
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable <= 1'b0;
      soft_reset <= 1'b0;
      auto_restart <= 1'b0;
      reg_bypass <= 1'b0;
      bypass_changed <= 1'b0;
      n <= 6'd32;
      n_changed <= 1'b0;
    end else begin
      n_changed <= 1'b0;
      bypass_changed <= 1'b0;
      if (wen && addr == CTRL) begin
        {reg_bypass, auto_restart, soft_reset, enable} <= wdata[3:0];
        bypass_changed <= wdata[3] != reg_bypass;
      end
      if (write_divide && divide_valid && wdata[5:0] != n) begin
        n <= wdata[5:0];
        n_changed <= 1'b1;
      end
    end

  // Sticky status, cleared on a read of status; a new event wins over the clear
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lock_lost <= 1'b0;
      n_error <= 1'b0;
      lock_timeout <= 1'b0;
    end else if (soft_reset) begin
      lock_lost <= 1'b0;
      n_error <= 1'b0;
      lock_timeout <= 1'b0;
    end else begin
      lock_lost <= lock_lost_event || (lock_lost && !status_read);
      n_error <= (write_divide && !divide_valid) || (n_error && !status_read);
      lock_timeout <= lock_timeout_event || (lock_timeout && !status_read);
    end

  // Read data, held until the next read
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      rdata <= '0;
    else if (ren)
      case (addr)
        CTRL:    rdata <= {4'd0, reg_bypass, auto_restart, soft_reset, enable};
        DIVIDE:  rdata <= {2'd0, n};
        STATUS:  rdata <= {1'b0, lock_timeout, n_error, busy, band_fail, cal_fail, lock_lost, locked};
        BAND:    rdata <= {4'd0, band};
        GAIN:    rdata <= dc;
        PUMP:    rdata <= {3'd0, pump};
        default: rdata <= '0;
      endcase

endmodule
