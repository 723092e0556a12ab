// Top of the METRA lane logic.
module metra_logic (
  input  logic        ck1g6,
  input  logic        rst_n,
  input  logic [15:0] d,
  input  logic [3:0]  m,
  input  logic        det,
  input  logic [7:0]  reg_addr,
  input  logic        reg_write,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata,
  output logic        clk_word,
  output logic [31:0] word,
  output logic [5:0]  t0, t1, t2, t3, mtrim,
  output logic [7:0]  thr,
  output logic [1:0]  mph,
  output logic [6:0]  mdly,
  output logic        medge,
  output logic [3:0]  agc,
  output logic [1:0]  dsel,
  output logic        cal,
  output logic        ready,
  output logic        fail,
  output logic [3:0]  fail_code
);

  localparam logic [7:0] ZERO_THRESHOLD = 8'd128;

  // CLOCKS AND RESETS
  // The word-clock reset is released only after the divider runs, from the ck1g6 reset.
  logic rst_fast_n, rst_word_n;

  reset_sync fast_reset (.clk(ck1g6), .rst_n, .rst_sync_n(rst_fast_n));
  reset_sync word_reset (.clk(clk_word), .rst_n(rst_fast_n), .rst_sync_n(rst_word_n));

  // DATA PATH
  logic [7:0] mword;
  logic       det_sync;

  rx_deser deser (
    .ck1g6, .rst_fast_n, .d, .m, .clk_word, .rst_word_n, .word, .mword
  );

  sync2 det_synchroniser (.clk(clk_word), .rst_n(rst_word_n), .in(det), .out(det_sync));

  // REGISTER OUTPUTS
  logic        restart, scan_request, prbs_clear, scan_in_bringup, prbs_mode;
  logic [15:0] settle_cycles, change_wait, agc_wait;
  logic [11:0] prbs_timeout;
  logic [9:0]  cal_timeout;
  logic [23:0] light_timeout;
  logic [19:0] agc_timeout;
  logic [25:0] scan_timeout;
  logic [15:0] scan_words_per_point;
  logic [3:0]  scan_phase_mask;
  logic [6:0]  scan_dly_step;
  logic [7:0]  scan_thr_step;

  // SEQUENCER
  logic       seq_cal, agc_lowest_gain, light_search;
  logic       cal_start, agc_start, scan_start, prbs_enable;
  logic [3:0] seq_state;

  // STEP RESULTS
  logic        cal_busy, cal_done, cal_fail;
  logic [4:0]  cal_unbracketed;
  logic [5:0]  trim0, trim1, trim2, trim3, trim_mon;
  logic        agc_busy, agc_done;
  logic [3:0]  loop_agc;
  logic [1:0]  loop_dsel;
  logic        prbs_locked, prbs_timed_out, prbs_inverted;
  logic [15:0] prbs_errors;
  logic [31:0] prbs_words;
  logic        scan_busy, scan_done, scan_fail;
  logic [1:0]  scan_mph;
  logic [6:0]  scan_mdly;
  logic        scan_medge;
  logic [7:0]  scan_thr;
  logic [6:0]  codes_per_ui;
  logic [1:0]  centre_mph;
  logic [6:0]  centre_mdly;
  logic [6:0]  eye_width;
  logic [7:0]  eye_height;
  logic        point_valid;
  logic [7:0]  point_thr;
  logic [1:0]  point_mph;
  logic [6:0]  point_mdly;
  logic [15:0] point_errors;

  bringup_seq sequencer (
    .clk(clk_word), .rst_n(rst_word_n),
    .restart, .scan_request, .scan_in_bringup,
    .settle_cycles, .change_wait, .cal_timeout, .light_timeout, .agc_timeout, .prbs_timeout, .scan_timeout,
    .det_sync, .cal_done, .cal_fail, .agc_done, .prbs_locked, .prbs_timed_out, .scan_done, .scan_fail,
    .cal(seq_cal), .agc_lowest_gain, .light_search,
    .cal_start, .agc_start, .scan_start, .prbs_enable,
    .ready, .fail, .fail_code, .state_code(seq_state)
  );

  offset_cal calibration (
    .clk(clk_word), .rst_n(rst_word_n), .start(cal_start), .abort(restart), .word, .mword,
    .busy(cal_busy), .done(cal_done), .fail(cal_fail), .unbracketed(cal_unbracketed),
    .trim0, .trim1, .trim2, .trim3, .trim_mon
  );

  // Light and the lower AGC threshold share the lowest detector level, so the top level is the upper one.
  agc_loop #(.UPPER_DSEL(2'd3), .LOWER_DSEL(2'd0)) gain_loop (
    .clk(clk_word), .rst_n(rst_word_n), .start(agc_start), .abort(restart), .det_sync, .wait_cycles(agc_wait),
    .agc(loop_agc), .dsel(loop_dsel), .busy(agc_busy), .done(agc_done)
  );

  prbs_check prbs_checker (
    .clk(clk_word), .rst_n(rst_word_n), .enable(prbs_enable && !prbs_clear), .abort(restart), .mode(prbs_mode),
    .word, .timeout_words(prbs_timeout),
    .locked(prbs_locked), .timed_out(prbs_timed_out), .inverted(prbs_inverted), .errors(prbs_errors),
    .checked_words(prbs_words)
  );

  eye_scan scan (
    .clk(clk_word), .rst_n(rst_word_n), .start(scan_start), .abort(restart), .word, .mword,
    .words_per_point(scan_words_per_point), .phase_mask(scan_phase_mask), .dly_step(scan_dly_step),
    .thr_step(scan_thr_step),
    .mph(scan_mph), .mdly(scan_mdly), .medge(scan_medge), .thr(scan_thr),
    .busy(scan_busy), .done(scan_done), .fail(scan_fail),
    .codes_per_ui, .centre_mph, .centre_mdly, .eye_width, .eye_height,
    .point_valid, .point_thr, .point_mph, .point_mdly, .point_errors
  );

  // CODES FROM THE LOGIC
  // The monitor threshold is held at zero while its trim is calibrated.
  logic [7:0] logic_thr;
  logic [3:0] logic_agc;
  logic [1:0] logic_dsel;

  assign logic_thr  = seq_cal ? ZERO_THRESHOLD : scan_thr;
  assign logic_agc  = agc_lowest_gain ? 4'b1111 : light_search ? 4'b0000 : loop_agc;
  assign logic_dsel = light_search ? 2'd0 : loop_dsel;

  // REGISTERS
  regs registers (
    .clk(clk_word), .rst_n(rst_word_n),
    .addr(reg_addr), .write(reg_write), .wdata(reg_wdata), .rdata(reg_rdata),
    .logic_t0(trim0), .logic_t1(trim1), .logic_t2(trim2), .logic_t3(trim3), .logic_mtrim(trim_mon),
    .logic_thr, .logic_mph(scan_mph), .logic_mdly(scan_mdly), .logic_medge(scan_medge),
    .logic_agc, .logic_dsel, .logic_cal(seq_cal),
    .t0, .t1, .t2, .t3, .mtrim, .thr, .mph, .mdly, .medge, .agc, .dsel, .cal,
    .restart, .scan_request, .prbs_clear, .scan_in_bringup, .prbs_mode,
    .settle_cycles, .change_wait, .agc_wait, .cal_timeout, .light_timeout, .agc_timeout,
    .prbs_timeout, .scan_timeout, .scan_words_per_point, .scan_phase_mask, .scan_dly_step, .scan_thr_step,
    .ready, .fail, .fail_code, .seq_state, .det_sync,
    .prbs_locked, .prbs_timed_out, .prbs_inverted, .prbs_errors, .prbs_words,
    .cal_unbracketed, .cal_busy, .cal_done, .cal_fail, .agc_busy, .agc_done,
    .scan_busy, .scan_done, .scan_fail, .scan_start,
    .scan_codes_per_ui(codes_per_ui), .scan_centre_mph(centre_mph), .scan_centre_mdly(centre_mdly),
    .scan_eye_width(eye_width), .scan_eye_height(eye_height),
    .point_valid, .point_thr, .point_mph, .point_mdly, .point_errors
  );

endmodule
