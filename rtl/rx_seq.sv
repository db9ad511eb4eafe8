`timescale 1ns / 1ps

// bring-up and idle sequencer on clk_ref; every wait ends in a time-out flag
module rx_seq #(
  parameter int FRACTION = 12
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                idle_request,
  input  logic                recalibrate,
  input  logic [15:0]         bias_wait,
  input  logic [15:0]         clock_timeout,
  input  logic [15:0]         lock_timeout,
  input  logic                cal_busy,
  input  logic                ck2_heartbeat,
  input  logic                word_heartbeat,
  input  logic                frozen,
  input  logic                locked,
  input  logic                align_done,
  input  logic                align_miss,
  input  logic signed [FRACTION-1:0] integral,
  output logic                en,
  output logic                idle,
  output logic                div_rst,
  output logic                cal_en,
  output logic                cal_start,
  output logic                gate_en,
  output logic                cdr_run,
  output logic                align_request,
  output logic                reseed,
  output logic                wake_toggle,
  output logic [FRACTION+5:0] wake_advance,
  output logic                clock_missing,
  output logic                misaligned,
  output logic [5:0]          timeouts,
  output logic [3:0]          state,
  output logic [2:0]          phase,
  output logic [15:0]         lock_words
);

  typedef enum logic [3:0] {
    RESET, BIAS, CALIBRATE, CLOCKS, GATE, ALIGN, ACQUIRE, TRACK,
    FREEZE, CLOSE, SLEEP, WAKE_BIAS, WAKE_CLOCKS, WAKE_ALIGN, FAULT
  } state_t;

  // time-out bits
  localparam int CAL = 0;
  localparam int GATE_OPEN = 1;
  localparam int ALIGNMENT = 2;
  localparam int LOCK = 3;
  localparam int FREEZING = 4;

  state_t      current;
  logic [15:0] count;
  logic [1:0]  ck2_toggles;
  logic [1:0]  word_toggles;
  logic        ck2_level;
  logic        word_level;
  logic        ck2_last;
  logic        word_last;
  logic        clocks_on;

  rx_sync ck2_sync (.clk(clk), .rst_n(rst_n), .d(ck2_heartbeat), .q(ck2_level));
  rx_sync word_sync (.clk(clk), .rst_n(rst_n), .d(word_heartbeat), .q(word_level));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      current <= RESET;
      count <= '0;
      ck2_last <= 1'b0;
      word_last <= 1'b0;
      ck2_toggles <= '0;
      word_toggles <= '0;
      en <= 1'b1;
      idle <= 1'b1;
      div_rst <= 1'b1;
      cal_en <= 1'b0;
      cal_start <= 1'b0;
      gate_en <= 1'b0;
      cdr_run <= 1'b0;
      align_request <= 1'b0;
      reseed <= 1'b0;
      wake_toggle <= 1'b0;
      wake_advance <= '0;
      clock_missing <= 1'b0;
      misaligned <= 1'b0;
      timeouts <= '0;
      clocks_on <= 1'b0;
      lock_words <= '0;
    end else begin
      ck2_last <= ck2_level;
      word_last <= word_level;
      count <= count + 16'd1;
      cal_start <= 1'b0;

      // clock toggles seen, counted from each state's entry
      if (ck2_level != ck2_last && ck2_toggles != 2'd3) ck2_toggles <= ck2_toggles + 2'd1;
      if (word_level != word_last && word_toggles != 2'd3) word_toggles <= word_toggles + 2'd1;

      // the frozen integral advances the phase once a word time while the word clock is gated
      if (!gate_en && clocks_on) wake_advance <= wake_advance + (FRACTION + 6)'(integral);

      case (current)
        RESET: begin
          count <= '0;
          current <= BIAS;
        end

        BIAS: begin
          en <= 1'b1;
          if (count >= bias_wait) begin
            count <= '0;
            cal_en <= 1'b1;
            cal_start <= 1'b1;
            current <= CALIBRATE;
          end
        end

        CALIBRATE: begin
          if (count >= 16'd2 && !cal_busy) begin
            cal_en <= 1'b0;
            count <= '0;
            if (clocks_on) begin
              current <= TRACK;
            end else begin
              idle <= 1'b0;
              div_rst <= 1'b0;
              ck2_toggles <= '0;
              current <= CLOCKS;
            end
          end else if (count >= clock_timeout) begin
            timeouts[CAL] <= 1'b1;
          end
        end

        CLOCKS: begin
          if (ck2_toggles == 2'd3) begin
            count <= '0;
            gate_en <= 1'b1;
            clocks_on <= 1'b1;
            word_toggles <= '0;
            current <= GATE;
          end else if (count >= clock_timeout) begin
            clock_missing <= 1'b1;
            current <= FAULT;
          end
        end

        GATE: begin
          if (word_toggles == 2'd3) begin
            count <= '0;
            align_request <= 1'b1;
            current <= ALIGN;
          end else if (count >= clock_timeout) begin
            timeouts[GATE_OPEN] <= 1'b1;
            current <= FAULT;
          end
        end

        ALIGN: begin
          if (align_done) begin
            count <= '0;
            align_request <= 1'b0;
            misaligned <= align_miss;
            cdr_run <= 1'b1;
            current <= ACQUIRE;
          end else if (count >= clock_timeout) begin
            timeouts[ALIGNMENT] <= 1'b1;
            align_request <= 1'b0;
            cdr_run <= 1'b1;
            current <= ACQUIRE;
          end
        end

        ACQUIRE: begin
          if (locked) begin
            lock_words <= count;
            reseed <= ~reseed;
            current <= TRACK;
          end else if (count >= lock_timeout) begin
            timeouts[LOCK] <= 1'b1;
          end
        end

        TRACK: begin
          count <= '0;
          if (idle_request) begin
            cdr_run <= 1'b0;
            current <= FREEZE;
          end else if (recalibrate) begin
            cal_en <= 1'b1;
            cal_start <= 1'b1;
            current <= CALIBRATE;
          end
        end

        // the integral is read only once the loop is seen frozen
        FREEZE: begin
          if (frozen || count >= clock_timeout) begin
            if (!frozen) timeouts[FREEZING] <= 1'b1;
            count <= '0;
            gate_en <= 1'b0;
            wake_advance <= '0;
            current <= CLOSE;
          end
        end

        CLOSE: begin
          if (count >= 16'd4) begin
            en <= 1'b0;
            idle <= 1'b1;
            div_rst <= 1'b1;
            current <= SLEEP;
          end
        end

        SLEEP: begin
          count <= '0;
          if (!idle_request) begin
            en <= 1'b1;
            current <= WAKE_BIAS;
          end
        end

        WAKE_BIAS: begin
          if (count >= bias_wait) begin
            count <= '0;
            idle <= 1'b0;
            div_rst <= 1'b0;
            ck2_toggles <= '0;
            current <= WAKE_CLOCKS;
          end
        end

        // the advance and its toggle change while the word clock is still gated
        WAKE_CLOCKS: begin
          if (ck2_toggles == 2'd3) begin
            count <= '0;
            gate_en <= 1'b1;
            wake_toggle <= ~wake_toggle;
            cdr_run <= 1'b1;
            reseed <= ~reseed;
            align_request <= 1'b1;
            current <= WAKE_ALIGN;
          end else if (count >= clock_timeout) begin
            clock_missing <= 1'b1;
            current <= FAULT;
          end
        end

        WAKE_ALIGN: begin
          if (align_done || count >= clock_timeout) begin
            if (!align_done) timeouts[ALIGNMENT] <= 1'b1;
            misaligned <= align_done && align_miss;
            align_request <= 1'b0;
            current <= TRACK;
          end
        end

        FAULT: begin
          count <= '0;
          idle <= 1'b1;
          div_rst <= 1'b1;
          gate_en <= 1'b0;
          cdr_run <= 1'b0;
          clocks_on <= 1'b0;
          if (recalibrate) begin
            clock_missing <= 1'b0;
            timeouts <= '0;
            current <= BIAS;
          end
        end

        default: current <= FAULT;
      endcase
    end
  end

  assign state = current;

  always_comb begin
    case (current)
      RESET, BIAS: phase = 3'd0;
      CALIBRATE: phase = 3'd1;
      CLOCKS, GATE: phase = 3'd2;
      ALIGN: phase = 3'd3;
      ACQUIRE: phase = 3'd4;
      TRACK: phase = 3'd5;
      FREEZE, CLOSE, SLEEP, WAKE_BIAS, WAKE_CLOCKS, WAKE_ALIGN: phase = 3'd6;
      default: phase = 3'd7;
    endcase
  end

endmodule
