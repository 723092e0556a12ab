// PRBS7 and PRBS31 checker on the 32-bit word, self-seeding from the true or the inverted stream.
module prbs_check #(
  parameter int unsigned LOCK_WORDS   = 8,     // clean words in a row before lock
  parameter int unsigned LOSS_BITS    = 8,     // mismatches that make a word bad
  parameter int unsigned LOSS_WORDS   = 8,     // bad words in a row that drop lock
  parameter int unsigned ERROR_BITS   = 16,    // error count, saturating
  parameter int unsigned WORD_BITS    = 32,    // checked words, saturating
  parameter int unsigned TIMEOUT_BITS = 12
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic                    enable,
  /* verilator lint_off SYMRSVDWORD */
  input  logic                    abort,          // synchronous, as enable low
  /* verilator lint_on SYMRSVDWORD */
  input  logic                    mode,           // 0 PRBS7, 1 PRBS31
  input  logic [31:0]             word,           // earliest bit in bit 0
  input  logic [TIMEOUT_BITS-1:0] timeout_words,
  output logic                    locked,
  output logic                    timed_out,
  output logic                    inverted,       // polarity of the present seed
  output logic [ERROR_BITS-1:0]   errors,
  output logic [WORD_BITS-1:0]    checked_words
);

  localparam int unsigned RUN_BITS = $clog2(LOCK_WORDS + LOSS_WORDS + 1);

  // SEQUENCE
  // Stream bit n is bit n-7 xor bit n-6 (PRBS7) or bit n-31 xor bit n-28 (PRBS31), as in
  // metra/prbs.py. Bit 32+i of the window is predicted from earlier bits.
  function automatic logic tap(input logic mode_31, input logic [63:0] window, input int unsigned bit_index);
    return mode_31 ? window[bit_index - 31] ^ window[bit_index - 28]
                   : window[bit_index - 7] ^ window[bit_index - 6];
  endfunction

  // Next expected word, generated from the last expected one
  function automatic logic [31:0] extend(input logic mode_31, input logic [31:0] last);
    logic [63:0] window;
    window = {32'b0, last};
    for (int unsigned i = 32; i < 64; i++)
      window[i] = tap(mode_31, window, i);
    return window[63:32];
  endfunction

  // Mismatches of the received word against its own earlier bits
  function automatic logic [31:0] self_mismatch(input logic mode_31, input logic [31:0] earlier,
                                                input logic [31:0] current);
    logic [63:0] window;
    logic [31:0] mismatch;
    window = {current, earlier};
    for (int unsigned i = 32; i < 64; i++)
      mismatch[i - 32] = window[i] ^ tap(mode_31, window, i);
    return mismatch;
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
  logic                    enable_q;
  logic                    previous_valid;
  logic [31:0]             history;         // last received word while searching, else last expected
  logic                    take_word;
  logic [31:0]             expected;
  logic [31:0]             received;        // word in true polarity
  logic [RUN_BITS-1:0]     clean_run;
  logic [RUN_BITS-1:0]     bad_run;
  logic [TIMEOUT_BITS-1:0] words_waited;
  logic [31:0]             window_mismatch;
  logic                    both_levels;
  logic                    seed_true, seed_inverted;
  logic [5:0]              mismatches;
  logic [ERROR_BITS:0]     error_sum;
  logic                    pattern_lost;

  assign expected   = extend(mode, history);
  assign received   = word ^ {32{inverted}};
  assign mismatches = popcount(received ^ expected);
  assign error_sum  = {1'b0, errors} + (ERROR_BITS + 1)'(mismatches);

  // A run of words that each miss by LOSS_BITS or more is a lost pattern, not a bit error rate.
  // The checker seeds again with a fresh time-out and keeps its counts.
  assign pattern_lost = state == LOCKED && mismatches >= 6'(LOSS_BITS) && bad_run + 1'b1 >= RUN_BITS'(LOSS_WORDS);

  // An inverted stream fails the recurrence on every bit, so a window that mismatches everywhere
  // seeds too. A seed needs both levels in the window, so a dead input (all zero or all one) never
  // seeds in either polarity.
  assign window_mismatch = self_mismatch(mode, history, word);
  assign both_levels     = {word, history} != '0 && {word, history} != '1;
  assign seed_true       = previous_valid && both_levels && window_mismatch == '0;
  assign seed_inverted   = previous_valid && both_levels && window_mismatch == '1;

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
        if (state != LOCKED && words_waited >= timeout_words)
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
            if (received != expected)
              state <= SEARCH;
            else if (clean_run + 1'b1 >= RUN_BITS'(LOCK_WORDS)) begin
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
  // One register holds the received word for the seed and then the expected one, in true
  // polarity, which the generator extends. It takes the received word again whenever the checker
  // goes back to searching.
  assign take_word = !enable || abort || state == SEARCH || pattern_lost || (state == LOCKING && received != expected);

  always_ff @(posedge clk) begin
    previous_valid <= enable && !abort;
    history        <= take_word ? word ^ {32{state == SEARCH && seed_inverted}} : expected;

    if (!enable || abort || pattern_lost)
      words_waited <= '0;
    else if (state != LOCKED && words_waited < timeout_words)
      words_waited <= words_waited + 1'b1;

    case (state)
      SEARCH: begin
        clean_run <= '0;
        bad_run   <= '0;
      end
      LOCKING:
        clean_run <= clean_run + 1'b1;
      LOCKED:
        bad_run <= (mismatches < 6'(LOSS_BITS)) ? '0 : bad_run + 1'b1;
      default: ;
    endcase
  end

endmodule
