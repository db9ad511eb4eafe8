`timescale 1ns / 1ps

// the transmitter's logic, all on ck2 (the serializer's 2 GHz CMOS clock): the pattern generator
// and 32:8 gearbox (a word every four ck2 periods), the FFE segment assignment, the pull-up and
// pull-down calibration searches and the registers. A byte b leaves on each ck2 rise, b[0] sent
// first. The replica's comparator is clocked by cal_clk (ck2 / 4, a flop's output) and enabled by
// cal_en; tx_cal reads its cmp on ck2 with no synchroniser, as cmp comes from a clock made from
// ck2 and holds each decision a whole cal_clk period. A calibration runs once after reset and
// again on each start written. The register port is on ck2 too.
module tx_logic (
  input  logic        ck2,
  input  logic        rst_n,
  input  logic        cmp,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic [7:0]  b,
  output logic [19:0] s,
  output logic [3:0]  u,
  output logic [3:0]  d,
  output logic        cal_clk,
  output logic        cal_en,
  output logic        cal_phase
);

  // reset: asserted at once, released on ck2 through two flops
  logic [1:0] reset_sync;
  logic       ck2_rst_n;

  always_ff @(posedge ck2 or negedge rst_n) begin
    if (!rst_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign ck2_rst_n = reset_sync[1];

  // registers
  logic [1:0]  pattern;
  logic        cal_start;
  logic [3:0]  pre;
  logic [3:0]  post;
  logic [7:0]  wait_cycles;
  logic [7:0]  max_steps;
  logic [3:0]  default_up;
  logic [3:0]  default_dn;
  logic [31:0] fixed;
  logic        busy;
  logic        done;
  logic        up_failed;
  logic        dn_failed;
  logic        timed_out;
  logic        ffe_invalid;

  tx_regs regs (
    .clk(ck2), .rst_n(ck2_rst_n), .psel(psel), .penable(penable), .pwrite(pwrite),
    .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .pattern(pattern),
    .cal_start(cal_start), .pre(pre), .post(post), .wait_cycles(wait_cycles),
    .max_steps(max_steps), .default_up(default_up), .default_dn(default_dn), .fixed(fixed),
    .up_code(u), .dn_code(d), .busy(busy), .done(done), .up_failed(up_failed),
    .dn_failed(dn_failed), .timed_out(timed_out), .ffe_invalid(ffe_invalid), .phase(cal_phase)
  );

  // data path
  logic [31:0] word;
  logic        word_en;

  tx_prbs generator (
    .clk(ck2), .rst_n(ck2_rst_n), .advance(word_en), .pattern(pattern), .fixed(fixed),
    .word(word)
  );

  tx_gearbox gearbox (
    .ck2(ck2), .rst_n(ck2_rst_n), .word(word), .word_en(word_en), .word_clk(cal_clk), .b(b)
  );

  tx_ffe ffe (
    .clk(ck2), .rst_n(ck2_rst_n), .pre(pre), .post(post), .s(s), .invalid(ffe_invalid)
  );

  // calibration: once after reset, then on each start written
  logic after_reset;

  always_ff @(posedge ck2 or negedge ck2_rst_n) begin
    if (!ck2_rst_n) after_reset <= 1'b1;
    else after_reset <= 1'b0;
  end

  tx_cal cal (
    .clk(ck2), .rst_n(ck2_rst_n), .start(after_reset || cal_start), .cmp(cmp),
    .wait_cycles(wait_cycles), .max_steps(max_steps), .default_up(default_up),
    .default_dn(default_dn), .busy(busy), .done(done), .phase(cal_phase), .up_failed(up_failed),
    .dn_failed(dn_failed), .timed_out(timed_out), .up_code(u), .dn_code(d)
  );

  assign cal_en = busy;

endmodule
