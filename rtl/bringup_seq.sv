// Bring-up sequencer: settle, offset calibration, light, AGC, PRBS lock and an optional eye scan.
module bringup_seq #(
  parameter int unsigned LIGHT_RUN = 16   // cycles of det high that count as light
) (
  input  logic        clk,
  input  logic        rst_n,

  // Commands and settings
  input  logic        restart,            // pulse
  input  logic        scan_request,       // pulse, honoured when ready
  input  logic        scan_in_bringup,
  input  logic [15:0] settle_cycles,
  input  logic [15:0] change_wait,
  input  logic [9:0]  cal_timeout,
  input  logic [23:0] light_timeout,
  input  logic [19:0] agc_timeout,
  input  logic [11:0] prbs_timeout,
  input  logic [25:0] scan_timeout,

  // Step results
  input  logic        det_sync,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic        agc_done,
  input  logic        prbs_locked,
  input  logic        prbs_timed_out,
  input  logic        scan_done,
  input  logic        scan_fail,

  // Lane and step control
  output logic        cal,                // S2D on its calibration pair
  output logic        agc_lowest_gain,    // AGC forced to 1111
  output logic        light_search,       // AGC forced to 0000, detector at dsel 0
  output logic        cal_start,
  output logic        agc_start,
  output logic        scan_start,
  output logic        prbs_enable,

  // Status
  output logic        ready,
  output logic        fail,
  output logic [3:0]  fail_code,
  output logic [3:0]  state_code
);

  localparam logic [3:0] FAIL_NONE  = 4'd0;
  localparam logic [3:0] FAIL_CAL   = 4'd1;
  localparam logic [3:0] FAIL_LIGHT = 4'd2;
  localparam logic [3:0] FAIL_AGC   = 4'd3;
  localparam logic [3:0] FAIL_PRBS  = 4'd4;
  localparam logic [3:0] FAIL_SCAN  = 4'd5;

  typedef enum logic [3:0] {
    SETTLE       = 4'd0,
    CALIBRATE    = 4'd1,
    LIGHT_SETUP  = 4'd2,
    LIGHT        = 4'd3,
    LIGHT_SETTLE = 4'd4,
    AGC          = 4'd5,
    PRBS         = 4'd6,
    SCAN         = 4'd7,
    READY        = 4'd8,
    FAILED       = 4'd9
  } state_t;

  localparam int unsigned COUNT_BITS = 26;                        // the longest limit, SCAN_TIMEOUT
  localparam int unsigned RUN_BITS   = $clog2(LIGHT_RUN + 1);

  state_t                state;
  logic [COUNT_BITS-1:0] count;       // cycles in the present state
  logic [COUNT_BITS-1:0] limit;       // wait or time-out of the present state
  logic                  expired;
  logic [RUN_BITS-1:0]   light_run;
  logic                  started;

  // One counter and one comparison serve every step. The limit is read from the registers on
  // every cycle, so a wait written during its own step still takes effect.
  always_comb
    case (state)
      SETTLE:       limit = COUNT_BITS'(settle_cycles);
      CALIBRATE:    limit = COUNT_BITS'(cal_timeout);
      LIGHT_SETUP,
      LIGHT_SETTLE: limit = COUNT_BITS'(change_wait);
      LIGHT:        limit = COUNT_BITS'(light_timeout);
      AGC:          limit = COUNT_BITS'(agc_timeout);
      PRBS:         limit = COUNT_BITS'(prbs_timeout);
      SCAN:         limit = scan_timeout;
      default:      limit = '1;
    endcase

  assign expired = count >= limit;

  // A step's done is read only from the second cycle after its start pulse, so a done held
  // from an earlier run is not taken for this one.
  assign started = count[COUNT_BITS-1:1] != '0;

  assign state_code      = state;
  assign cal             = state == SETTLE || state == CALIBRATE;
  assign agc_lowest_gain = state == SETTLE || state == CALIBRATE;
  assign light_search    = state == LIGHT_SETUP || state == LIGHT || state == LIGHT_SETTLE;
  assign prbs_enable     = state == PRBS || state == SCAN || state == READY;
  assign ready           = state == READY;
  assign fail            = state == FAILED;

  // LIGHT RUN
  always_ff @(posedge clk)
    light_run <= (det_sync && state == LIGHT) ? light_run + 1'b1 : '0;

  // STEPS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= SETTLE;
      count      <= '0;
      fail_code  <= FAIL_NONE;
      cal_start  <= 1'b0;
      agc_start  <= 1'b0;
      scan_start <= 1'b0;
    end else begin
      cal_start  <= 1'b0;
      agc_start  <= 1'b0;
      scan_start <= 1'b0;
      count      <= count + 1'b1;

      if (restart) begin
        state     <= SETTLE;
        count     <= '0;
        fail_code <= FAIL_NONE;
      end else begin
        case (state)
          // Loops settle with cal high and the AGC at its lowest gain
          SETTLE:
            if (expired) begin
              state     <= CALIBRATE;
              count     <= '0;
              cal_start <= 1'b1;
            end

          CALIBRATE:
            if (started && cal_fail) begin
              state     <= FAILED;
              fail_code <= FAIL_CAL;
            end else if (started && cal_done) begin
              state <= LIGHT_SETUP;
              count <= '0;
            end else if (expired) begin
              state     <= FAILED;
              fail_code <= FAIL_CAL;
            end

          // Loops settle after cal and the AGC are released
          LIGHT_SETUP:
            if (expired) begin
              state <= LIGHT;
              count <= '0;
            end

          LIGHT:
            if (light_run >= RUN_BITS'(LIGHT_RUN)) begin
              state <= LIGHT_SETTLE;
              count <= '0;
            end else if (expired) begin
              state     <= FAILED;
              fail_code <= FAIL_LIGHT;
            end

          // Loops settle to the light that just arrived
          LIGHT_SETTLE:
            if (expired) begin
              state     <= AGC;
              count     <= '0;
              agc_start <= 1'b1;
            end

          AGC:
            if (started && agc_done) begin
              state <= PRBS;
              count <= '0;
            end else if (expired) begin
              state     <= FAILED;
              fail_code <= FAIL_AGC;
            end

          PRBS:
            if (prbs_locked && scan_in_bringup) begin
              state      <= SCAN;
              count      <= '0;
              scan_start <= 1'b1;
            end else if (prbs_locked) begin
              state <= READY;
              count <= '0;
            end else if (prbs_timed_out || expired) begin
              state     <= FAILED;
              fail_code <= FAIL_PRBS;
            end

          SCAN:
            if (started && scan_fail) begin
              state     <= FAILED;
              fail_code <= FAIL_SCAN;
            end else if (started && scan_done) begin
              state <= READY;
              count <= '0;
            end else if (expired) begin
              state     <= FAILED;
              fail_code <= FAIL_SCAN;
            end

          READY:
            if (scan_request) begin
              state      <= SCAN;
              count      <= '0;
              scan_start <= 1'b1;
            end

          FAILED: ;

          default: begin
            state <= SETTLE;
            count <= '0;
          end
        endcase
      end
    end

endmodule
