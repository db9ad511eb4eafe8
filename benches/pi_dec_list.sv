`timescale 1ns / 1ps

module pi_dec_list;
  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [5:0]  code = '0;
  logic [15:0] pi_t;
  logic [1:0]  pi_s;

  rx_pi_dec dut (.clk(clk), .rst_n(rst_n), .code(code), .pi_t(pi_t), .pi_s(pi_s));

  always #1 clk = ~clk;

  initial begin
    #1 rst_n = 1'b0;
    #2 $display("reset %b %b", pi_t, pi_s);
    rst_n = 1'b1;
    for (int c = 0; c < 64; c++) begin
      @(negedge clk) code = 6'(c);
      @(negedge clk) $display("%0d %b %b", c, pi_t, pi_s);
    end
    $finish;
  end
endmodule
