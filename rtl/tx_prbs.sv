`timescale 1ns / 1ps

// pattern generator, 32 bits a word, bit 0 sent first: 0 the fixed word, 1 PRBS7 (x^7 + x^6 + 1,
// b[n] = b[n-6] ^ b[n-7], the sequence and bit order rx_prbs7_chk checks), 2 PRBS15 (x^15 + x^14
// + 1, b[n] = b[n-14] ^ b[n-15]), 3 PRBS31 (x^31 + x^28 + 1, b[n] = b[n-28] ^ b[n-31]). The state
// holds the next bits to send, the earliest in bit 0; it starts from the all-ones seed, so each
// sequence begins with its seed's ones, and is seeded again on a change of pattern and on a
// state of all zeros, which the recurrence would keep
module tx_prbs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        advance,
  input  logic [1:0]  pattern,
  input  logic [31:0] fixed,
  output logic [31:0] word
);

  localparam logic [1:0] PRBS7 = 2'd1;
  localparam logic [1:0] PRBS15 = 2'd2;
  localparam logic [1:0] PRBS31 = 2'd3;

  logic [30:0] state;
  logic [30:0] following;
  logic [1:0]  running;
  logic [31:0] word7, word15, word31;
  logic [30:0] next7, next15, next31;
  logic        dead;

  // the next 32 bits and the state after them for each polynomial; bits[k] is the k-th bit
  // from now
  always_comb begin
    logic [38:0] bits;
    bits = {32'd0, state[6:0]};
    for (int n = 7; n < 39; n++) bits[n] = bits[n - 6] ^ bits[n - 7];
    word7 = bits[31:0];
    next7 = {24'd0, bits[38:32]};
  end

  always_comb begin
    logic [46:0] bits;
    bits = {32'd0, state[14:0]};
    for (int n = 15; n < 47; n++) bits[n] = bits[n - 14] ^ bits[n - 15];
    word15 = bits[31:0];
    next15 = {16'd0, bits[46:32]};
  end

  always_comb begin
    logic [62:0] bits;
    bits = {32'd0, state};
    for (int n = 31; n < 63; n++) bits[n] = bits[n - 28] ^ bits[n - 31];
    word31 = bits[31:0];
    next31 = bits[62:32];
  end

  always_comb begin
    case (running)
      PRBS7: begin
        word = word7;
        following = next7;
        dead = state[6:0] == '0;
      end
      PRBS15: begin
        word = word15;
        following = next15;
        dead = state[14:0] == '0;
      end
      PRBS31: begin
        word = word31;
        following = next31;
        dead = state == '0;
      end
      default: begin  // 0: the fixed word
        word = fixed;
        following = '1;
        dead = 1'b0;
      end
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= '1;
      running <= PRBS7;
    end else if (advance) begin
      running <= pattern;
      if (pattern != running || dead) state <= '1;
      else state <= following;
    end
  end

endmodule
