`timescale 1ps / 1ps

// rx_logic as one ngspice d_cosim instance (Icarus): one input and one output vector, which
// d_cosim maps most significant bit first in the netlist's order. The wrapper holds the power-on
// reset, writes the registers the closed-loop run needs through the register port (as the logic
// bench's release case does on the model), leaves manual mode once the word domain holds the
// manual code (the loop, frozen until the sequencer's acquisition, starts from it), writes a
// record of every word clock to words.txt and the sequencer's states to states.txt, and raises
// done AFTER_WORDS word clocks after lock.
module rx_cosim #(
  parameter int START_CODE = 0,    // the manual code the loop is released from
  parameter int TRIM = 7,          // manual trim: the logic's trim on the model at the corner
  parameter int BIAS_WAIT = 2,     // the bias is on from the operating point: no 16-cycle wait
  parameter int CAL_WAIT = 0,      // the sweep's result is overridden by the manual trim
  parameter int ALIGN_WINDOW = 4,  // words of the alignment check (16 at reset)
  parameter int RESET_CYCLES = 4,  // clk_ref cycles of power-on reset
  parameter int AFTER_WORDS = 10   // word clocks recorded after lock before done
) (in, out);
  input wire [18:0] in;
  output reg [28:0] out;

  // register addresses and the sequencer's acquisition state (rx_regs, rx_seq)
  localparam logic [5:0] CONTROL = 6'h00;
  localparam logic [5:0] WAITS = 6'h1C;
  localparam logic [5:0] LOOP = 6'h24;

  wire        clk_ref = in[18];
  wire        ck2 = in[17];
  wire        cmp = in[16];
  wire [7:0]  d = in[15:8];
  wire [7:0]  e = in[7:0];

  reg         rst_n;
  reg         psel;
  reg         penable;
  reg         pwrite;
  reg  [5:0]  paddr;
  reg  [31:0] pwdata;
  reg         done;
  wire [31:0] prdata;
  wire        pready;
  wire [31:0] word;
  wire        clk_word;
  wire [15:0] pi_t;
  wire [1:0]  pi_s;
  wire [3:0]  trim;
  wire [1:0]  ctle_g;
  wire        en;
  wire        idle;
  wire        div_rst;
  wire        cal_en;
  wire [7:0]  status;

  rx_logic dut (
    .clk_ref(clk_ref), .rst_n(rst_n), .ck2(ck2), .d(d), .e(e), .cmp(cmp), .idle_req(1'b0),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .word(word), .clk_word(clk_word), .pi_t(pi_t),
    .pi_s(pi_s), .trim(trim), .ctle_g(ctle_g), .en(en), .idle(idle), .div_rst(div_rst),
    .cal_en(cal_en), .status(status)
  );

  always @* out = {done, en, idle, div_rst, cal_en, trim, ctle_g, pi_s, pi_t};

  // one register write, as the cocotb bench makes it: setup on one clk_ref edge, enable on the next
  task automatic write(input logic [5:0] address, input logic [31:0] value);
    @(posedge clk_ref);
    psel <= 1'b1;
    pwrite <= 1'b1;
    paddr <= address;
    pwdata <= value;
    @(posedge clk_ref);
    penable <= 1'b1;
    @(posedge clk_ref);
    psel <= 1'b0;
    penable <= 1'b0;
    pwrite <= 1'b0;
  endtask

  // control: manual trim always; manual code until acquisition
  function automatic logic [31:0] control(input logic manual_code);
    return {12'd0, 4'(TRIM), 2'd0, 6'(START_CODE), 3'd0, 1'b0, 1'b1, manual_code, 2'b00};
  endfunction

  initial begin
    rst_n = 1'b0;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
    paddr = '0;
    pwdata = '0;
    repeat (RESET_CYCLES) @(posedge clk_ref);
    rst_n <= 1'b1;
    wait (dut.ref_rst_n);
    write(WAITS, {8'd0, 8'(CAL_WAIT), 16'(BIAS_WAIT)});
    // hold 4, dead band 8 and gain shift 3 as at reset; the alignment window shortened
    write(LOOP, {14'd0, 6'(ALIGN_WINDOW), 4'd3, 4'd8, 1'b0, 3'd4});
    write(CONTROL, control(1'b1));
    wait (dut.word_manual && dut.code == 6'(START_CODE));
    write(CONTROL, control(1'b0));
  end

  // a record a word clock, read before the edge: the code register, manual and run as the CDR
  // takes them, locked, the sequencer's state, the word and its edge samples as the CDR and the
  // checker take them at this edge, and the checker's state (synchronised, the word's errors
  // against its expectation, a re-seed due)
  integer record;
  integer after;
  initial begin
    record = $fopen("words.txt", "w");
    $fwrite(record, "# time_ps code manual run locked state word edges synced errors reseed\n");
    after = -1;
    done = 1'b0;
  end

  always @(posedge clk_word) begin
    $fwrite(record, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n", $time, dut.code,
            dut.word_manual, dut.run, dut.locked, dut.sequencer.current, word, dut.edges,
            dut.prbs_checker.synced, dut.prbs_checker.errors,
            dut.reseed_word != dut.prbs_checker.reseed_seen);
    $fflush(record);
    if (after < 0 && dut.locked) after = 0;
    else if (after >= 0) after = after + 1;
    if (after >= AFTER_WORDS) done <= 1'b1;
  end

  // the sequencer's progress, in states.txt as the run goes
  integer states;
  logic [3:0] state_seen = 4'd0;
  initial states = $fopen("states.txt", "w");
  always @(posedge clk_ref) begin
    if (dut.sequencer.current != state_seen) begin
      $fwrite(states, "state %0d at %0d ps\n", dut.sequencer.current, $time);
      $fflush(states);
    end
    state_seen <= dut.sequencer.current;
  end

endmodule
