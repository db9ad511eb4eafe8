`timescale 1ns / 1ps

// latch-and-AND gate: the enable passes the latch only while the raw clock is low, so the gated
// clock never carries a shortened pulse. The enable is synchronised on ck2's rising edge because
// the raw clock moves on the falling edge: taken on the same edge, the enable could change just
// as the latch closes.
module rx_clkgate (
  input  logic ck2,
  input  logic rst_n,
  input  logic clk_raw,
  input  logic enable,
  output logic clk_word
);

  logic enable_fast;
  logic enable_latched;

  rx_sync enable_sync (.clk(ck2), .rst_n(rst_n), .d(enable), .q(enable_fast));

  always_latch begin
    if (!rst_n) enable_latched = 1'b0;
    else if (!clk_raw) enable_latched = enable_fast;
  end

  assign clk_word = clk_raw & enable_latched;

endmodule
