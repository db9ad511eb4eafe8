`timescale 1ns / 1ps

// ones in a 32-bit word by a balanced adder tree: a running sum in a loop synthesises to an
// adder chain 32 deep, which misses the word clock at the slow corner
module rx_ones (
  input  logic [31:0] bits,
  output logic [5:0]  count
);

  logic [1:0] pairs [16];
  logic [2:0] fours [8];
  logic [3:0] eights [4];
  logic [4:0] sixteens [2];

  always_comb begin
    for (int i = 0; i < 16; i++) pairs[i] = 2'(bits[2 * i]) + 2'(bits[2 * i + 1]);
    for (int i = 0; i < 8; i++) fours[i] = 3'(pairs[2 * i]) + 3'(pairs[2 * i + 1]);
    for (int i = 0; i < 4; i++) eights[i] = 4'(fours[2 * i]) + 4'(fours[2 * i + 1]);
    for (int i = 0; i < 2; i++) sixteens[i] = 5'(eights[2 * i]) + 5'(eights[2 * i + 1]);
    count = 6'(sixteens[0]) + 6'(sixteens[1]);
  end

endmodule
