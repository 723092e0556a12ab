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

  // SEQUENCE
  // Stream bit n is bit n-7 xor bit n-6 (PRBS7) or bit n-31 xor bit n-28 (PRBS31), as in
  // metra/prbs.py. Bit 32+i of the window is predicted from earlier bits.
  function automatic logic tap(input logic mode_31, input logic [63:0] window, input int unsigned bit_index);
    return mode_31 ? window[bit_index - 31] ^ window[bit_index - 28]
                   : window[bit_index - 7] ^ window[bit_index - 6];
  endfunction

  // One set of taps predicts the word both ways. While searching, each bit is predicted from
  // the received bits before it. Otherwise the predicted bits feed the later ones, which
  // extends the generator from the last expected word. The generator runs in the received
  // polarity, and an inverted stream follows the recurrence with each bit inverted.
  function automatic logic [31:0] predict(input logic mode_31, input logic generate_word, input logic invert,
                                          input logic [31:0] earlier, input logic [31:0] current);
    logic [63:0] window;
    logic [31:0] predicted;
    window = {current, earlier};
    for (int unsigned i = 32; i < 64; i++) begin
      predicted[i - 32] = tap(mode_31, window, i) ^ (generate_word && invert);
      if (generate_word)
        window[i] = predicted[i - 32];
    end
    return predicted;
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
  logic [31:0]             history;         // last received word while searching, else last predicted
  logic                    take_word;
  logic [RUN_BITS-1:0]     run;             // clean words while locking, bad words once locked
  logic                    lock_now;
  logic [15:0]             words_waited;
  logic                    waited;
  logic                    searching;
  logic [31:0]             predicted;
  logic [31:0]             difference;
  logic                    both_levels;
  logic                    seed_true, seed_inverted;
  logic [5:0]              mismatches;
  logic [ERROR_BITS:0]     error_sum;
  logic                    pattern_lost;

  assign searching  = state == SEARCH;
  assign predicted  = predict(mode, !searching, inverted, history, word);
  assign difference = word ^ predicted;
  assign mismatches = popcount(difference);
  assign waited     = words_waited[timeout_code];
  assign error_sum  = {1'b0, errors} + (ERROR_BITS + 1)'(mismatches);

  // A run of words that each miss by LOSS_BITS or more is a lost pattern, not a bit error rate.
  // The checker seeds again with a fresh time-out and keeps its counts.
  assign pattern_lost = state == LOCKED && mismatches >= 6'(LOSS_BITS) && run + 1'b1 >= RUN_BITS'(LOSS_WORDS);
  assign lock_now     = run + 1'b1 >= RUN_BITS'(LOCK_WORDS);

  // An inverted stream fails the recurrence on every bit, so a window that mismatches everywhere
  // seeds too. A seed needs both levels in the word, so a dead input (all zero or all one) never
  // seeds in either polarity. Every 32 bits of either stream, true or inverted, hold both levels.
  assign both_levels     = word != '0 && word != '1;
  assign seed_true       = enable_q && both_levels && difference == '0;
  assign seed_inverted   = enable_q && both_levels && difference == '1;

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
        end

        case (state)
          SEARCH:
            if (seed_true || seed_inverted) begin
              inverted <= seed_inverted;
              state    <= LOCKING;
            end

          LOCKING:
            if (difference != '0)
              state <= SEARCH;
            else if (lock_now) begin
              state  <= LOCKED;
              locked <= 1'b1;
            end

          LOCKED: begin
            errors        <= error_sum[ERROR_BITS] ? '1 : error_sum[ERROR_BITS-1:0];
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
  // One register holds the received word for the seed and then the predicted one, which the
  // generator extends. It takes the received word again whenever the checker goes back to searching.
  assign take_word = !enable || abort || state == SEARCH || pattern_lost || (state == LOCKING && difference != '0);

  always_ff @(posedge clk) begin
    history <= take_word ? word : predicted;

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
        run <= (mismatches < 6'(LOSS_BITS)) ? '0 : run + 1'b1;
      default: ;
    endcase
  end

endmodule
