`timescale 1ns / 1ps

// carries a bus between clock domains by a toggle handshake: the source loads its holding
// register only when the last load was acknowledged, and the sink copies it only after the
// synchronised request has changed, so the copy is always whole and at most a round trip old
module rx_handoff #(
  parameter int WIDTH = 8,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             source_clk,
  input  logic             source_rst_n,
  input  logic [WIDTH-1:0] source_data,
  input  logic             sink_clk,
  input  logic             sink_rst_n,
  output logic [WIDTH-1:0] sink_data
);

  logic [WIDTH-1:0] held;
  logic request;
  logic request_seen;
  logic request_copied;
  logic acknowledge;
  logic acknowledge_seen;

  // source side
  rx_sync acknowledge_sync (.clk(source_clk), .rst_n(source_rst_n), .d(acknowledge),
                            .q(acknowledge_seen));

  always_ff @(posedge source_clk or negedge source_rst_n) begin
    if (!source_rst_n) begin
      held <= RESET;
      request <= 1'b0;
    end else if (acknowledge_seen == request) begin
      held <= source_data;
      request <= ~request;
    end
  end

  // sink side
  rx_sync request_sync (.clk(sink_clk), .rst_n(sink_rst_n), .d(request), .q(request_seen));

  always_ff @(posedge sink_clk or negedge sink_rst_n) begin
    if (!sink_rst_n) begin
      sink_data <= RESET;
      request_copied <= 1'b0;
    end else if (request_seen != request_copied) begin
      sink_data <= held;
      request_copied <= request_seen;
    end
  end

  assign acknowledge = request_copied;

endmodule
