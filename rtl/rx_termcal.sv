`timescale 1ns / 1ps

// sweeps the trim codes upward (rising resistance), records the comparator at the end of each
// code's wait and takes the first code above the trip; a sign that never changes means rext is
// open or shorted, and the default code is kept with the fail flag
module rx_termcal (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        cmp,
  input  logic [7:0]  wait_cycles,
  input  logic [3:0]  default_trim,
  input  logic        manual,
  input  logic [3:0]  manual_trim,
  input  logic [3:0]  threshold_low,
  input  logic [3:0]  threshold_middle,
  input  logic [3:0]  threshold_high,
  output logic        busy,
  output logic        calibrated,
  output logic        failed,
  output logic [15:0] signs,
  output logic [3:0]  trim,
  output logic [1:0]  ctle_g
);

  logic       deciding;
  logic [3:0] sweep;
  logic [7:0] waited;
  logic [3:0] first_above;
  logic [3:0] found;
  logic [3:0] applied;

  // first code whose comparator reads 1
  always_comb begin
    first_above = '0;
    for (int k = 15; k >= 0; k--) if (signs[k]) first_above = 4'(k);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy <= 1'b0;
      deciding <= 1'b0;
      calibrated <= 1'b0;
      failed <= 1'b0;
      signs <= '0;
      found <= '0;
      sweep <= '0;
      waited <= '0;
    end else if (deciding) begin
      deciding <= 1'b0;
      busy <= 1'b0;
      calibrated <= 1'b1;
      failed <= signs == '0 || signs == '1;
      found <= first_above;
    end else if (!busy) begin
      if (start) begin
        busy <= 1'b1;
        sweep <= '0;
        waited <= '0;
      end
    end else if (waited < wait_cycles) begin
      waited <= waited + 8'd1;
    end else begin
      waited <= '0;
      signs[sweep] <= cmp;
      if (sweep == 4'd15) deciding <= 1'b1;
      else sweep <= sweep + 4'd1;
    end
  end

  // the code on the pins
  always_comb begin
    if (busy) applied = sweep;
    else if (manual) applied = manual_trim;
    else if (calibrated && !failed) applied = found;
    else applied = default_trim;
  end

  // ctle degeneration code from the trim: the count of thresholds at or below it
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim <= 4'd7;
      ctle_g <= 2'd1;
    end else begin
      trim <= applied;
      ctle_g <= 2'(applied >= threshold_low) + 2'(applied >= threshold_middle)
              + 2'(applied >= threshold_high);
    end
  end

endmodule
