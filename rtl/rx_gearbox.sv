`timescale 1ns / 1ps

// bytes are taken on ck2's falling edge, 250 ps after rank2 launches them; the raw word clock
// rises two ck2 periods after the assembled word last changed and two before it changes next
module rx_gearbox (
  input  logic        ck2,
  input  logic        rst_n,
  input  logic [7:0]  d,
  input  logic [7:0]  e,
  input  logic        clk_word,
  input  logic        word_rst_n,
  output logic        clk_raw,
  output logic        heartbeat,
  output logic        word_heartbeat,
  output logic [31:0] data,
  output logic [31:0] edges
);

  logic       fast_rst_n;
  logic [3:0] count;
  logic [2:0][7:0] data_slot;
  logic [2:0][7:0] edge_slot;
  logic [31:0] data_fast;
  logic [31:0] edge_fast;
  logic [2:0]  words;

  rx_sync fast_reset (.clk(~ck2), .rst_n(rst_n), .d(1'b1), .q(fast_rst_n));

  // byte slots and the assembled word
  always_ff @(negedge ck2 or negedge fast_rst_n) begin
    if (!fast_rst_n) begin
      count <= '0;
      data_slot <= '0;
      edge_slot <= '0;
      data_fast <= '0;
      edge_fast <= '0;
    end else begin
      count <= count + 4'd1;
      if (count[1:0] == 2'd3) begin
        data_fast <= {d, data_slot[2], data_slot[1], data_slot[0]};
        edge_fast <= {e, edge_slot[2], edge_slot[1], edge_slot[0]};
      end else begin
        data_slot[count[1:0]] <= d;
        edge_slot[count[1:0]] <= e;
      end
    end
  end

  assign clk_raw = count[1];

  // toggles every 8 ck2 periods, slow enough for clk_ref to see each level
  assign heartbeat = count[3];

  // word clock side
  always_ff @(posedge clk_word or negedge word_rst_n) begin
    if (!word_rst_n) begin
      data <= '0;
      edges <= '0;
      words <= '0;
    end else begin
      data <= data_fast;
      edges <= edge_fast;
      words <= words + 3'd1;
    end
  end

  assign word_heartbeat = words[2];

endmodule
