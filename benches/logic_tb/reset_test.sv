`timescale 1ns / 1ps

module reset_test;
  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b1;
  logic        ck2 = 1'b0;
  logic [7:0]  d = '0;
  logic [7:0]  e = '0;
  logic        cmp = 1'b0;
  logic        idle_req = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [5:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready;
  logic [31:0] word;
  logic        clk_word;
  logic [15:0] pi_t;
  logic [1:0]  pi_s;
  logic [3:0]  trim;
  logic [1:0]  ctle_g;
  logic        en;
  logic        idle;
  logic        div_rst;
  logic        cal_en;
  logic [7:0]  status;
  int          unknown;

  rx_logic dut (.*);

  always #1 clk_ref = ~clk_ref;

  task automatic count(input string name, input logic [31:0] value, input int width);
    for (int k = 0; k < width; k++) begin
      if (value[k] === 1'bx || value[k] === 1'bz) begin
        $display("unknown output %s[%0d] at %0t", name, k, $time);
        unknown++;
      end
    end
  endtask

  task automatic check_outputs;
    count("prdata", prdata, 32);
    count("pready", 32'(pready), 1);
    count("word", word, 32);
    count("clk_word", 32'(clk_word), 1);
    count("pi_t", 32'(pi_t), 16);
    count("pi_s", 32'(pi_s), 2);
    count("trim", 32'(trim), 4);
    count("ctle_g", 32'(ctle_g), 2);
    count("en", 32'(en), 1);
    count("idle", 32'(idle), 1);
    count("div_rst", 32'(div_rst), 1);
    count("cal_en", 32'(cal_en), 1);
    count("status", 32'(status), 8);
  endtask

  // no clock but clk_ref runs: ck2 starts only after the sequencer releases idle
  initial begin
    unknown = 0;
    #0.2 rst_n = 1'b0;
    #0.3 check_outputs();
    #10 check_outputs();
    rst_n = 1'b1;
    #10 check_outputs();
    #200 check_outputs();
    $display("idle = %0d div_rst = %0d en = %0d trim = %0d status = %b", idle, div_rst, en, trim,
             status);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
