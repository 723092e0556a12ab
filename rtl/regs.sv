// Register block: control, wait and time-out codes, status, counts and an override for every lane code.
module regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  addr,
  input  logic        write,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0] wdata,          // some bits are in no field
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

  // Control, every wait and time-out as n for 2^n cycles
  output logic        restart,            // pulses
  output logic        scan_request,
  output logic        prbs_clear,
  output logic        scan_in_bringup,
  output logic        prbs_mode,
  output logic [4:0]  settle_code,
  output logic [4:0]  change_code,
  output logic [4:0]  agc_wait_code,
  output logic [4:0]  cal_timeout_code,
  output logic [4:0]  light_timeout_code,
  output logic [4:0]  agc_timeout_code,
  output logic [4:0]  scan_timeout_code,
  output logic [3:0]  prbs_timeout_code,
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
  input  logic [11:0] prbs_errors,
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
  localparam logic [7:0] ID            = 8'h00;
  localparam logic [7:0] CONTROL       = 8'h01;
  localparam logic [7:0] STATUS        = 8'h02;
  localparam logic [7:0] PRBS_ERRORS   = 8'h03;
  localparam logic [7:0] PRBS_WORDS    = 8'h04;
  localparam logic [7:0] SCAN_RESULT   = 8'h05;
  localparam logic [7:0] SCAN_POINT    = 8'h06;
  localparam logic [7:0] SCAN_ERRORS   = 8'h07;
  localparam logic [7:0] SCAN_POINTS   = 8'h08;
  localparam logic [7:0] WAITS         = 8'h10;
  localparam logic [7:0] TIMEOUTS      = 8'h11;
  localparam logic [7:0] SCAN_SETTINGS = 8'h12;
  localparam logic [7:0] OVERRIDE      = 8'h18;
  localparam logic [7:0] TRIMS         = 8'h19;
  localparam logic [7:0] CODES         = 8'h1A;

  localparam logic [31:0] ID_VALUE = 32'h4D54_5241;   // "MTRA"

  // DEFAULTS
  // 2^14 cycles is 20.5 us, beyond the loops' 20 us settling limit and the 13.3 us they take at slow.
  localparam logic [4:0] DEFAULT_WAIT          = 5'd14;
  localparam logic [4:0] DEFAULT_CAL_TIMEOUT   = 5'd10;
  localparam logic [4:0] DEFAULT_LIGHT_TIMEOUT = 5'd24;
  localparam logic [4:0] DEFAULT_AGC_TIMEOUT   = 5'd20;
  localparam logic [4:0] DEFAULT_SCAN_TIMEOUT  = 5'd26;
  localparam logic [3:0] DEFAULT_PRBS_TIMEOUT  = 4'd12;
  localparam logic [3:0] DEFAULT_SCAN_WORDS    = 4'd6;
  localparam logic [3:0] DEFAULT_PHASE_MASK    = 4'b1111;

  // Scan words and steps are powers of two too
  logic [3:0] scan_words_code;
  logic [2:0] scan_dly_code, scan_thr_code;

  assign scan_words_per_point = 16'(1) << scan_words_code;
  assign scan_dly_step        = 7'(1) << scan_dly_code;
  assign scan_thr_step        = 8'(1) << scan_thr_code;

  // OVERRIDES
  // Bit k of OVERRIDE holds lane code k in the order t0, t1, t2, t3, mtrim, thr, mph, mdly, medge,
  // agc, dsel, cal. TRIMS and CODES take the forced values and read back the codes on the lane's
  // port, so the forced values need no reset and reach the lane only through a set override bit.
  logic [11:0] override;
  logic [29:0] forced_trims;      // t0 in bits 5:0 up to mtrim in 29:24
  logic [24:0] forced_codes;      // thr, mph, mdly, medge, agc, dsel and cal from bit 0 up
  logic [29:0] lane_trims;
  logic [24:0] lane_codes;

  assign t0    = override[0]  ? forced_trims[5:0]   : logic_t0;
  assign t1    = override[1]  ? forced_trims[11:6]  : logic_t1;
  assign t2    = override[2]  ? forced_trims[17:12] : logic_t2;
  assign t3    = override[3]  ? forced_trims[23:18] : logic_t3;
  assign mtrim = override[4]  ? forced_trims[29:24] : logic_mtrim;
  assign thr   = override[5]  ? forced_codes[7:0]   : logic_thr;
  assign mph   = override[6]  ? forced_codes[9:8]   : logic_mph;
  assign mdly  = override[7]  ? forced_codes[16:10] : logic_mdly;
  assign medge = override[8]  ? forced_codes[17]    : logic_medge;
  assign agc   = override[9]  ? forced_codes[21:18] : logic_agc;
  assign dsel  = override[10] ? forced_codes[23:22] : logic_dsel;
  assign cal   = override[11] ? forced_codes[24]    : logic_cal;

  assign lane_trims = {mtrim, t3, t2, t1, t0};
  assign lane_codes = {cal, dsel, agc, medge, mdly, mph, thr};

  // WRITES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      restart            <= 1'b0;
      scan_request       <= 1'b0;
      prbs_clear         <= 1'b0;
      scan_in_bringup    <= 1'b0;
      prbs_mode          <= 1'b0;
      settle_code        <= DEFAULT_WAIT;
      change_code        <= DEFAULT_WAIT;
      agc_wait_code      <= DEFAULT_WAIT;
      cal_timeout_code   <= DEFAULT_CAL_TIMEOUT;
      light_timeout_code <= DEFAULT_LIGHT_TIMEOUT;
      agc_timeout_code   <= DEFAULT_AGC_TIMEOUT;
      scan_timeout_code  <= DEFAULT_SCAN_TIMEOUT;
      prbs_timeout_code  <= DEFAULT_PRBS_TIMEOUT;
      scan_words_code    <= DEFAULT_SCAN_WORDS;
      scan_phase_mask    <= DEFAULT_PHASE_MASK;
      scan_dly_code      <= '0;
      scan_thr_code      <= '0;
      override           <= '0;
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
          WAITS:
            {agc_wait_code, change_code, settle_code} <= {wdata[20:16], wdata[12:8], wdata[4:0]};
          TIMEOUTS:
            {prbs_timeout_code, scan_timeout_code, agc_timeout_code, light_timeout_code, cal_timeout_code}
              <= wdata[23:0];
          SCAN_SETTINGS:
            {scan_words_code, scan_thr_code, scan_dly_code, scan_phase_mask}
              <= {wdata[27:24], wdata[18:16], wdata[10:8], wdata[3:0]};
          OVERRIDE: override <= wdata[11:0];
          default: ;
        endcase
    end

  always_ff @(posedge clk)
    if (write && addr == TRIMS)
      forced_trims <= wdata[29:0];
    else if (write && addr == CODES)
      forced_codes <= wdata[24:0];

  // SCAN POINTS
  // The eye scan's point outputs are valid only with point_valid, so the last point is held here.
  // It has no reset and reads 0 until a scan has streamed its first point. A scan of four phase
  // selects at every delay and threshold code gives about 132,000 points, so the count never wraps.
  logic [17:0] points;
  logic [7:0]  last_thr;
  logic [1:0]  last_mph;
  logic [6:0]  last_mdly;
  logic [15:0] last_errors;
  logic        have_point;

  always_ff @(posedge clk)
    if (point_valid)
      {last_thr, last_mph, last_mdly, last_errors} <= {point_thr, point_mph, point_mdly, point_errors};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      points     <= '0;
      have_point <= 1'b0;
    end else if (scan_start) begin
      points     <= '0;
      have_point <= 1'b0;
    end else if (point_valid) begin
      points     <= points + 1'b1;
      have_point <= 1'b1;
    end

  // READS
  // Waits, time-outs and scan settings are write-only, because every readable bit costs about three
  // cells in this multiplexer. Every readable address is below 0x20, so the case decodes five bits
  // and the upper three only gate the result.
  logic [31:0] selected;

  assign rdata = (addr[7:5] == 3'b0) ? selected : '0;

  always_comb
    case ({3'b0, addr[4:0]})
      ID:            selected = ID_VALUE;
      CONTROL:       selected = {22'b0, prbs_mode, scan_in_bringup, 8'b0};
      STATUS:        selected = {3'b0, scan_fail, scan_done, scan_busy, agc_done, agc_busy,
                                 cal_fail, cal_done, cal_busy, cal_unbracketed,
                                 prbs_inverted, prbs_timed_out, prbs_locked, det_sync,
                                 seq_state, fail_code, 2'b0, fail, ready};
      PRBS_ERRORS:   selected = {20'b0, prbs_errors};
      PRBS_WORDS:    selected = prbs_words;
      SCAN_RESULT:   selected = {1'b0, scan_eye_height, scan_eye_width, scan_centre_mph, scan_centre_mdly,
                                 scan_codes_per_ui};
      SCAN_POINT:    selected = have_point ? {9'b0, last_mdly, 6'b0, last_mph, last_thr} : '0;
      SCAN_ERRORS:   selected = have_point ? {16'b0, last_errors} : '0;
      SCAN_POINTS:   selected = {14'b0, points};
      OVERRIDE:      selected = {20'b0, override};
      TRIMS:         selected = {2'b0, lane_trims};
      CODES:         selected = {7'b0, lane_codes};
      default:       selected = '0;
    endcase

endmodule
