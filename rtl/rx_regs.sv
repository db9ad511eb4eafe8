`timescale 1ns / 1ps

// apb-like register file on clk_ref; read data is registered in the setup phase
module rx_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,

  // control
  output logic        idle_request,
  output logic        freeze,
  output logic        manual_code_enable,
  output logic        manual_trim_enable,
  output logic        recalibrate,
  output logic [5:0]  manual_code,
  output logic [3:0]  manual_trim,
  output logic [15:0] bias_wait,
  output logic [7:0]  cal_wait,
  output logic [15:0] clock_timeout,
  output logic [15:0] lock_timeout,
  output logic [2:0]  hold,
  output logic [3:0]  dead_band,
  output logic [3:0]  gain_shift,
  output logic [5:0]  align_window,
  output logic [3:0]  default_trim,
  output logic [3:0]  threshold_low,
  output logic [3:0]  threshold_middle,
  output logic [3:0]  threshold_high,

  // status
  input  logic [7:0]  status,
  input  logic [3:0]  state,
  input  logic [5:0]  timeouts,
  input  logic        synced,
  input  logic        calibrated,
  input  logic        frozen,
  input  logic [5:0]  code,
  input  logic [3:0]  trim,
  input  logic [1:0]  ctle_g,
  input  logic [15:0] signs,
  input  logic [11:0] integral,
  input  logic [31:0] total_errors,
  input  logic [5:0]  word_errors,
  input  logic [17:0] wake_advance,
  input  logic [15:0] lock_words
);

  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] STATUS = 4'h1;
  localparam logic [3:0] CODES = 4'h2;
  localparam logic [3:0] INTEGRAL = 4'h3;
  localparam logic [3:0] ERRORS = 4'h4;
  localparam logic [3:0] WAKE = 4'h5;
  localparam logic [3:0] LOCK = 4'h6;
  localparam logic [3:0] WAITS = 4'h7;
  localparam logic [3:0] TIMEOUT = 4'h8;
  localparam logic [3:0] LOOP = 4'h9;
  localparam logic [3:0] TRIM = 4'hA;
  localparam logic [3:0] SCRATCH = 4'hB;

  logic [3:0]  index;
  logic        aligned;
  logic        write;
  logic [31:0] scratch;
  logic [31:0] selected;

  assign index = paddr[5:2];
  assign aligned = paddr[1:0] == 2'b00;
  assign write = psel && penable && pwrite && aligned;
  assign pready = 1'b1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      idle_request <= 1'b0;
      freeze <= 1'b0;
      manual_code_enable <= 1'b0;
      manual_trim_enable <= 1'b0;
      recalibrate <= 1'b0;
      manual_code <= '0;
      manual_trim <= '0;
      bias_wait <= 16'd16;
      cal_wait <= 8'd4;
      clock_timeout <= 16'd256;
      lock_timeout <= 16'd4096;
      hold <= 3'd4;
      dead_band <= 4'd8;
      gain_shift <= 4'd3;
      align_window <= 6'd16;
      default_trim <= 4'd7;
      threshold_low <= 4'd6;
      threshold_middle <= 4'd8;
      threshold_high <= 4'd11;
      scratch <= '0;
    end else begin
      recalibrate <= 1'b0;
      if (write) begin
        case (index)
          CONTROL: begin
            idle_request <= pwdata[0];
            freeze <= pwdata[1];
            manual_code_enable <= pwdata[2];
            manual_trim_enable <= pwdata[3];
            recalibrate <= pwdata[4];
            manual_code <= pwdata[13:8];
            manual_trim <= pwdata[19:16];
          end
          WAITS: begin
            bias_wait <= pwdata[15:0];
            cal_wait <= pwdata[23:16];
          end
          TIMEOUT: begin
            clock_timeout <= pwdata[15:0];
            lock_timeout <= pwdata[31:16];
          end
          LOOP: begin
            hold <= pwdata[2:0];
            dead_band <= pwdata[7:4];
            gain_shift <= pwdata[11:8];
            align_window <= pwdata[17:12];
          end
          TRIM: begin
            default_trim <= pwdata[3:0];
            threshold_low <= pwdata[11:8];
            threshold_middle <= pwdata[15:12];
            threshold_high <= pwdata[19:16];
          end
          SCRATCH: scratch <= pwdata;
          default: ;
        endcase
      end
    end
  end

  // read
  always_comb begin
    selected = '0;
    if (aligned) begin
      case (index)
        CONTROL: selected = {12'd0, manual_trim, 2'd0, manual_code, 3'd0, 1'b0,
                             manual_trim_enable, manual_code_enable, freeze, idle_request};
        STATUS: selected = {5'd0, word_errors, frozen, calibrated, synced, timeouts, state, status};
        CODES: selected = {signs, 2'd0, ctle_g, trim, 2'd0, code};
        INTEGRAL: selected = 32'(signed'(integral));
        ERRORS: selected = total_errors;
        WAKE: selected = {14'd0, wake_advance};
        LOCK: selected = {16'd0, lock_words};
        WAITS: selected = {8'd0, cal_wait, bias_wait};
        TIMEOUT: selected = {lock_timeout, clock_timeout};
        LOOP: selected = {14'd0, align_window, gain_shift, dead_band, 1'b0, hold};
        TRIM: selected = {12'd0, threshold_high, threshold_middle, threshold_low, 4'd0, default_trim};
        SCRATCH: selected = scratch;
        default: selected = '0;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) prdata <= '0;
    else if (psel && !penable) prdata <= selected;
  end

endmodule
