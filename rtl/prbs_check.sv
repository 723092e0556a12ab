// PRBS7 and PRBS31 checker on the 32-bit word, self-seeding from the received stream.
module prbs_check #(
  parameter int unsigned LOCK_WORDS  = 8,              // clean words in a row before lock
  parameter int unsigned LOSS_BITS   = 8,              // mismatches that make a word bad
  parameter int unsigned LOSS_WORDS  = 8,              // bad words in a row that drop lock
  parameter logic [31:0] COUNT_LIMIT = 32'hFFFF_FFFF   // saturation of both counters
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        mode,           // 0 PRBS7, 1 PRBS31
  input  logic [31:0] word,           // earliest bit in bit 0
  input  logic [31:0] timeout_words,
  output logic        locked,
  output logic        timed_out,
  output logic [31:0] errors,
  output logic [31:0] checked_words
);

  // SEQUENCE
  // Stream bit n is bit n-7 xor bit n-6 (PRBS7) or bit n-31 xor bit n-28 (PRBS31), as in
  // metra/prbs.py, with no inversion. Bit 32+i of the window is predicted from earlier bits.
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

  function automatic logic [31:0] saturating_add(input logic [31:0] count, input logic [5:0] step);
    logic [32:0] sum;
    sum = {1'b0, count} + {27'b0, step};
    return (sum > {1'b0, COUNT_LIMIT}) ? COUNT_LIMIT : sum[31:0];
  endfunction

  // STATE
  typedef enum logic [1:0] {SEARCH, LOCKING, LOCKED} state_t;

  state_t      state;
  logic        enable_q;
  logic        previous_valid;
  logic [31:0] previous;          // last received word
  logic [31:0] reference;         // last expected word
  logic [31:0] expected;
  logic [31:0] clean_run;
  logic [31:0] words_waited;
  logic [31:0] bad_run;
  logic        seed_ok;
  logic [5:0]  mismatches;

  assign expected = extend(mode, reference);
  assign mismatches = popcount(word ^ expected);

  // A seed needs a self-consistent window with both levels in it, so a dead input (all zero or
  // all one) never seeds the generator.
  assign seed_ok = previous_valid
                && self_mismatch(mode, previous, word) == '0
                && {word, previous} != '0
                && {word, previous} != '1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= SEARCH;
      enable_q       <= 1'b0;
      previous_valid <= 1'b0;
      previous       <= '0;
      reference      <= '0;
      clean_run      <= '0;
      words_waited   <= '0;
      bad_run        <= '0;
      locked         <= 1'b0;
      timed_out      <= 1'b0;
      errors         <= '0;
      checked_words  <= '0;
    end else begin
      enable_q <= enable;

      if (!enable) begin
        state          <= SEARCH;
        previous_valid <= 1'b0;
        clean_run      <= '0;
        words_waited   <= '0;
        bad_run        <= '0;
        locked         <= 1'b0;
        timed_out      <= 1'b0;
      end else begin
        previous       <= word;
        previous_valid <= 1'b1;

        // Lock time-out
        if (state != LOCKED && !timed_out) begin
          if (words_waited >= timeout_words)
            timed_out <= 1'b1;
          else
            words_waited <= words_waited + 1;
        end

        // Counters start again with every test
        if (!enable_q) begin
          errors        <= '0;
          checked_words <= '0;
        end

        case (state)
          SEARCH:
            if (seed_ok) begin
              reference <= word;
              clean_run <= '0;
              state     <= LOCKING;
            end

          LOCKING:
            if (word == expected) begin
              reference <= expected;
              clean_run <= clean_run + 1;
              if (clean_run + 1 >= LOCK_WORDS) begin
                state  <= LOCKED;
                locked <= 1'b1;
              end
            end else begin
              state <= SEARCH;
            end

          // A run of words that each miss by LOSS_BITS or more is a lost pattern, not a bit error
          // rate: the checker seeds again with a fresh time-out, and keeps its counts.
          LOCKED: begin
            reference     <= expected;
            errors        <= saturating_add(errors, mismatches);
            checked_words <= saturating_add(checked_words, 6'd1);
            if (mismatches < 6'(LOSS_BITS))
              bad_run <= '0;
            else if (bad_run + 1 >= LOSS_WORDS) begin
              bad_run      <= '0;
              words_waited <= '0;
              locked       <= 1'b0;
              state        <= SEARCH;
            end else
              bad_run <= bad_run + 1;
          end

          default:
            state <= SEARCH;
        endcase
      end
    end

endmodule
