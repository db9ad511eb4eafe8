`timescale 1ns / 1ps

// two-flop synchroniser for one level; with d tied high it is a reset synchroniser
module rx_sync #(
  parameter logic RESET = 1'b0
) (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

  logic first;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first <= RESET;
      q <= RESET;
    end else begin
      first <= d;
      q <= first;
    end
  end

endmodule
