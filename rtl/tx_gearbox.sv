`timescale 1ns / 1ps

// 32:8 gearbox on ck2, the serializer's 2 GHz CMOS clock, on whose rising edge the serializer's
// first stage takes a byte a period later. Clocking: all of tx_logic runs on ck2, one domain and
// no crossing; the word side runs once every four ck2 periods on word_en (ck2 / 4, 500 MHz),
// which this block's slot counter makes. On the edge that ends slot 3 the next word is taken and
// the generator advances; the word then shifts out a byte a period, byte k (bits 8k to 8k + 7) in
// slot k, so bit 0 of the word is sent first and bit 0 of each byte (b0) first. b is a flop's
// output.
module tx_gearbox (
  input  logic        ck2,
  input  logic        rst_n,
  input  logic [31:0] word,
  output logic        word_en,
  output logic        word_clk,
  output logic [7:0]  b
);

  logic [1:0]  slot;
  logic [31:0] shift;

  assign word_en = slot == 2'd3;
  // high in slots 2 and 3 (a flop's output): the word rate, for the replica's comparator
  assign word_clk = slot[1];

  always_ff @(posedge ck2 or negedge rst_n) begin
    if (!rst_n) begin
      slot <= '0;
      shift <= '0;
      b <= '0;
    end else begin
      slot <= slot + 2'd1;
      b <= shift[7:0];
      shift <= word_en ? word : {8'd0, shift[31:8]};
    end
  end

endmodule
