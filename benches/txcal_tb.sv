`timescale 1ns / 1ps

// tx_cal on a table of the comparator's decisions: up[code] in phase 0, dn[code] in phase 1,
// the pull-down's table taken against the pull-up code dn_for. With +up_only it stops when the
// pull-up search ends. Prints every read (phase, code, cmp) and the results.
module txcal_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        cmp;
  logic [15:0] up_table;
  logic [15:0] dn_table;
  logic [3:0]  dn_for;
  logic        up_only;
  logic [7:0]  wait_cycles;
  logic [7:0]  max_steps;
  logic [3:0]  default_up;
  logic [3:0]  default_dn;
  logic        busy;
  logic        done;
  logic        phase;
  logic        up_failed;
  logic        dn_failed;
  logic        timed_out;
  logic [3:0]  up_code;
  logic [3:0]  dn_code;
  int          held = 0;
  int          limit;
  logic        was_read = 1'b0;
  logic        was_busy = 1'b0;
  logic [8:0]  was_codes = '0;

  tx_cal dut (
    .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp), .wait_cycles(wait_cycles),
    .max_steps(max_steps), .default_up(default_up), .default_dn(default_dn), .busy(busy),
    .done(done), .phase(phase), .up_failed(up_failed), .dn_failed(dn_failed),
    .timed_out(timed_out), .up_code(up_code), .dn_code(dn_code)
  );

  // ck2, 2 GHz, on which tx_logic runs tx_cal; on a table the period does not matter
  always #0.25 clk = ~clk;

  // the comparator's decision on the codes at the replica's pins
  assign #0.05 cmp = phase ? dn_table[dn_code] : up_table[up_code];

  initial begin
    if (!$value$plusargs("up=%b", up_table) || !$value$plusargs("dn=%b", dn_table)
        || !$value$plusargs("dn_for=%d", dn_for) || !$value$plusargs("up_only=%d", up_only)
        || !$value$plusargs("wait=%d", wait_cycles)
        || !$value$plusargs("max_steps=%d", max_steps)
        || !$value$plusargs("default_up=%d", default_up)
        || !$value$plusargs("default_dn=%d", default_dn)) begin
      $display("error: a plusarg is missing");
      $fatal(1);
    end
    // each search reads at most max_steps + 1 codes of wait + 1 clocks
    limit = 2 * (int'(max_steps) + 2) * (int'(wait_cycles) + 1) + 20;
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    if (up_only) wait (phase || done);
    else wait (done);
    repeat (2) @(posedge clk);
    #0.1;
    $display("busy = %0d", busy);
    $display("done = %0d", done);
    $display("up_code = %0d", up_code);
    $display("dn_code = %0d", dn_code);
    $display("up_failed = %0d", up_failed);
    $display("dn_failed = %0d", dn_failed);
    $display("timed_out = %0d", timed_out);
    $finish;
  end

  // every read, on the clock edge where tx_cal reads cmp: the (wait + 1)-th of a code's hold;
  // codes or phase that change after any other edge of a search are an error
  always @(posedge clk) begin
    if ({phase, up_code, dn_code} != was_codes && was_busy && !was_read) begin
      $display("error: code changed within its hold at %0t", $time);
      $fatal(1);
    end
    was_codes = {phase, up_code, dn_code};
    was_busy = busy;
    was_read = 1'b0;
    if (busy) begin
      held = held + 1;
      if (held == int'(wait_cycles) + 1) begin
        $display("read %0d %0d %0d", phase, phase ? dn_code : up_code, cmp);
        held = 0;
        was_read = 1'b1;
      end
      if (phase && up_code != dn_for && !up_only) begin
        $display("error: pull-down searched against pull-up code %0d, its table's is %0d",
                 up_code, dn_for);
        $fatal(1);
      end
    end
    limit = limit - 1;
    if (limit < 0) begin
      $display("error: calibration did not finish");
      $fatal(1);
    end
  end

endmodule
