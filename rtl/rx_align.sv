`timescale 1ns / 1ps

// between two equal data bits the edge sample sits in the middle of a bit and must equal them;
// an edge word a byte or a bit away from its data word disagrees on about half of those pairs
// and a misplaced sampling phase on an eighth, so more than a quarter is a miss
module rx_align (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [31:0] data,
  input  logic [31:0] edges,
  input  logic        request,
  input  logic [5:0]  window,
  output logic        done,
  output logic        miss
);

  logic        last_data;
  logic        last_edge;
  logic        checking;
  logic [5:0]  words;
  logic [10:0] pairs;
  logic [10:0] wrong;
  logic [5:0]  word_pairs;
  logic [5:0]  word_wrong;

  logic [31:0] pair_bits;
  logic [31:0] wrong_bits;

  always_comb begin
    logic prior;
    logic between;
    for (int i = 0; i < 32; i++) begin
      prior = (i == 0) ? last_data : data[i - 1];
      between = (i == 0) ? last_edge : edges[i - 1];
      pair_bits[i] = prior == data[i];
      wrong_bits[i] = (prior == data[i]) && (between != prior);
    end
  end

  rx_ones pair_count (.bits(pair_bits), .count(word_pairs));
  rx_ones wrong_count (.bits(wrong_bits), .count(word_wrong));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_data <= 1'b0;
      last_edge <= 1'b0;
      checking <= 1'b0;
      words <= '0;
      pairs <= '0;
      wrong <= '0;
      done <= 1'b0;
      miss <= 1'b0;
    end else begin
      last_data <= data[31];
      last_edge <= edges[31];
      if (!request) begin
        checking <= 1'b0;
        done <= 1'b0;
      end else if (!checking && !done) begin
        // the first word after the request carries last_data from before it: skip it
        checking <= 1'b1;
        words <= '0;
        pairs <= '0;
        wrong <= '0;
      end else if (checking) begin
        pairs <= pairs + 11'(word_pairs);
        wrong <= wrong + 11'(word_wrong);
        words <= words + 6'd1;
        if (words + 6'd1 == window) begin
          checking <= 1'b0;
          done <= 1'b1;
          miss <= 13'({wrong + 11'(word_wrong), 2'b00}) > 13'(pairs + 11'(word_pairs));
        end
      end
    end
  end

endmodule
