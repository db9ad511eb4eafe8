`timescale 1ns / 1ps

// bang-bang cdr: alexander phase detector, majority vote with a dead band, one phase
// accumulator {code, fraction}, integral path every word, proportional path held between steps
module rx_cdr #(
  parameter int FRACTION = 12
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic [31:0]           data,
  input  logic [31:0]           edges,
  input  logic                  run,
  input  logic [2:0]            hold,
  input  logic [3:0]            dead_band,
  input  logic [3:0]            gain_shift,
  input  logic                  manual,
  input  logic [5:0]            manual_code,
  input  logic                  wake_toggle,
  input  logic [FRACTION+5:0]   wake_advance,
  output logic [5:0]            code,
  output logic signed [FRACTION-1:0] integral,
  output logic                  locked,
  output logic                  frozen
);

  localparam int PHASE = FRACTION + 6;
  localparam logic signed [FRACTION-1:0] LIMIT = {1'b0, {(FRACTION - 1){1'b1}}};

  logic [PHASE-1:0] phase;
  logic             last_data;
  logic             last_edge;
  logic [5:0]       early;
  logic [5:0]       late;
  logic signed [6:0] balance;
  logic [3:0]       band;
  logic signed [1:0] vote;
  logic [2:0]       since_step;
  logic [3:0]       gear;
  logic signed [1:0] last_vote;
  logic             wake_seen;

  // phase detector
  logic [31:0] early_bits;
  logic [31:0] late_bits;

  always_comb begin
    logic prior;
    logic between;
    for (int i = 0; i < 32; i++) begin
      prior = (i == 0) ? last_data : data[i - 1];
      between = (i == 0) ? last_edge : edges[i - 1];
      early_bits[i] = (prior != data[i]) && (between == prior);
      late_bits[i] = (prior != data[i]) && (between != prior);
    end
  end

  rx_ones early_count (.bits(early_bits), .count(early));
  rx_ones late_count (.bits(late_bits), .count(late));

  // majority vote; early clocks move the code up, which samples later. the dead band holds in
  // tracking only: at 0 ppm an acquiring loop that reaches the balance point sees only near-tie
  // votes, and without a reversal of the vote it would never halve its step and lock
  assign balance = signed'({1'b0, early}) - signed'({1'b0, late});
  assign band = locked ? dead_band : 4'd0;

  always_comb begin
    if (balance > signed'({3'b000, band})) vote = 2'sd1;
    else if (balance < -signed'({3'b000, band})) vote = -2'sd1;
    else vote = 2'sd0;
  end

  // loop state
  always_ff @(posedge clk or negedge rst_n) begin
    logic signed [FRACTION:0] widened;
    logic [PHASE-1:0] step;
    logic signed [4:0] proportional;
    if (!rst_n) begin
      phase <= '0;
      integral <= '0;
      last_data <= 1'b0;
      last_edge <= 1'b0;
      since_step <= '0;
      gear <= 4'd8;
      last_vote <= '0;
      locked <= 1'b0;
      frozen <= 1'b1;
      wake_seen <= 1'b0;
    end else begin
      last_data <= data[31];
      last_edge <= edges[31];
      frozen <= !run || manual;
      wake_seen <= wake_toggle;
      proportional = '0;

      if (run && !manual) begin
        // integral path, tracking only, saturating
        if (locked) begin
          widened = (FRACTION + 1)'(integral) + ((FRACTION + 1)'(vote) <<< gain_shift);
          if (widened > (FRACTION + 1)'(LIMIT)) integral <= LIMIT;
          else if (widened < -(FRACTION + 1)'(LIMIT)) integral <= -LIMIT;
          else integral <= widened[FRACTION-1:0];
        end

        // proportional path: only on votes from words sampled after the last step landed
        if (since_step >= hold && vote != 2'sd0) begin
          since_step <= '0;
          last_vote <= vote;
          if (locked) begin
            proportional = 5'(vote);
          end else if (last_vote != 2'sd0 && vote != last_vote) begin
            // the halving to one code is the tracking step: the loop is locked
            gear <= gear >> 1;
            locked <= gear == 4'd2;
            proportional = (vote > 0) ? signed'({2'b00, gear[3:1]}) : -signed'({2'b00, gear[3:1]});
          end else begin
            proportional = (vote > 0) ? signed'({1'b0, gear}) : -signed'({1'b0, gear});
          end
        end else if (since_step < hold) begin
          since_step <= since_step + 3'd1;
        end
      end

      // phase accumulator: the integral every word, the wake advance once
      step = PHASE'(integral) + {6'(proportional), FRACTION'(0)};
      if (wake_toggle != wake_seen) step = step + wake_advance;
      if (manual) phase <= {manual_code, FRACTION'(0)};
      else phase <= phase + step;
    end
  end

  assign code = phase[PHASE-1:FRACTION];

endmodule
