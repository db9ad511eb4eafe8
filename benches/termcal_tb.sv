`timescale 1ns / 1ps

module termcal_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        cmp;
  logic [15:0] decisions;
  logic [7:0]  wait_cycles;
  logic [3:0]  default_trim;
  logic [3:0]  threshold_low;
  logic [3:0]  threshold_middle;
  logic [3:0]  threshold_high;
  logic        busy;
  logic        calibrated;
  logic        failed;
  logic [15:0] signs;
  logic [3:0]  trim;
  logic [1:0]  ctle_g;

  rx_termcal dut (
    .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp), .wait_cycles(wait_cycles),
    .default_trim(default_trim), .manual(1'b0), .manual_trim(4'd0),
    .threshold_low(threshold_low), .threshold_middle(threshold_middle),
    .threshold_high(threshold_high), .busy(busy), .calibrated(calibrated), .failed(failed),
    .signs(signs), .trim(trim), .ctle_g(ctle_g)
  );

  // clk_ref, 500 MHz
  always #1 clk = ~clk;

  // the comparator's decision on the code at the trim pins
  assign #0.1 cmp = decisions[trim];

  initial begin
    if (!$value$plusargs("decisions=%b", decisions) || !$value$plusargs("wait=%d", wait_cycles)
        || !$value$plusargs("default=%d", default_trim)
        || !$value$plusargs("low=%d", threshold_low)
        || !$value$plusargs("middle=%d", threshold_middle)
        || !$value$plusargs("high=%d", threshold_high)) begin
      $display("error: a plusarg is missing");
      $fatal(1);
    end
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    wait (calibrated);
    repeat (2) @(posedge clk);
    #0.5;
    $display("trim = %0d", trim);
    $display("ctle_g = %0d", ctle_g);
    $display("failed = %0d", failed);
    $display("signs = %b", signs);
    $finish;
  end

  // the sweep takes 16 x (wait + 1) cycles
  initial begin
    #20000;
    $display("error: calibration did not finish");
    $fatal(1);
  end

endmodule
