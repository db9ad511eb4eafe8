`timescale 1ns / 1ps

// pi_t[k] high steers unit k to the q pair; pi_s[0] inverts the i pair, pi_s[1] the q pair.
// units on q count up in quadrants 0 and 2 and down in 1 and 3, so every step, the 63 -> 0
// wrap included, moves one unit, and a pair's sign only turns on a step into or out of a code
// that leaves the pair empty.
module rx_pi_dec (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [5:0]  code,
  output logic [15:0] pi_t,
  output logic [1:0]  pi_s
);

  logic [1:0]  quadrant;
  logic [3:0]  step;
  logic [4:0]  units;
  logic [15:0] thermometer;

  assign quadrant = code[5:4];
  assign step = code[3:0];
  assign units = quadrant[0] ? 5'd16 - {1'b0, step} : {1'b0, step};

  always_comb begin
    for (int k = 0; k < 16; k++) thermometer[k] = (5'(k) < units);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pi_t <= '0;
      pi_s <= '0;
    end else begin
      pi_t <= thermometer;
      pi_s <= {quadrant[1], quadrant[1] ^ quadrant[0]};
    end
  end

endmodule
