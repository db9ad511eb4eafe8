`timescale 1ns / 1ps

// transmitter impedance calibration: the pull-up code searched against rext (phase 0), then the
// pull-down code against a copy of the calibrated pull-up (phase 1). Each search starts at its
// default code and holds each code wait_cycles + 1 clocks; it reads cmp on the last clock
// (1: the leg is strong enough) and steps the code up on 0 and down on 1. It ends at the first
// reversal on the weakest code that read 1. Code 15 still reading 0, or code 0 still reading 1,
// with no reversal: rext open or shorted, so the default code and the failed flag. A step beyond
// max_steps: the default code and timed_out. cmp is the replica's clocked comparator on clk.
module tx_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       cmp,
  input  logic [7:0] wait_cycles,
  input  logic [7:0] max_steps,
  input  logic [3:0] default_up,
  input  logic [3:0] default_dn,
  output logic       busy,
  output logic       done,
  output logic       phase,
  output logic       up_failed,
  output logic       dn_failed,
  output logic       timed_out,
  output logic [3:0] up_code,
  output logic [3:0] dn_code
);

  // the codes before the first calibration, until the registers' defaults reach them a clock
  // after reset: tx_regs' reset defaults
  localparam logic [3:0] RESET_CODE = 4'd8;

  logic       sign;
  logic       first;
  logic       last_sign;
  // clocks left of a code's hold and steps left of a search, counted down to a zero test: a
  // shorter path at ck2 than a comparison with the registers; each is loaded from its register
  // when its count starts
  logic [7:0] hold;
  logic [7:0] steps_left;
  logic [3:0] code;
  logic [3:0] fallback;
  logic       reversal;
  logic       stuck;
  logic [3:0] found;

  // the sign the search reads: 1 when the leg under calibration is strong enough
  assign sign = cmp;

  assign code = phase ? dn_code : up_code;
  assign fallback = phase ? default_dn : default_up;
  assign reversal = !first && sign != last_sign;
  assign stuck = sign ? code == 4'd0 : code == 4'd15;
  // at a reversal the weakest code that read 1: this one coming up, the one before coming down
  assign found = sign ? code : code + 4'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy <= 1'b0;
      done <= 1'b0;
      phase <= 1'b0;
      up_failed <= 1'b0;
      dn_failed <= 1'b0;
      timed_out <= 1'b0;
      up_code <= RESET_CODE;
      dn_code <= RESET_CODE;
      first <= 1'b1;
      last_sign <= 1'b0;
      hold <= '0;
      steps_left <= '0;
    end else if (!busy) begin
      if (start) begin
        busy <= 1'b1;
        done <= 1'b0;
        phase <= 1'b0;
        up_failed <= 1'b0;
        dn_failed <= 1'b0;
        timed_out <= 1'b0;
        up_code <= default_up;
        dn_code <= default_dn;
        first <= 1'b1;
        hold <= wait_cycles;
        steps_left <= max_steps;
      end else if (!done) begin
        // not yet calibrated: the registers' defaults drive the legs
        up_code <= default_up;
        dn_code <= default_dn;
      end
    end else if (hold != '0) begin
      hold <= hold - 8'd1;
    end else begin
      hold <= wait_cycles;
      if (reversal || stuck || steps_left == '0) begin
        // this search ends; the pull-down search follows the pull-up's. A rail reached with
        // no reversal is a failure even where the steps have run out too
        if (phase) dn_code <= reversal ? found : fallback;
        else up_code <= reversal ? found : fallback;
        if (!reversal && stuck) begin
          if (phase) dn_failed <= 1'b1;
          else up_failed <= 1'b1;
        end else if (!reversal) begin
          timed_out <= 1'b1;
        end
        first <= 1'b1;
        steps_left <= max_steps;
        if (phase) begin
          busy <= 1'b0;
          done <= 1'b1;
          phase <= 1'b0;
        end else begin
          phase <= 1'b1;
        end
      end else begin
        first <= 1'b0;
        last_sign <= sign;
        steps_left <= steps_left - 8'd1;
        if (phase) dn_code <= sign ? dn_code - 4'd1 : dn_code + 4'd1;
        else up_code <= sign ? up_code - 4'd1 : up_code + 4'd1;
      end
    end
  end

endmodule
