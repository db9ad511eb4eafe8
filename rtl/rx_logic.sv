`timescale 1ns / 1ps

module rx_logic (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        ck2,
  input  logic [7:0]  d,
  input  logic [7:0]  e,
  input  logic        cmp,
  input  logic        idle_req,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic [31:0] word,
  output logic        clk_word,
  output logic [15:0] pi_t,
  output logic [1:0]  pi_s,
  output logic [3:0]  trim,
  output logic [1:0]  ctle_g,
  output logic        en,
  output logic        idle,
  output logic        div_rst,
  output logic        cal_en,
  output logic [7:0]  status
);

  localparam int FRACTION = 12;
  localparam int CONFIG = 24;
  localparam int REPORT = 61;

  // resets; each domain's clock is stopped while rst_n is released
  logic ref_rst_n;
  logic word_rst_n;

  rx_sync ref_reset (.clk(clk_ref), .rst_n(rst_n), .d(1'b1), .q(ref_rst_n));
  rx_sync word_reset (.clk(clk_word), .rst_n(rst_n), .d(1'b1), .q(word_rst_n));

  // registers
  logic        idle_bit;
  logic        freeze;
  logic        manual_code_enable;
  logic        manual_trim_enable;
  logic        recalibrate;
  logic [5:0]  manual_code;
  logic [3:0]  manual_trim;
  logic [15:0] bias_wait;
  logic [7:0]  cal_wait;
  logic [15:0] clock_timeout;
  logic [15:0] lock_timeout;
  logic [2:0]  hold;
  logic [3:0]  dead_band;
  logic [3:0]  gain_shift;
  logic [5:0]  align_window;
  logic [3:0]  default_trim;
  logic [3:0]  threshold_low;
  logic [3:0]  threshold_middle;
  logic [3:0]  threshold_high;

  // sequencer
  logic        idle_pin;
  logic        cal_start;
  logic        cal_busy;
  logic        calibrated;
  logic        cal_failed;
  logic [15:0] signs;
  logic        gate_en;
  logic        seq_run;
  logic        align_request;
  logic        reseed;
  logic        wake_toggle;
  logic [FRACTION+5:0] wake_advance;
  logic        clock_missing;
  logic        misaligned;
  logic [5:0]  timeouts;
  logic [3:0]  state;
  logic [2:0]  phase;
  logic [15:0] lock_words;

  // clk_word domain
  logic        clk_raw;
  logic        heartbeat;
  logic        word_heartbeat;
  logic [31:0] data;
  logic [31:0] edges;
  logic        run;
  logic        align_go;
  logic        reseed_word;
  logic [CONFIG-1:0] settings;
  logic        word_manual;
  logic [5:0]  word_manual_code;
  logic [2:0]  word_hold;
  logic [3:0]  word_dead_band;
  logic [3:0]  word_gain_shift;
  logic [5:0]  word_window;
  logic [5:0]  code;
  logic signed [FRACTION-1:0] integral;
  logic        locked;
  logic        frozen;
  logic        align_done;
  logic        align_miss;
  logic        synced;
  logic [5:0]  word_errors;
  logic [31:0] total_errors;

  // reports of the clk_word domain, as seen on clk_ref
  logic [REPORT-1:0] report;
  logic [5:0]  ref_code;
  logic [FRACTION-1:0] ref_integral;
  logic        ref_locked;
  logic        ref_frozen;
  logic        ref_align_done;
  logic        ref_align_miss;
  logic        ref_synced;
  logic [31:0] ref_errors;
  logic [5:0]  ref_word_errors;

  rx_regs regs (
    .clk(clk_ref), .rst_n(ref_rst_n), .psel(psel), .penable(penable), .pwrite(pwrite),
    .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready),
    .idle_request(idle_bit), .freeze(freeze), .manual_code_enable(manual_code_enable),
    .manual_trim_enable(manual_trim_enable), .recalibrate(recalibrate),
    .manual_code(manual_code), .manual_trim(manual_trim), .bias_wait(bias_wait),
    .cal_wait(cal_wait), .clock_timeout(clock_timeout), .lock_timeout(lock_timeout),
    .hold(hold), .dead_band(dead_band), .gain_shift(gain_shift), .align_window(align_window),
    .default_trim(default_trim), .threshold_low(threshold_low),
    .threshold_middle(threshold_middle), .threshold_high(threshold_high),
    .status(status), .state(state), .timeouts(timeouts), .synced(ref_synced),
    .calibrated(calibrated), .frozen(ref_frozen), .code(ref_code), .trim(trim), .ctle_g(ctle_g),
    .signs(signs), .integral(ref_integral), .total_errors(ref_errors),
    .word_errors(ref_word_errors),
    .wake_advance(wake_advance), .lock_words(lock_words)
  );

  rx_sync idle_sync (.clk(clk_ref), .rst_n(ref_rst_n), .d(idle_req), .q(idle_pin));

  rx_seq #(.FRACTION(FRACTION)) sequencer (
    .clk(clk_ref), .rst_n(ref_rst_n), .idle_request(idle_pin || idle_bit),
    .recalibrate(recalibrate), .bias_wait(bias_wait), .clock_timeout(clock_timeout),
    .lock_timeout(lock_timeout), .cal_busy(cal_busy), .ck2_heartbeat(heartbeat),
    .word_heartbeat(word_heartbeat), .frozen(ref_frozen), .locked(ref_locked),
    .align_done(ref_align_done), .align_miss(ref_align_miss), .integral(ref_integral),
    .en(en), .idle(idle), .div_rst(div_rst), .cal_en(cal_en), .cal_start(cal_start),
    .gate_en(gate_en), .cdr_run(seq_run), .align_request(align_request), .reseed(reseed),
    .wake_toggle(wake_toggle), .wake_advance(wake_advance), .clock_missing(clock_missing),
    .misaligned(misaligned), .timeouts(timeouts), .state(state), .phase(phase),
    .lock_words(lock_words)
  );

  rx_termcal termcal (
    .clk(clk_ref), .rst_n(ref_rst_n), .start(cal_start), .cmp(cmp), .wait_cycles(cal_wait),
    .default_trim(default_trim), .manual(manual_trim_enable), .manual_trim(manual_trim),
    .threshold_low(threshold_low), .threshold_middle(threshold_middle),
    .threshold_high(threshold_high), .busy(cal_busy), .calibrated(calibrated),
    .failed(cal_failed), .signs(signs), .trim(trim), .ctle_g(ctle_g)
  );

  assign status = {phase, idle, misaligned, clock_missing, cal_failed, ref_locked};

  // ck2 side
  rx_gearbox gearbox (
    .ck2(ck2), .rst_n(rst_n), .d(d), .e(e), .clk_word(clk_word), .word_rst_n(word_rst_n),
    .clk_raw(clk_raw), .heartbeat(heartbeat), .word_heartbeat(word_heartbeat), .data(data),
    .edges(edges)
  );

  rx_clkgate gate (.ck2(ck2), .rst_n(rst_n), .clk_raw(clk_raw), .enable(gate_en),
                   .clk_word(clk_word));

  assign word = data;

  // clk_ref to clk_word
  rx_sync run_sync (.clk(clk_word), .rst_n(word_rst_n), .d(seq_run && !freeze), .q(run));
  rx_sync align_sync (.clk(clk_word), .rst_n(word_rst_n), .d(align_request), .q(align_go));
  rx_sync reseed_sync (.clk(clk_word), .rst_n(word_rst_n), .d(reseed), .q(reseed_word));

  rx_handoff #(.WIDTH(CONFIG), .RESET({1'b0, 6'd0, 3'd3, 4'd4, 4'd4, 6'd16})) settings_handoff (
    .source_clk(clk_ref), .source_rst_n(ref_rst_n),
    .source_data({manual_code_enable, manual_code, hold, dead_band, gain_shift, align_window}),
    .sink_clk(clk_word), .sink_rst_n(word_rst_n), .sink_data(settings)
  );

  assign {word_manual, word_manual_code, word_hold, word_dead_band, word_gain_shift,
          word_window} = settings;

  // clk_word domain
  rx_cdr #(.FRACTION(FRACTION)) cdr (
    .clk(clk_word), .rst_n(word_rst_n), .data(data), .edges(edges), .run(run),
    .hold(word_hold), .dead_band(word_dead_band), .gain_shift(word_gain_shift),
    .manual(word_manual), .manual_code(word_manual_code), .wake_toggle(wake_toggle),
    .wake_advance(wake_advance), .code(code), .integral(integral), .locked(locked),
    .frozen(frozen)
  );

  rx_pi_dec decoder (.clk(clk_word), .rst_n(word_rst_n), .code(code), .pi_t(pi_t),
                     .pi_s(pi_s));

  rx_align align (
    .clk(clk_word), .rst_n(word_rst_n), .data(data), .edges(edges), .request(align_go),
    .window(word_window), .done(align_done), .miss(align_miss)
  );

  rx_prbs7_chk prbs_checker (
    .clk(clk_word), .rst_n(word_rst_n), .data(data), .reseed(reseed_word), .synced(synced),
    .word_errors(word_errors), .total_errors(total_errors)
  );

  // clk_word to clk_ref
  rx_handoff #(.WIDTH(REPORT)) report_handoff (
    .source_clk(clk_word), .source_rst_n(word_rst_n),
    .source_data({code, integral, locked, frozen, align_done, align_miss, synced, total_errors,
                  word_errors}),
    .sink_clk(clk_ref), .sink_rst_n(ref_rst_n), .sink_data(report)
  );

  assign {ref_code, ref_integral, ref_locked, ref_frozen, ref_align_done, ref_align_miss,
          ref_synced, ref_errors, ref_word_errors} = report;

endmodule
