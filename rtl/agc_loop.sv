// AGC loop stepping the TIA feedback switches on the detector, with hysteresis between two thresholds.
module agc_loop #(
  parameter logic [1:0]  UPPER_DSEL   = 2'd2,
  parameter logic [1:0]  LOWER_DSEL   = 2'd0,
  parameter int unsigned SAMPLES      = 15,   // det samples a decision, odd
  parameter int unsigned SAMPLE_GAP   = 4,    // cycles between samples
  parameter int unsigned DSEL_SETTLE  = 16    // cycles after a threshold change, synchroniser included
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  /* verilator lint_off SYMRSVDWORD */
  input  logic        abort,          // synchronous, back to idle at agc 0000
  /* verilator lint_on SYMRSVDWORD */
  input  logic        det_sync,
  input  logic [15:0] wait_cycles,
  output logic [3:0]  agc,
  output logic [1:0]  dsel,
  output logic        busy,
  output logic        done
);

  localparam int unsigned COUNT_BITS = $clog2(DSEL_SETTLE + SAMPLE_GAP + 1);
  localparam int unsigned SAMPLE_BITS = $clog2(SAMPLES + 1);

  typedef enum logic [2:0] {IDLE, WAIT, SETTLE, SAMPLE, DECIDE} state_t;

  state_t                 state;
  logic [15:0]            wait_count;
  logic [COUNT_BITS-1:0]  count;
  logic [SAMPLE_BITS-1:0] samples;
  logic [SAMPLE_BITS-1:0] highs;
  logic                   at_upper;     // reading det at the upper threshold
  logic                   det_high;

  assign det_high = highs > SAMPLE_BITS'(SAMPLES / 2);

  // STEPS
  // Only the state and the codes sent to the lane are reset. The waits and the sample tallies
  // are loaded before they are read.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      agc   <= 4'b0000;
      dsel  <= LOWER_DSEL;
      busy  <= 1'b0;
      done  <= 1'b0;
    end else if (abort) begin
      state <= IDLE;
      agc   <= 4'b0000;
      dsel  <= LOWER_DSEL;
      busy  <= 1'b0;
      done  <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (start) begin
            agc   <= 4'b0000;
            dsel  <= UPPER_DSEL;
            busy  <= 1'b1;
            done  <= 1'b0;
            state <= WAIT;
          end

        // Loops settling after a gain change
        WAIT:
          if (wait_count == 0)
            state <= SETTLE;

        SETTLE:
          if (count == 0)
            state <= SAMPLE;

        // Majority of spaced samples
        SAMPLE:
          if (count == 0 && samples == SAMPLE_BITS'(SAMPLES - 1))
            state <= DECIDE;

        DECIDE:
          if (at_upper && det_high && agc != 4'b1111) begin
            agc   <= {agc[2:0], 1'b1};
            state <= WAIT;
          end else if (at_upper && !det_high) begin
            dsel  <= LOWER_DSEL;
            state <= SETTLE;
          end else if (!at_upper && !det_high && agc != 4'b0000) begin
            agc   <= {1'b0, agc[3:1]};
            dsel  <= UPPER_DSEL;
            state <= WAIT;
          end else begin
            // Within the window, or at an end of the code range
            dsel  <= LOWER_DSEL;
            busy  <= 1'b0;
            done  <= 1'b1;
            state <= IDLE;
          end

        default:
          state <= IDLE;
      endcase
    end

  // COUNTS
  always_ff @(posedge clk)
    case (state)
      IDLE: begin
        at_upper   <= 1'b1;
        wait_count <= wait_cycles;
      end

      WAIT: begin
        wait_count <= wait_count - 1'b1;
        count      <= COUNT_BITS'(DSEL_SETTLE);
      end

      SETTLE: begin
        if (count != 0)
          count <= count - 1'b1;
        samples <= '0;
        highs   <= '0;
      end

      SAMPLE:
        if (count == 0) begin
          highs   <= highs + SAMPLE_BITS'(det_sync);
          samples <= samples + 1'b1;
          count   <= COUNT_BITS'(SAMPLE_GAP - 1);
        end else begin
          count <= count - 1'b1;
        end

      DECIDE: begin
        wait_count <= wait_cycles;
        count      <= COUNT_BITS'(DSEL_SETTLE);
        if (at_upper && !det_high)
          at_upper <= 1'b0;
        else if (!at_upper && !det_high && agc != 4'b0000)
          at_upper <= 1'b1;
      end

      default: ;
    endcase

endmodule
