`timescale 1ns / 1ps

// apb-like register file of the transmitter, on ck2 like the rest of tx_logic (a host on another
// clock crosses to ck2 outside); read data is registered in the setup phase.
//   0x00 control  [1:0] pattern (0 fixed word, 1 PRBS7, 2 PRBS15, 3 PRBS31); [8] write 1 to
//                 start a calibration (reads 0); a write sets both
//   0x04 ffe      [3:0] pre slices (0 to 2), [7:4] post slices (0 to 3)
//   0x08 cal      [7:0] wait cycles, [15:8] max steps, [19:16] default pull-up code,
//                 [23:20] default pull-down code
//   0x0c status   read only: [3:0] pull-up code, [7:4] pull-down code, [8] busy, [9] done,
//                 [10] pull-up failed, [11] pull-down failed, [12] timed out, [13] ffe setting
//                 invalid, [14] phase
//   0x10 word     the fixed word, bit 0 sent first
module tx_regs (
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
  output logic [1:0]  pattern,
  output logic        cal_start,
  output logic [3:0]  pre,
  output logic [3:0]  post,
  output logic [7:0]  wait_cycles,
  output logic [7:0]  max_steps,
  output logic [3:0]  default_up,
  output logic [3:0]  default_dn,
  output logic [31:0] fixed,

  // status
  input  logic [3:0]  up_code,
  input  logic [3:0]  dn_code,
  input  logic        busy,
  input  logic        done,
  input  logic        up_failed,
  input  logic        dn_failed,
  input  logic        timed_out,
  input  logic        ffe_invalid,
  input  logic        phase
);

  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] FFE = 4'h1;
  localparam logic [3:0] CAL = 4'h2;
  localparam logic [3:0] STATUS = 4'h3;
  localparam logic [3:0] WORD = 4'h4;

  logic [3:0]  index;
  logic        aligned;
  logic        write;
  logic [31:0] selected;

  assign index = paddr[5:2];
  assign aligned = paddr[1:0] == 2'b00;
  assign write = psel && penable && pwrite && aligned;
  assign pready = 1'b1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pattern <= 2'd1;
      cal_start <= 1'b0;
      pre <= '0;
      post <= '0;
      wait_cycles <= 8'd15;
      max_steps <= 8'd32;
      default_up <= 4'd8;
      default_dn <= 4'd8;
      fixed <= 32'hAAAA_AAAA;
    end else begin
      cal_start <= 1'b0;
      if (write) begin
        case (index)
          CONTROL: begin
            pattern <= pwdata[1:0];
            cal_start <= pwdata[8];
          end
          FFE: begin
            pre <= pwdata[3:0];
            post <= pwdata[7:4];
          end
          CAL: begin
            wait_cycles <= pwdata[7:0];
            max_steps <= pwdata[15:8];
            default_up <= pwdata[19:16];
            default_dn <= pwdata[23:20];
          end
          WORD: fixed <= pwdata;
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
        CONTROL: selected = {30'd0, pattern};
        FFE: selected = {24'd0, post, pre};
        CAL: selected = {8'd0, default_dn, default_up, max_steps, wait_cycles};
        STATUS: selected = {17'd0, phase, ffe_invalid, timed_out, dn_failed, up_failed, done,
                            busy, dn_code, up_code};
        WORD: selected = fixed;
        default: selected = '0;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) prdata <= '0;
    else if (psel && !penable) prdata <= selected;
  end

endmodule
