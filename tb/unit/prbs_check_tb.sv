// Unit testbench of prbs_check: lock at every word alignment, counted errors, dead inputs.
`timescale 1ns/1ps
module prbs_check_tb;

  localparam int PRBS7_BITS  = 127;
  localparam int PRBS31_BITS = 8192;
  localparam int LIMIT       = 127;             // both counts of the small copy, 7 bits

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        enable = 1'b0;
  logic        mode = 1'b0;
  logic [31:0] word = '0;
  logic [3:0]  timeout_code = 4'd10;   // 1024 words
  logic        locked, timed_out, small_locked, small_timed_out;
  logic [11:0] errors, small_errors;
  logic [31:0] checked_words, small_checked;
  logic        inverted, small_inverted;
  logic        abort = 1'b0;

  bit prbs7_stream [PRBS7_BITS];
  bit prbs31_stream [PRBS31_BITS];
  int failures = 0;
  int passes = 0;

  always #0.5 clk = !clk;

  prbs_check dut (
    .clk, .rst_n, .enable, .abort, .mode, .word, .timeout_code,
    .locked, .timed_out, .inverted, .errors, .checked_words
  );

  // Saturation is checked on a copy with a low limit
  prbs_check #(.ERROR_BITS(7), .WORD_BITS(7)) dut_small (
    .clk, .rst_n, .enable, .abort, .mode, .word, .timeout_code,
    .locked(small_locked), .timed_out(small_timed_out), .inverted(small_inverted),
    .errors(small_errors[6:0]), .checked_words(small_checked[6:0])
  );

  assign small_errors[11:7]  = '0;
  assign small_checked[31:7] = '0;

  // STREAMS
  // PRBS7 comes from metra/prbs.py through a file; PRBS31 is generated here in the same form.
  task automatic load_streams;
    string path;
    int file, code;
    bit [30:0] state;
    if (!$value$plusargs("prbs7=%s", path)) $fatal(1, "prbs_check_tb: no +prbs7=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "prbs_check_tb: cannot open %s", path);
    for (int n = 0; n < PRBS7_BITS; n++) begin
      int value;
      code = $fscanf(file, "%d", value);
      if (code != 1 || (value != 0 && value != 1)) $fatal(1, "prbs_check_tb: %s bit %0d unreadable", path, n);
      prbs7_stream[n] = value[0];
    end
    $fclose(file);

    state = '1;
    for (int n = 0; n < PRBS31_BITS; n++) begin
      prbs31_stream[n] = state[30] ^ state[27];
      state = {state[29:0], prbs31_stream[n]};
    end
  endtask

  function automatic logic [31:0] stream_word(input logic prbs31, input int start);
    for (int i = 0; i < 32; i++)
      stream_word[i] = prbs31 ? prbs31_stream[(start + i) % PRBS31_BITS] : prbs7_stream[(start + i) % PRBS7_BITS];
  endfunction

  // HELPERS
  task automatic check(input string name, input logic condition, input string detail);
    if (condition) passes++;
    else begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  task automatic restart(input logic prbs31);
    @(negedge clk);
    enable = 1'b0;
    mode = prbs31;
    @(negedge clk);
    @(negedge clk);
    enable = 1'b1;
  endtask

  // Sends count words of the stream from bit start, and returns the word index at which lock rose
  task automatic send(input logic prbs31, inout int start, input int count, output int lock_word);
    lock_word = -1;
    for (int k = 0; k < count; k++) begin
      word = stream_word(prbs31, start);
      start += 32;
      @(negedge clk);
      if (locked && lock_word < 0) lock_word = k;
    end
  endtask

  // Inverted stream with single-bit errors in every third word after lock
  task automatic send_inverted(input logic prbs31, inout int start, input int count, input int flip_from,
                               output int lock_word, output int flipped);
    lock_word = -1;
    flipped = 0;
    for (int k = 0; k < count; k++) begin
      word = ~stream_word(prbs31, start);
      if (k >= flip_from && k % 3 == 0) begin
        word[(k * 7) % 32] = !word[(k * 7) % 32];
        flipped++;
      end
      start += 32;
      @(negedge clk);
      if (locked && lock_word < 0) lock_word = k;
    end
  endtask

  task automatic send_constant(input logic [31:0] value, input int count);
    for (int k = 0; k < count; k++) begin
      word = value;
      @(negedge clk);
    end
  endtask

  // TESTS
  task automatic test_alignment(input logic prbs31, input string name);
    int start, lock_word, bad;
    bad = failures;
    for (int offset = 0; offset < 64; offset++) begin
      restart(prbs31);
      start = offset * 37 + offset / 32;
      send(prbs31, start, 40, lock_word);
      check(name, lock_word >= 0 && lock_word <= 12,
            $sformatf("offset %0d locked at word %0d", offset, lock_word));
      check(name, errors == 0 && checked_words == 40 - 1 - lock_word,
            $sformatf("offset %0d: %0d errors in %0d words", offset, errors, checked_words));
    end
    if (failures == bad) $display("PASS %s", name);
  endtask

  task automatic test_errors(input logic prbs31, input string name);
    int start, lock_word, first_lock, bad;
    logic [31:0] flips [4] = '{32'h0000_0001, 32'h8000_0000, 32'h0001_0110, 32'h0000_0000};
    bad = failures;
    restart(prbs31);
    start = 5;
    send(prbs31, start, 20, first_lock);
    check(name, locked && errors == 0, "no clean lock before the flipped bits");
    for (int k = 0; k < 4; k++) begin
      word = stream_word(prbs31, start) ^ flips[k];
      start += 32;
      @(negedge clk);
    end
    send(prbs31, start, 10, lock_word);
    check(name, errors == 5, $sformatf("%0d errors counted for 5 flipped bits", errors));
    check(name, checked_words == 20 - 1 - first_lock + 14,
          $sformatf("%0d checked words, lock at word %0d of 20 then 14 more", checked_words, first_lock));
    check(name, locked, "lock lost after flipped bits");
    if (failures == bad) $display("PASS %s", name);
  endtask

  task automatic test_inverted(input logic prbs31, input string name);
    int start, lock_word, flipped, bad;
    bad = failures;
    for (int offset = 0; offset < 8; offset++) begin
      restart(prbs31);
      start = offset * 53 + 11;
      send_inverted(prbs31, start, 60, 20, lock_word, flipped);
      check(name, lock_word >= 0 && lock_word <= 12, $sformatf("offset %0d locked at word %0d", offset, lock_word));
      check(name, locked && inverted, $sformatf("offset %0d: locked %b inverted %b", offset, locked, inverted));
      check(name, errors == flipped, $sformatf("offset %0d: %0d errors for %0d flipped bits", offset, errors, flipped));
    end
    restart(prbs31);
    start = 0;
    send(prbs31, start, 20, lock_word);
    check(name, locked && !inverted, $sformatf("true stream after the inverted ones: locked %b inverted %b", locked,
                                               inverted));
    if (failures == bad) $display("PASS %s", name);
  endtask

  // An abort drops lock and the flag at once, and the checker seeds again when it is released
  task automatic test_abort(input string name);
    int start, lock_word, flipped, bad;
    bad = failures;
    restart(1'b1);
    start = 7;
    send_inverted(1'b1, start, 20, 100, lock_word, flipped);
    check(name, locked && inverted, "no inverted lock before the abort");
    abort = 1'b1;
    word = ~stream_word(1'b1, start);
    start += 32;
    @(negedge clk);
    check(name, !locked && !inverted && !timed_out, $sformatf("after abort: locked %b inverted %b timed out %b",
                                                              locked, inverted, timed_out));
    abort = 1'b0;
    send(1'b1, start, 20, lock_word);
    check(name, lock_word >= 0 && lock_word <= 12 && !inverted && errors == 0,
          $sformatf("after abort: lock at word %0d, inverted %b, %0d errors", lock_word, inverted, errors));
    if (failures == bad) $display("PASS %s", name);
  endtask

  task automatic test_dead(input logic [31:0] value, input logic prbs31, input string name);
    int bad;
    bad = failures;
    timeout_code = 5;   // 32 words
    restart(prbs31);
    send_constant(value, 24);
    check(name, !timed_out, "timed out before 32 words");
    send_constant(value, 16);
    check(name, timed_out, "no time-out after 32 words");
    check(name, !locked, "locked on a dead input");
    send_constant(value, 200);
    check(name, !locked, "locked on a dead input later");
    timeout_code = 10;
    if (failures == bad) $display("PASS %s", name);
  endtask

  task automatic test_wrong_mode(input string name);
    int start, lock_word, bad;
    bad = failures;
    restart(1'b0);
    start = 0;
    send(1'b1, start, 200, lock_word);
    check(name, lock_word < 0, "PRBS7 checker locked on PRBS31");
    restart(1'b1);
    start = 0;
    send(1'b0, start, 200, lock_word);
    check(name, lock_word < 0, "PRBS31 checker locked on PRBS7");
    if (failures == bad) $display("PASS %s", name);
  endtask

  task automatic test_saturation(input string name);
    int start, lock_word, bad;
    bad = failures;
    restart(1'b0);
    start = 0;
    send(1'b0, start, 20, lock_word);
    for (int k = 0; k < 4; k++) begin
      word = ~stream_word(1'b0, start);
      start += 32;
      @(negedge clk);
    end
    // A word's errors reach the count a word later
    send(1'b0, start, 1, lock_word);
    check(name, small_errors == LIMIT, $sformatf("%0d errors at a limit of %0d", small_errors, LIMIT));
    check(name, errors == 128, $sformatf("%0d errors for 128 inverted bits", errors));
    send(1'b0, start, 150, lock_word);
    check(name, small_checked == LIMIT, $sformatf("%0d checked words at a limit of %0d", small_checked, LIMIT));
    check(name, checked_words > LIMIT, $sformatf("%0d checked words without a limit", checked_words));
    if (failures == bad) $display("PASS %s", name);
  endtask

  // Seven bad words in a row keep lock, eight drop it, and the checker seeds again on the stream
  task automatic test_loss(input logic prbs31, input string name);
    int start, lock_word, bad;
    logic [31:0] counted;
    bad = failures;
    restart(prbs31);
    start = 3;
    send(prbs31, start, 20, lock_word);
    check(name, locked, "no lock before the bad words");
    for (int k = 0; k < 7; k++) begin
      word = stream_word(prbs31, start) ^ 32'h0F0F_00FF;
      start += 32;
      @(negedge clk);
    end
    send(prbs31, start, 1, lock_word);
    check(name, locked, "lock lost after seven bad words and a good one");
    for (int k = 0; k < 7; k++) begin
      word = stream_word(prbs31, start) ^ 32'h0000_00FF;
      start += 32;
      @(negedge clk);
    end
    check(name, locked, "lock lost after seven words of eight mismatches");
    word = stream_word(prbs31, start) ^ 32'h0000_00FF;
    start += 32;
    @(negedge clk);
    check(name, locked, "lock lost before the eighth bad word was registered");
    send(prbs31, start, 1, lock_word);
    check(name, !locked, "lock held after eight words of eight mismatches");
    check(name, errors == 7 * 16 + 8 * 8, $sformatf("%0d errors for %0d mismatched bits", errors, 7 * 16 + 8 * 8));
    counted = checked_words;
    send(prbs31, start, 20, lock_word);
    check(name, lock_word >= 0 && lock_word <= 12, $sformatf("lock again at word %0d", lock_word));
    check(name, !timed_out, "timed out while seeding again");
    check(name, errors == 7 * 16 + 8 * 8, $sformatf("%0d errors after lock again", errors));
    check(name, checked_words == counted + 20 - 1 - lock_word,
          $sformatf("%0d checked words, %0d before the loss and lock again at word %0d", checked_words, counted,
                    lock_word));
    if (failures == bad) $display("PASS %s", name);
  endtask

  initial begin
    load_streams();
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    test_alignment(1'b0, "prbs7_alignment");
    test_alignment(1'b1, "prbs31_alignment");
    test_errors(1'b0, "prbs7_errors");
    test_errors(1'b1, "prbs31_errors");
    test_dead(32'h0000_0000, 1'b0, "prbs7_all_zero");
    test_dead(32'hFFFF_FFFF, 1'b0, "prbs7_all_one");
    test_dead(32'h0000_0000, 1'b1, "prbs31_all_zero");
    test_dead(32'hFFFF_FFFF, 1'b1, "prbs31_all_one");
    test_wrong_mode("wrong_mode");
    test_saturation("saturation");
    test_loss(1'b0, "prbs7_loss_of_lock");
    test_loss(1'b1, "prbs31_loss_of_lock");
    test_inverted(1'b0, "prbs7_inverted");
    test_inverted(1'b1, "prbs31_inverted");
    test_abort("abort");

    $display("prbs_check_tb: %0d checks, %0d failures", passes + failures, failures);
    $finish;
  end

endmodule
