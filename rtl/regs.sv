// Register block: control, waits and time-outs, status, counts and an override for every lane code.
module regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  addr,
  input  logic        write,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0] wdata,          // bits 30:26 are in no field
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0] rdata,

  // Codes from the logic
  input  logic [5:0]  logic_t0, logic_t1, logic_t2, logic_t3, logic_mtrim,
  input  logic [7:0]  logic_thr,
  input  logic [1:0]  logic_mph,
  input  logic [6:0]  logic_mdly,
  input  logic        logic_medge,
  input  logic [3:0]  logic_agc,
  input  logic [1:0]  logic_dsel,
  input  logic        logic_cal,

  // Codes to the lane
  output logic [5:0]  t0, t1, t2, t3, mtrim,
  output logic [7:0]  thr,
  output logic [1:0]  mph,
  output logic [6:0]  mdly,
  output logic        medge,
  output logic [3:0]  agc,
  output logic [1:0]  dsel,
  output logic        cal,

  // Control
  output logic        restart,            // pulses
  output logic        scan_request,
  output logic        prbs_clear,
  output logic        scan_in_bringup,
  output logic        prbs_mode,
  output logic [15:0] settle_cycles,
  output logic [15:0] change_wait,
  output logic [15:0] agc_wait,
  output logic [9:0]  cal_timeout,
  output logic [23:0] light_timeout,
  output logic [19:0] agc_timeout,
  output logic [11:0] prbs_timeout,
  output logic [25:0] scan_timeout,
  output logic [15:0] scan_words_per_point,
  output logic [3:0]  scan_phase_mask,
  output logic [6:0]  scan_dly_step,
  output logic [7:0]  scan_thr_step,

  // Status
  input  logic        ready,
  input  logic        fail,
  input  logic [3:0]  fail_code,
  input  logic [3:0]  seq_state,
  input  logic        det_sync,
  input  logic        prbs_locked,
  input  logic        prbs_timed_out,
  input  logic        prbs_inverted,
  input  logic [15:0] prbs_errors,
  input  logic [31:0] prbs_words,
  input  logic [4:0]  cal_unbracketed,
  input  logic        cal_busy,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic        agc_busy,
  input  logic        agc_done,
  input  logic        scan_busy,
  input  logic        scan_done,
  input  logic        scan_fail,
  input  logic        scan_start,
  input  logic [6:0]  scan_codes_per_ui,
  input  logic [1:0]  scan_centre_mph,
  input  logic [6:0]  scan_centre_mdly,
  input  logic [6:0]  scan_eye_width,
  input  logic [7:0]  scan_eye_height,
  input  logic        point_valid,
  input  logic [7:0]  point_thr,
  input  logic [1:0]  point_mph,
  input  logic [6:0]  point_mdly,
  input  logic [15:0] point_errors
);

  // ADDRESSES
  localparam logic [7:0] ID             = 8'h00;
  localparam logic [7:0] CONTROL        = 8'h01;
  localparam logic [7:0] STATUS         = 8'h02;
  localparam logic [7:0] FAIL_CODE      = 8'h03;
  localparam logic [7:0] PRBS_ERRORS    = 8'h04;
  localparam logic [7:0] PRBS_WORDS     = 8'h05;
  localparam logic [7:0] SCAN_RESULT    = 8'h06;
  localparam logic [7:0] SCAN_POINT     = 8'h07;
  localparam logic [7:0] SCAN_ERRORS    = 8'h08;
  localparam logic [7:0] SCAN_POINTS    = 8'h09;
  localparam logic [7:0] SCAN_EYE       = 8'h0A;
  localparam logic [7:0] SETTLE_CYCLES  = 8'h10;
  localparam logic [7:0] CHANGE_WAIT    = 8'h11;
  localparam logic [7:0] AGC_WAIT       = 8'h12;
  localparam logic [7:0] CAL_TIMEOUT    = 8'h13;
  localparam logic [7:0] LIGHT_TIMEOUT  = 8'h14;
  localparam logic [7:0] AGC_TIMEOUT    = 8'h15;
  localparam logic [7:0] PRBS_TIMEOUT   = 8'h16;
  localparam logic [7:0] SCAN_TIMEOUT   = 8'h17;
  localparam logic [7:0] SCAN_WORDS     = 8'h18;
  localparam logic [7:0] SCAN_SETTINGS  = 8'h19;
  localparam logic [7:0] CODE_T0        = 8'h20;
  localparam logic [7:0] CODE_T1        = 8'h21;
  localparam logic [7:0] CODE_T2        = 8'h22;
  localparam logic [7:0] CODE_T3        = 8'h23;
  localparam logic [7:0] CODE_MTRIM     = 8'h24;
  localparam logic [7:0] CODE_THR       = 8'h25;
  localparam logic [7:0] CODE_MPH       = 8'h26;
  localparam logic [7:0] CODE_MDLY      = 8'h27;
  localparam logic [7:0] CODE_MEDGE     = 8'h28;
  localparam logic [7:0] CODE_AGC       = 8'h29;
  localparam logic [7:0] CODE_DSEL      = 8'h2A;
  localparam logic [7:0] CODE_CAL       = 8'h2B;

  localparam logic [31:0] ID_VALUE = 32'h4D54_5241;   // "MTRA"

  // Waits cover the slow loops' settling (13.3 us at slow, 10,700 word cycles) with margin,
  // and 16,384 cycles is 20.5 us, beyond the 20 us settling limit of the loops.
  localparam logic [15:0] DEFAULT_WAIT          = 16'd16_384;
  localparam logic [9:0]  DEFAULT_CAL_TIMEOUT   = 10'h3C0;
  localparam logic [23:0] DEFAULT_LIGHT_TIMEOUT = 24'hFF_FFC0;
  localparam logic [19:0] DEFAULT_AGC_TIMEOUT   = 20'hF_FFC0;
  localparam logic [11:0] DEFAULT_PRBS_TIMEOUT  = 12'hFC0;
  localparam logic [25:0] DEFAULT_SCAN_TIMEOUT  = 26'h3FF_FFC0;

  // The settle and change waits and every time-out are kept in steps of 64 cycles, so their
  // bits 5:0 are not stored and read 0. AGC_WAIT stays in cycles because agc_loop counts it.
  localparam int unsigned STEP = 6;
  localparam logic [15:0] DEFAULT_SCAN_WORDS    = 16'd64;
  localparam logic [3:0]  DEFAULT_PHASE_MASK    = 4'b1111;

  logic [15:STEP] settle_steps, change_steps;
  logic [9:STEP]  cal_steps;
  logic [23:STEP] light_steps;
  logic [19:STEP] agc_steps;
  logic [11:STEP] prbs_steps;
  logic [25:STEP] scan_steps;

  assign settle_cycles = {settle_steps, STEP'(0)};
  assign change_wait   = {change_steps, STEP'(0)};
  assign cal_timeout   = {cal_steps, STEP'(0)};
  assign light_timeout = {light_steps, STEP'(0)};
  assign agc_timeout   = {agc_steps, STEP'(0)};
  assign prbs_timeout  = {prbs_steps, STEP'(0)};
  assign scan_timeout  = {scan_steps, STEP'(0)};

  // OVERRIDES
  // One enable and one value per code, so each code either follows the logic or is held.
  logic        override_t0, override_t1, override_t2, override_t3, override_mtrim, override_thr;
  logic        override_mph, override_mdly, override_medge, override_agc, override_dsel, override_cal;
  logic [5:0]  forced_t0, forced_t1, forced_t2, forced_t3, forced_mtrim;
  logic [7:0]  forced_thr;
  logic [1:0]  forced_mph;
  logic [6:0]  forced_mdly;
  logic        forced_medge;
  logic [3:0]  forced_agc;
  logic [1:0]  forced_dsel;
  logic        forced_cal;

  assign t0    = override_t0    ? forced_t0    : logic_t0;
  assign t1    = override_t1    ? forced_t1    : logic_t1;
  assign t2    = override_t2    ? forced_t2    : logic_t2;
  assign t3    = override_t3    ? forced_t3    : logic_t3;
  assign mtrim = override_mtrim ? forced_mtrim : logic_mtrim;
  assign thr   = override_thr   ? forced_thr   : logic_thr;
  assign mph   = override_mph   ? forced_mph   : logic_mph;
  assign mdly  = override_mdly  ? forced_mdly  : logic_mdly;
  assign medge = override_medge ? forced_medge : logic_medge;
  assign agc   = override_agc   ? forced_agc   : logic_agc;
  assign dsel  = override_dsel  ? forced_dsel  : logic_dsel;
  assign cal   = override_cal   ? forced_cal   : logic_cal;

  // WRITES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      restart              <= 1'b0;
      scan_request         <= 1'b0;
      prbs_clear           <= 1'b0;
      scan_in_bringup      <= 1'b0;
      prbs_mode            <= 1'b0;
      settle_steps         <= DEFAULT_WAIT[15:STEP];
      change_steps         <= DEFAULT_WAIT[15:STEP];
      agc_wait             <= DEFAULT_WAIT;
      cal_steps            <= DEFAULT_CAL_TIMEOUT[9:STEP];
      light_steps          <= DEFAULT_LIGHT_TIMEOUT[23:STEP];
      agc_steps            <= DEFAULT_AGC_TIMEOUT[19:STEP];
      prbs_steps           <= DEFAULT_PRBS_TIMEOUT[11:STEP];
      scan_steps           <= DEFAULT_SCAN_TIMEOUT[25:STEP];
      scan_words_per_point <= DEFAULT_SCAN_WORDS;
      scan_phase_mask      <= DEFAULT_PHASE_MASK;
      scan_dly_step        <= 7'd1;
      scan_thr_step        <= 8'd1;
      {override_t0, override_t1, override_t2, override_t3, override_mtrim, override_thr} <= '0;
      {override_mph, override_mdly, override_medge, override_agc, override_dsel, override_cal} <= '0;
      {forced_t0, forced_t1, forced_t2, forced_t3, forced_mtrim} <= '0;
      forced_thr   <= 8'd128;
      forced_mph   <= '0;
      forced_mdly  <= '0;
      forced_medge <= 1'b0;
      forced_agc   <= '0;
      forced_dsel  <= '0;
      forced_cal   <= 1'b0;
    end else begin
      restart      <= 1'b0;
      scan_request <= 1'b0;
      prbs_clear   <= 1'b0;

      if (write)
        case (addr)
          CONTROL: begin
            restart         <= wdata[0];
            scan_request    <= wdata[1];
            prbs_clear      <= wdata[2];
            scan_in_bringup <= wdata[8];
            prbs_mode       <= wdata[9];
          end
          SETTLE_CYCLES: settle_steps         <= wdata[15:STEP];
          CHANGE_WAIT:   change_steps         <= wdata[15:STEP];
          AGC_WAIT:      agc_wait             <= wdata[15:0];
          CAL_TIMEOUT:   cal_steps            <= wdata[9:STEP];
          LIGHT_TIMEOUT: light_steps          <= wdata[23:STEP];
          AGC_TIMEOUT:   agc_steps            <= wdata[19:STEP];
          PRBS_TIMEOUT:  prbs_steps           <= wdata[11:STEP];
          SCAN_TIMEOUT:  scan_steps           <= wdata[25:STEP];
          SCAN_WORDS:    scan_words_per_point <= wdata[15:0];
          SCAN_SETTINGS: {scan_thr_step, scan_dly_step, scan_phase_mask} <= {wdata[23:16], wdata[14:8], wdata[3:0]};
          CODE_T0:       {override_t0, forced_t0}       <= {wdata[31], wdata[21:16]};
          CODE_T1:       {override_t1, forced_t1}       <= {wdata[31], wdata[21:16]};
          CODE_T2:       {override_t2, forced_t2}       <= {wdata[31], wdata[21:16]};
          CODE_T3:       {override_t3, forced_t3}       <= {wdata[31], wdata[21:16]};
          CODE_MTRIM:    {override_mtrim, forced_mtrim} <= {wdata[31], wdata[21:16]};
          CODE_THR:      {override_thr, forced_thr}     <= {wdata[31], wdata[23:16]};
          CODE_MPH:      {override_mph, forced_mph}     <= {wdata[31], wdata[17:16]};
          CODE_MDLY:     {override_mdly, forced_mdly}   <= {wdata[31], wdata[22:16]};
          CODE_MEDGE:    {override_medge, forced_medge} <= {wdata[31], wdata[16]};
          CODE_AGC:      {override_agc, forced_agc}     <= {wdata[31], wdata[19:16]};
          CODE_DSEL:     {override_dsel, forced_dsel}   <= {wdata[31], wdata[17:16]};
          CODE_CAL:      {override_cal, forced_cal}     <= {wdata[31], wdata[16]};
          default: ;
        endcase
    end

  // SCAN POINTS
  // The eye scan's point outputs are valid only with point_valid, so the last point is held here.
  // It has no reset and reads 0 until a scan has streamed its first point.
  logic [17:0] points;        // every point of four phase selects at every code
  logic [7:0]  last_thr;
  logic [1:0]  last_mph;
  logic [6:0]  last_mdly;
  logic [15:0] last_errors;
  logic        have_point;

  always_ff @(posedge clk)
    if (point_valid)
      {last_thr, last_mph, last_mdly, last_errors} <= {point_thr, point_mph, point_mdly, point_errors};

  assign have_point = points != '0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      points <= '0;
    else if (scan_start)
      points <= '0;
    else if (point_valid && points != '1)
      points <= points + 1'b1;

  // READS
  always_comb
    case (addr)
      ID:            rdata = ID_VALUE;
      CONTROL:       rdata = {22'b0, prbs_mode, scan_in_bringup, 8'b0};
      STATUS:        rdata = {3'b0, scan_fail, scan_done, scan_busy, agc_done, agc_busy,
                              cal_fail, cal_done, cal_busy, cal_unbracketed,
                              prbs_inverted, prbs_timed_out, prbs_locked, det_sync,
                              seq_state, fail_code, 2'b0, fail, ready};
      FAIL_CODE:     rdata = {28'b0, fail_code};
      PRBS_ERRORS:   rdata = {16'b0, prbs_errors};
      PRBS_WORDS:    rdata = prbs_words;
      SCAN_RESULT:   rdata = {9'b0, scan_centre_mdly, 6'b0, scan_centre_mph, 1'b0, scan_codes_per_ui};
      SCAN_POINT:    rdata = have_point ? {9'b0, last_mdly, 6'b0, last_mph, last_thr} : '0;
      SCAN_ERRORS:   rdata = have_point ? {16'b0, last_errors} : '0;
      SCAN_POINTS:   rdata = {14'b0, points};
      SCAN_EYE:      rdata = {8'b0, scan_eye_height, 9'b0, scan_eye_width};
      SETTLE_CYCLES: rdata = {16'b0, settle_cycles};
      CHANGE_WAIT:   rdata = {16'b0, change_wait};
      AGC_WAIT:      rdata = {16'b0, agc_wait};
      CAL_TIMEOUT:   rdata = {22'b0, cal_timeout};
      LIGHT_TIMEOUT: rdata = {8'b0, light_timeout};
      AGC_TIMEOUT:   rdata = {12'b0, agc_timeout};
      PRBS_TIMEOUT:  rdata = {20'b0, prbs_timeout};
      SCAN_TIMEOUT:  rdata = {6'b0, scan_timeout};
      SCAN_WORDS:    rdata = {16'b0, scan_words_per_point};
      SCAN_SETTINGS: rdata = {8'b0, scan_thr_step, 1'b0, scan_dly_step, 4'b0, scan_phase_mask};
      CODE_T0:       rdata = {override_t0, 9'b0, forced_t0, 10'b0, t0};
      CODE_T1:       rdata = {override_t1, 9'b0, forced_t1, 10'b0, t1};
      CODE_T2:       rdata = {override_t2, 9'b0, forced_t2, 10'b0, t2};
      CODE_T3:       rdata = {override_t3, 9'b0, forced_t3, 10'b0, t3};
      CODE_MTRIM:    rdata = {override_mtrim, 9'b0, forced_mtrim, 10'b0, mtrim};
      CODE_THR:      rdata = {override_thr, 7'b0, forced_thr, 8'b0, thr};
      CODE_MPH:      rdata = {override_mph, 13'b0, forced_mph, 14'b0, mph};
      CODE_MDLY:     rdata = {override_mdly, 8'b0, forced_mdly, 9'b0, mdly};
      CODE_MEDGE:    rdata = {override_medge, 14'b0, forced_medge, 15'b0, medge};
      CODE_AGC:      rdata = {override_agc, 11'b0, forced_agc, 12'b0, agc};
      CODE_DSEL:     rdata = {override_dsel, 13'b0, forced_dsel, 14'b0, dsel};
      CODE_CAL:      rdata = {override_cal, 14'b0, forced_cal, 15'b0, cal};
      default:       rdata = '0;
    endcase

endmodule
