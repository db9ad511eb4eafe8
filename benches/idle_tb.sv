`timescale 1ns / 1ps

module idle_tb;

  // stub comparator trips at this trim code; the plant's sampling target moves by DRIFT
  // 2^-12 code a word, about +200 ppm
  localparam int TRIP = 9;
  localparam int DRIFT = 839;
  localparam real CLOCK_START = 2.0;
  localparam int LOCK_WORDS = 3000;
  localparam int TRACK_WORDS = 400;
  localparam real IDLE_NS = 1000.0;
  localparam int AFTER_WORDS = 64;

  localparam logic [5:0] WAKE = 6'h14;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b1;
  logic        ck2 = 1'b0;
  logic [7:0]  d = '0;
  logic [7:0]  e = '0;
  logic        cmp;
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

  rx_logic dut (.*);

  // clk_ref, 500 MHz
  always #1 clk_ref = ~clk_ref;

  assign #0.1 cmp = cal_en && trim >= TRIP;

  // ck2 runs at 2 GHz from CLOCK_START after the bias is on and idle is released
  always begin
    wait (en && !idle);
    #(CLOCK_START);
    while (en && !idle) begin
      #0.25 ck2 = 1'b1;
      #0.25 ck2 = 1'b0;
    end
  end

  // plant: every bit changes; the edge samples vote early below the target code, late above
  // it and tie on it
  logic [17:0] target = 18'd20 << 12;
  logic [1:0]  slot = '0;
  logic signed [5:0] behind;

  always @(posedge ck2) begin
    behind = 6'(target[17:12] - dut.cdr.code);
    #0.02;
    d = 8'b1010_1010;
    if (behind > 0) e = d;
    else if (behind < 0) e = ~d;
    else e = d ^ 8'b1111_0000;
    slot = slot + 2'd1;
    if (slot == 2'd0) target = target + 18'(DRIFT);
  end

  // every change of the analog controls
  always @(en) $display("edge en %0d %.3f", en, $realtime);
  always @(idle) $display("edge idle %0d %.3f", idle, $realtime);
  always @(div_rst) $display("edge div_rst %0d %.3f", div_rst, $realtime);

  // the kept outputs after each word clock edge, with the loop's phase accumulator and code
  logic [3:0]  kept_trim;
  logic [1:0]  kept_ctle_g;
  logic [15:0] kept_pi_t;
  logic [1:0]  kept_pi_s;
  logic signed [11:0] kept_integral;
  logic [17:0] kept_phase;
  logic [5:0]  kept_code;
  int          words = 0;

  always @(posedge clk_word) begin
    #0.05;
    kept_trim = trim;
    kept_ctle_g = ctle_g;
    kept_pi_t = pi_t;
    kept_pi_s = pi_s;
    kept_integral = dut.cdr.integral;
    kept_phase = dut.cdr.phase;
    kept_code = dut.cdr.code;
    words++;
  end

  // before the idle: all of them after the last word; after the wake: the loop's state after the
  // first word (the one that adds the wake advance), and the decoder's outputs a word later,
  // when they show that word's code
  task automatic show_loop(input string label);
    $display("%s trim = %0d", label, kept_trim);
    $display("%s ctle_g = %0d", label, kept_ctle_g);
    $display("%s integral = %0d", label, kept_integral);
    $display("%s phase = %0d", label, kept_phase);
    $display("%s code = %0d", label, kept_code);
  endtask

  task automatic show_decoder(input string label);
    $display("%s pi_t = %0d", label, kept_pi_t);
    $display("%s pi_s = %0d", label, kept_pi_s);
  endtask

  task automatic read(input logic [5:0] address, output logic [31:0] value);
    @(posedge clk_ref);
    psel <= 1'b1;
    paddr <= address;
    @(posedge clk_ref);
    penable <= 1'b1;
    @(posedge clk_ref);
    value = prdata;
    psel <= 1'b0;
    penable <= 1'b0;
  endtask

  task automatic run_words(input int count);
    int start;
    start = words;
    wait (words >= start + count);
  endtask

  logic [31:0] advance;
  int          wake_words;

  initial begin
    #0.2 rst_n = 1'b0;
    repeat (8) @(posedge clk_ref);
    rst_n = 1'b1;

    // bring-up to tracking
    fork
      wait (dut.sequencer.current == 4'd7);
      begin
        #(LOCK_WORDS * 2.0);
        $display("error: no lock in %0d words, status %b", LOCK_WORDS, status);
        $fatal(1);
      end
    join_any
    disable fork;
    run_words(TRACK_WORDS);

    // idle request, 1 us of idle, wake; the loop runs on its own code (automatic mode)
    @(posedge clk_ref);
    idle_req <= 1'b1;
    $display("idle_request %.3f", $realtime);
    wait (idle);
    show_loop("before");
    show_decoder("before");
    #(IDLE_NS);
    @(posedge clk_ref);
    idle_req <= 1'b0;
    $display("wake_request %.3f", $realtime);
    wake_words = words;
    wait (words > wake_words);
    #0.1;
    show_loop("after");
    wait (words > wake_words + 1);
    #0.1;
    show_decoder("after");
    // the advance the sequencer gave, through the register file
    read(WAKE, advance);
    $display("wake_advance = %0d", advance[17:0]);
    run_words(AFTER_WORDS);
    $display("status = %b", status);
    $display("words = %0d", words);
    $finish;
  end

  // bring-up, lock and the idle take about 2.6 us
  initial begin
    #10000;
    $display("error: the run did not end, status %b", status);
    $fatal(1);
  end

endmodule
