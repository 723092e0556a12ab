// PRBS7 and PRBS31 checker on the 32-bit word, self-seeding from the true or the inverted stream.
module prbs_check #(
  parameter int unsigned LOCK_WORDS   = 8,     // clean words in a row before lock
  parameter int unsigned LOSS_BITS    = 8,     // mismatches that make a word bad
  parameter int unsigned LOSS_WORDS   = 8,     // bad words in a row that drop lock
  parameter int unsigned ERROR_BITS   = 12,    // error count, saturating
  parameter int unsigned WORD_BITS    = 32     // checked words, saturating
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic                    enable,
  /* verilator lint_off SYMRSVDWORD */
  input  logic                    abort,          // synchronous, as enable low
  /* verilator lint_on SYMRSVDWORD */
  input  logic                    mode,           // 0 PRBS7, 1 PRBS31
  input  logic [31:0]             word,           // earliest bit in bit 0
  input  logic [3:0]              timeout_code,   // 2^n words
  output logic                    locked,
  output logic                    timed_out,
  output logic                    inverted,       // polarity of the present seed
  output logic [ERROR_BITS-1:0]   errors,
  output logic [WORD_BITS-1:0]    checked_words
);

  localparam int unsigned RUN_BITS = $clog2((LOCK_WORDS > LOSS_WORDS ? LOCK_WORDS : LOSS_WORDS) + 1);

  // GENERATOR
  // Stream bit n is bit n-7 xor bit n-6 (PRBS7) or bit n-31 xor bit n-28 (PRBS31), as in
  // metra/prbs.py. PRBS7 is generated from its polynomial raised to the fourth power, bit n-28 xor
  // bit n-24, which the stream satisfies too. The two patterns then share the tap at 28, and no
  // bit of a word depends on more than one bit generated in the same word. An inverted stream
  // follows the same recurrence with every new bit inverted.
  function automatic logic [31:0] extend(input logic mode_31, input logic invert, input logic [31:0] earlier);
    logic [63:0] window;
    window = {32'b0, earlier};
    for (int unsigned i = 32; i < 64; i++)
      window[i] = window[i - 28] ^ (mode_31 ? window[i - 31] : window[i - 24]) ^ invert;
    return window[63:32];
  endfunction

  function automatic logic [5:0] popcount(input logic [31:0] value);
    logic [5:0] count;
    count = '0;
    for (int unsigned i = 0; i < 32; i++)
      count = count + {5'b0, value[i]};
    return count;
  endfunction

  // STATE
  typedef enum logic [1:0] {SEARCH, LOCKING, LOCKED} state_t;

  state_t                  state;
  logic                    enable_q;        // the word before was received enabled
  logic [31:0]             history;         // the seed, then the last expected word
  logic                    take_word;
  logic [RUN_BITS-1:0]     run;             // clean words while locking, bad words once locked
  logic                    lock_now;
  logic [15:0]             words_waited;
  logic                    waited;
  logic [31:0]             expected;
  logic [31:0]             difference;
  logic                    both_levels;
  logic                    seed_missed;
  logic [5:0]              mismatches;
  logic [5:0]              pending;         // mismatches of the word before, if it was checked
  logic                    bad_word;        // the word before missed in LOSS_BITS or more
  logic [ERROR_BITS:0]     error_sum;
  logic                    pattern_lost;

  assign expected   = extend(mode, inverted, history);
  assign difference = word ^ expected;
  assign mismatches = popcount(difference);
  assign waited     = words_waited[timeout_code];
  assign error_sum  = {1'b0, errors} + (ERROR_BITS + 1)'(pending);
  assign lock_now   = run + 1'b1 >= RUN_BITS'(LOCK_WORDS);

  // A word with both levels is taken as the seed, and the words after it must follow it. A missed
  // word sends the checker back to searching in the other polarity, so an inverted stream locks
  // on the second try. A dead input (all zero or all one) never seeds, because every 32 bits of
  // either stream, true or inverted, hold both levels.
  assign both_levels = word != '0 && word != '1;
  assign seed_missed = state == LOCKING && difference != '0;

  // A run of words that each miss by LOSS_BITS or more is a lost pattern, not a bit error rate.
  // The checker seeds again with a fresh time-out and keeps its counts. The count of a word and
  // its verdict are registered and used a word later, to keep the popcount out of the control.
  assign pattern_lost = state == LOCKED && bad_word && run + 1'b1 >= RUN_BITS'(LOSS_WORDS);

  // CONTROL AND STATUS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= SEARCH;
      enable_q      <= 1'b0;
      locked        <= 1'b0;
      timed_out     <= 1'b0;
      inverted      <= 1'b0;
      errors        <= '0;
      checked_words <= '0;
    end else begin
      enable_q <= enable && !abort;

      if (!enable || abort) begin
        state     <= SEARCH;
        locked    <= 1'b0;
        timed_out <= 1'b0;
        inverted  <= 1'b0;
      end else begin
        if (state != LOCKED && waited)
          timed_out <= 1'b1;

        // Counts start again with every test
        if (!enable_q) begin
          errors        <= '0;
          checked_words <= '0;
        end else begin
          errors <= error_sum[ERROR_BITS] ? '1 : error_sum[ERROR_BITS-1:0];
        end

        case (state)
          SEARCH:
            if (both_levels)
              state <= LOCKING;

          LOCKING:
            if (seed_missed) begin
              state    <= SEARCH;
              inverted <= !inverted;
            end else if (lock_now) begin
              state  <= LOCKED;
              locked <= 1'b1;
            end

          LOCKED: begin
            checked_words <= (checked_words == '1) ? checked_words : checked_words + 1'b1;
            if (pattern_lost) begin
              locked <= 1'b0;
              state  <= SEARCH;
            end
          end

          default:
            state <= SEARCH;
        endcase
      end
    end

  // DATA PATH
  // One register holds the seed and then the expected word, which the generator extends
  assign take_word = state == SEARCH || seed_missed || pattern_lost;

  always_ff @(posedge clk) begin
    history  <= take_word ? word : expected;
    pending  <= (enable && !abort && state == LOCKED) ? mismatches : '0;
    bad_word <= state == LOCKED && mismatches >= 6'(LOSS_BITS);

    if (!enable || abort || pattern_lost)
      words_waited <= '0;
    else if (state != LOCKED && !waited)
      words_waited <= words_waited + 1'b1;

    case (state)
      SEARCH:
        run <= '0;
      LOCKING:
        run <= lock_now ? '0 : run + 1'b1;
      LOCKED:
        run <= (pattern_lost || !bad_word) ? '0 : run + 1'b1;
      default: ;
    endcase
  end

endmodule
