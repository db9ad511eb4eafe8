`timescale 1ns / 1ps

// FFE segment assignment of the driver's ten slices from the tap registers: pre slices (0 to 2,
// a tap of 0 to -0.2) on slices 0 and 1 upward, post slices (0 to 3, 0 to -0.3) on slices 9, 8
// and 7 downward, the rest on the main tap, so a change of one tap moves no slice of the other.
// Slice k takes its tap from s[2k+1:2k]: 0 main, 1 pre, 2 post (3, also main, is not used). A
// setting beyond the driver (pre > 2 or post > 3 slices) raises invalid and puts every slice on
// the main tap. The select bits are static controls, driven from flops.
module tx_ffe (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  pre,
  input  logic [3:0]  post,
  output logic [19:0] s,
  output logic        invalid
);

  localparam logic [1:0] MAIN = 2'd0;
  localparam logic [1:0] PRE = 2'd1;
  localparam logic [1:0] POST = 2'd2;
  localparam int SLICES = 10;
  localparam logic [3:0] PRE_MAX = 4'd2;
  localparam logic [3:0] POST_MAX = 4'd3;

  logic        bad;
  logic [19:0] selects;

  assign bad = pre > PRE_MAX || post > POST_MAX;

  always_comb begin
    for (int k = 0; k < SLICES; k++) begin
      if (!bad && k < int'(pre)) selects[2 * k +: 2] = PRE;
      else if (!bad && SLICES - 1 - k < int'(post)) selects[2 * k +: 2] = POST;
      else selects[2 * k +: 2] = MAIN;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      s <= '0;
      invalid <= 1'b0;
    end else begin
      s <= selects;
      invalid <= bad;
    end
  end

endmodule
