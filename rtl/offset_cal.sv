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
  // Two decisions of each sampler are taken from a word, so each tally adds at most 2 a word and
  // the 63 decisions of a majority take 32 words, the last one giving only one.
  localparam int unsigned TAKEN    = 2;
  localparam int unsigned WORDS    = 64 / TAKEN;
  localparam int unsigned COUNT_BITS = $clog2(WORDS) > $clog2(SETTLE_WORDS + 1) ? $clog2(WORDS)
                                                                                : $clog2(SETTLE_WORDS + 1);
  localparam logic [5:0]  LOWEST   = 6'b100000;
  localparam logic [5:0]  HIGHEST  = 6'b011111;

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT, DECIDE} state_t;

  state_t                  state;
  logic [COUNT_BITS-1:0]   count;               // settling down, words up, then the sampler decided
  logic                    last_word;
  logic                    last_turn;
  logic [3:0]              trial;
  logic [5:0]              trims [SAMPLERS];
  logic [SAMPLERS-1:0]     flagged;

  // Kept per sampler and turned by one place on each cycle of the decision, so sampler k's values
  // sit in place 0 on its cycle
  logic [5:0]              ones [SAMPLERS];     // decisions above the trip point
  logic [SAMPLERS-1:0]     low_majority;        // majority at code -32
  logic [SAMPLERS-1:0]     stepped_up;          // the code above the search's result is on trial
  logic [4:0]              found_imbalance [SAMPLERS];

  // DECISIONS OF ONE WORD
  function automatic logic [5:0] count_ones(input logic [TAKEN-1:0] bits);
    logic [5:0] total;
    total = '0;
    for (int i = 0; i < TAKEN; i++)
      total = total + 6'(bits[i]);
    return total;
  endfunction

  function automatic logic [TAKEN-1:0] decisions(input logic [31:0] data, input logic [7:0] monitor,
                                                 input int unsigned sampler, input logic last);
    logic [TAKEN-1:0] bits;
    for (int i = 0; i < TAKEN; i++)
      bits[i] = (sampler == 4) ? monitor[i] : data[4 * i + sampler];
    if (last)
      bits[TAKEN-1] = 1'b0;
    return bits;
  endfunction

  // The bit on trial stays set only while the majority still reads as at code -32, and the next
  // bit down is then set for its trial.
  function automatic logic [5:0] next_trim(input logic [5:0] trim, input logic [3:0] step,
                                           input logic crossed);
    logic [5:0] code;
    code = trim ^ LOWEST;
    if (crossed)
      code[3'(LAST_BIT - step)] = 1'b0;
    if (step != LAST_BIT)
      code[3'(LAST_BIT - 4'd1 - step)] = 1'b1;
    return code ^ LOWEST;
  endfunction

  // Distance of a 63-decision count from an even split, less one half
  function automatic logic [4:0] imbalance(input logic [5:0] tally);
    return tally[5] ? tally[4:0] : ~tally[4:0];
  endfunction

  // ONE SAMPLER A CYCLE
  // The five samplers share one decision, taken in turn. Sampler k's trim changes k cycles into
  // the decision, so the later samplers settle longer than SETTLE_WORDS, never shorter.
  logic [2:0]  turn;
  logic [5:0]  trim, new_trim;
  logic        majority, crossed, new_flag, new_low, new_stepped;
  logic [4:0]  balance, new_found;

  assign turn     = count[2:0];
  assign majority = ones[0][5];
  assign crossed  = majority != low_majority[0];
  assign balance  = imbalance(ones[0]);

  always_comb begin
    case (turn)
      3'd0:    trim = trims[0];
      3'd1:    trim = trims[1];
      3'd2:    trim = trims[2];
      3'd3:    trim = trims[3];
      default: trim = trims[4];
    endcase

    new_trim    = trim;
    new_flag    = flagged[turn];
    new_low     = low_majority[0];
    new_stepped = stepped_up[0];
    new_found   = found_imbalance[0];

    if (trial == 0) begin
      new_trim = HIGHEST;
      new_low  = majority;
    end else if (trial == 1) begin
      // An unbracketed sampler keeps code 0, which is also the first trial of the search
      new_flag = majority == low_majority[0];
      new_trim = '0;
    end else if (new_flag) begin
      new_trim    = '0;
      new_stepped = 1'b0;
    end else if (trial <= LAST_BIT) begin
      new_trim = next_trim(trim, trial, crossed);
    end else if (trial == LAST_BIT + 4'd1) begin
      // The search ends on the last code before the majority changes. The code above it is
      // counted too, and the one nearer an even split is kept.
      new_found   = balance;
      new_stepped = trim != HIGHEST;
      if (new_stepped)
        new_trim = trim + 1'b1;
    end else if (stepped_up[0] && balance >= found_imbalance[0]) begin
      new_trim = trim - 1'b1;
    end
  end

  // SEARCH
  // Codes are searched in offset binary (code + 32), where the MSB flip gives two's complement.
  // Only the state, the trims sent to the lane and the flags are reset. Counts and the values
  // kept between trials are written before they are read.
  assign last_turn = turn == 3'(SAMPLERS - 1);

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
              trims[s] <= LOWEST;
          end

        SETTLE:
          if (count == 0)
            state <= COUNT;

        COUNT:
          if (last_word)
            state <= DECIDE;

        DECIDE: begin
          for (int s = 0; s < SAMPLERS; s++)
            if (turn == 3'(s)) begin
              trims[s]   <= new_trim;
              flagged[s] <= new_flag;
            end
          if (last_turn) begin
            if (trial == 4'(TRIALS - 1)) begin
              busy  <= 1'b0;
              done  <= 1'b1;
              fail  <= |flagged;
              state <= IDLE;
            end else begin
              state <= SETTLE;
            end
          end
        end

        default:
          state <= IDLE;
      endcase
    end

  // COUNTS
  // One counter runs the settling down to 0, the words up from 0 and then the samplers
  assign last_word = count == COUNT_BITS'(WORDS - 1);

  always_ff @(posedge clk)
    case (state)
      IDLE: begin
        trial <= '0;
        count <= COUNT_BITS'(SETTLE_WORDS);
      end

      SETTLE: begin
        if (count != 0)
          count <= count - 1'b1;
        for (int s = 0; s < SAMPLERS; s++)
          ones[s] <= '0;
      end

      COUNT: begin
        for (int s = 0; s < SAMPLERS; s++)
          ones[s] <= ones[s] + count_ones(decisions(word, mword, s, last_word));
        count <= last_word ? '0 : count + 1'b1;
      end

      DECIDE: begin
        for (int s = 0; s < SAMPLERS - 1; s++) begin
          ones[s]            <= ones[s + 1];
          found_imbalance[s] <= found_imbalance[s + 1];
        end
        ones[SAMPLERS - 1]            <= ones[0];
        found_imbalance[SAMPLERS - 1] <= new_found;
        low_majority <= {new_low, low_majority[SAMPLERS-1:1]};
        stepped_up   <= {new_stepped, stepped_up[SAMPLERS-1:1]};
        if (last_turn) begin
          trial <= trial + 1'b1;
          count <= COUNT_BITS'(SETTLE_WORDS);
        end else begin
          count <= count + 1'b1;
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
