`timescale 1ns / 1ps

// prbs7 (x^7 + x^6 + 1) checker: while hunting it seeds from every received word and counts
// two clean words in a row as synchronised; then it runs free and counts every error once.
// two words in a row with more than a quarter of their bits wrong send it back to hunting:
// stale words from the rank after a wake can sync it to a stream that then breaks off
module rx_prbs7_chk (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [31:0] data,
  input  logic        reseed,
  output logic        synced,
  output logic [5:0]  word_errors,
  output logic [31:0] total_errors
);

  logic [6:0]  state;
  logic [31:0] expected;
  logic [6:0]  expected_tail;
  logic [6:0]  received_tail;
  logic [5:0]  errors;
  logic [1:0]  clean;
  logic        bad;
  logic        reseed_seen;

  // expected word; state[0] is the latest bit
  always_comb begin
    logic [38:0] bits;
    bits = {32'd0, state[0], state[1], state[2], state[3], state[4], state[5], state[6]};
    for (int i = 0; i < 32; i++) bits[i + 7] = bits[i + 1] ^ bits[i];
    expected = bits[38:7];
    for (int i = 0; i < 7; i++) expected_tail[i] = expected[31 - i];
  end

  rx_ones error_count (.bits(expected ^ data), .count(errors));

  always_comb begin
    for (int i = 0; i < 7; i++) received_tail[i] = data[31 - i];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= '0;
      synced <= 1'b0;
      clean <= '0;
      bad <= 1'b0;
      word_errors <= '0;
      total_errors <= '0;
      reseed_seen <= 1'b0;
    end else begin
      reseed_seen <= reseed;
      if (reseed != reseed_seen) begin
        synced <= 1'b0;
        clean <= '0;
        bad <= 1'b0;
        state <= received_tail;
      end else if (!synced) begin
        state <= received_tail;
        if (errors != 6'd0) begin
          clean <= '0;
        end else if (clean == 2'd1) begin
          synced <= 1'b1;
        end else begin
          clean <= clean + 2'd1;
        end
      end else begin
        state <= expected_tail;
        word_errors <= errors;
        bad <= errors > 6'd8;
        if (bad && errors > 6'd8) begin
          synced <= 1'b0;
          clean <= '0;
          bad <= 1'b0;
          state <= received_tail;
        end
        if (total_errors + 32'(errors) >= total_errors) total_errors <= total_errors + 32'(errors);
        else total_errors <= '1;
      end
    end
  end

endmodule
