// Zero-trim calibration of the four data samplers and the monitor, run with the S2D muted.
module offset_cal #(
  // Words from a trim change to the first word holding only decisions made with it. The word
  // being sampled when the trim changes, the lane's demux, and the rx_deser pair and word
  // registers take about four, and eight leave margin for a registered override.
  parameter int unsigned SETTLE_WORDS = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  /* verilator lint_off SYMRSVDWORD */
  input  logic        abort,          // synchronous, back to idle with the reset codes
  /* verilator lint_on SYMRSVDWORD */
  input  logic [31:0] word,
  input  logic [7:0]  mword,
  output logic        busy,
  output logic        done,
  output logic        fail,
  output logic [4:0]  unbracketed,    // bit 4 the monitor
  output logic [5:0]  trim0,
  output logic [5:0]  trim1,
  output logic [5:0]  trim2,
  output logic [5:0]  trim3,
  output logic [5:0]  trim_mon
);

  localparam int unsigned SAMPLERS = 5;
  localparam int unsigned TRIALS   = 10;    // two extremes, six bits, then the result and one above
  localparam logic [3:0]  LAST_BIT = 4'd7;
  localparam int unsigned WORDS    = 8;     // 8 decisions a word, the last one dropped for 63
  localparam int unsigned SETTLE_BITS = $clog2(SETTLE_WORDS + 1);

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT, DECIDE} state_t;

  state_t                  state;
  logic [SETTLE_BITS-1:0]  settle_count;
  logic [2:0]              word_count;
  logic [3:0]              trial;
  logic [5:0]              trims [SAMPLERS];
  logic [5:0]              ones [SAMPLERS];     // decisions above the trip point
  logic [SAMPLERS-1:0]     low_majority;        // majority at code -32
  logic [SAMPLERS-1:0]     flagged;
  logic [SAMPLERS-1:0]     stepped_up;          // result of the search plus one on trial
  logic [5:0]              found_imbalance [SAMPLERS];

  // DECISIONS OF ONE WORD
  function automatic logic [3:0] count_ones(input logic [7:0] bits);
    logic [3:0] total;
    total = '0;
    for (int i = 0; i < 8; i++)
      total = total + 4'(bits[i]);
    return total;
  endfunction

  function automatic logic [7:0] decisions(input logic [31:0] data, input logic [7:0] monitor,
                                           input int unsigned sampler, input logic last);
    logic [7:0] bits;
    for (int i = 0; i < 8; i++)
      bits[i] = (sampler == 4) ? monitor[i] : data[4 * i + sampler];
    if (last)
      bits[7] = 1'b0;
    return bits;
  endfunction

  // The bit on trial stays set only while the majority still reads as at code -32, and the next
  // bit down is then set for its trial.
  function automatic logic [5:0] next_trim(input logic [5:0] trim, input logic [3:0] step,
                                           input logic crossed);
    logic [5:0] code;
    code = trim ^ 6'b100000;
    if (crossed)
      code[3'(LAST_BIT - step)] = 1'b0;
    if (step != LAST_BIT)
      code[3'(LAST_BIT - 4'd1 - step)] = 1'b1;
    return code ^ 6'b100000;
  endfunction

  // Distance of a 63-decision count from an even split, doubled
  function automatic logic [5:0] imbalance(input logic [5:0] count);
    return (count > 6'd31) ? 6'(2 * count - 63) : 6'(63 - 2 * count);
  endfunction

  // SEARCH
  // Codes are searched in offset binary (code + 32), where the MSB flip gives two's complement.
  // Only the state, the trims sent to the lane and the flags are reset; counts and the values
  // kept between trials are written before they are read.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state   <= IDLE;
      flagged <= '0;
      busy    <= 1'b0;
      done    <= 1'b0;
      fail    <= 1'b0;
      for (int s = 0; s < SAMPLERS; s++)
        trims[s] <= '0;
    end else if (abort) begin
      state   <= IDLE;
      flagged <= '0;
      busy    <= 1'b0;
      done    <= 1'b0;
      fail    <= 1'b0;
      for (int s = 0; s < SAMPLERS; s++)
        trims[s] <= '0;
    end else begin
      case (state)
        IDLE:
          if (start) begin
            busy    <= 1'b1;
            done    <= 1'b0;
            fail    <= 1'b0;
            flagged <= '0;
            state   <= SETTLE;
            for (int s = 0; s < SAMPLERS; s++)
              trims[s] <= 6'b100000;
          end

        SETTLE:
          if (settle_count == 0)
            state <= COUNT;

        COUNT:
          if (word_count == 3'(WORDS - 1))
            state <= DECIDE;

        DECIDE: begin
          for (int s = 0; s < SAMPLERS; s++)
            if (trial == 0) begin
              trims[s] <= 6'b011111;
            end else if (trial == 1) begin
              // An unbracketed sampler keeps code 0, which is also the first trial of the search
              flagged[s] <= ones[s][5] == low_majority[s];
              trims[s]   <= 6'b000000;
            end else if (flagged[s]) begin
              trims[s] <= 6'b000000;
            end else if (trial <= LAST_BIT) begin
              trims[s] <= next_trim(trims[s], trial, ones[s][5] != low_majority[s]);
            end else if (trial == LAST_BIT + 4'd1) begin
              // The search ends on the last code before the majority changes. The code above
              // it is counted too, and the one nearer an even split is kept.
              if (trims[s] != 6'b011111)
                trims[s] <= trims[s] + 1'b1;
            end else if (stepped_up[s] && imbalance(ones[s]) >= found_imbalance[s]) begin
              trims[s] <= trims[s] - 1'b1;
            end
          if (trial == 4'(TRIALS - 1)) begin
            busy  <= 1'b0;
            done  <= 1'b1;
            fail  <= |flagged;
            state <= IDLE;
          end else begin
            state <= SETTLE;
          end
        end

        default:
          state <= IDLE;
      endcase
    end

  // COUNTS
  always_ff @(posedge clk)
    case (state)
      IDLE: begin
        trial        <= '0;
        settle_count <= SETTLE_BITS'(SETTLE_WORDS);
      end

      SETTLE: begin
        settle_count <= settle_count - 1'b1;
        word_count   <= '0;
        for (int s = 0; s < SAMPLERS; s++)
          ones[s] <= '0;
      end

      COUNT: begin
        for (int s = 0; s < SAMPLERS; s++)
          ones[s] <= ones[s] + 6'(count_ones(decisions(word, mword, s, word_count == 3'(WORDS - 1))));
        word_count <= word_count + 1'b1;
      end

      DECIDE: begin
        trial        <= trial + 1'b1;
        settle_count <= SETTLE_BITS'(SETTLE_WORDS);
        for (int s = 0; s < SAMPLERS; s++)
          if (trial == 0) begin
            low_majority[s] <= ones[s][5];
          end else if (trial == LAST_BIT + 4'd1) begin
            stepped_up[s]      <= trims[s] != 6'b011111;
            found_imbalance[s] <= imbalance(ones[s]);
          end
      end

      default: ;
    endcase

  assign unbracketed = flagged;
  assign trim0       = trims[0];
  assign trim1       = trims[1];
  assign trim2       = trims[2];
  assign trim3       = trims[3];
  assign trim_mon    = trims[4];

endmodule
