// Unit testbench of agc_loop against a detector on amplitude times each code's transimpedance.
`timescale 1ns/1ps
module agc_loop_tb;

  localparam int LOOP_CYCLES = 300;   // swing follows a gain change only after this
  localparam int SYNC_CYCLES = 2;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        abort = 1'b0;
  logic        det_sync;
  logic [15:0] wait_cycles = '0;
  logic [3:0]  agc;
  logic [1:0]  dsel;
  logic        busy, done;

  agc_loop dut (.clk, .rst_n, .start, .abort, .det_sync, .wait_cycles, .agc, .dsel, .busy, .done);

  always #0.625 clk = !clk;

  // STAND-IN DETECTOR
  // TIA with S2D transimpedance at 0000, 0001, 0011, 0111, 1111 (about 50.8 to 36.2 dBOhm), and
  // detector trips 3 dB apart from 60 mVpp. Swing in uVpp is amplitude in uApp times ohms.
  int zt_ohm [5] = '{347, 219, 145, 98, 65};
  int trip_uv [4] = '{60000, 85000, 120000, 170000};

  int          amplitude_ua = 0;
  int          settled_index = 0;        // code index the swing has settled to
  int          since_change = 0;
  logic [3:0]  last_agc = 4'b0000;
  logic [SYNC_CYCLES-1:0] sync_pipe = '0;
  int          seed = 5;
  int          failures = 0;

  function automatic int code_index(logic [3:0] code);
    case (code)
      4'b0000: return 0;
      4'b0001: return 1;
      4'b0011: return 2;
      4'b0111: return 3;
      4'b1111: return 4;
      default: return -1;
    endcase
  endfunction

  function automatic logic [3:0] index_code(int index);
    return 4'((1 << index) - 1);
  endfunction

  function automatic logic detector(int index, logic [1:0] level);
    int swing = amplitude_ua * zt_ohm[index];
    int trip = trip_uv[level];
    // Within 2 % of the trip the comparator chatters
    if (swing * 50 > trip * 49 && swing * 50 < trip * 51)
      return $urandom(seed) % 2;
    return swing > trip;
  endfunction

  always @(posedge clk) begin
    if (agc !== last_agc) begin
      last_agc     <= agc;
      since_change <= 0;
    end else if (since_change < LOOP_CYCLES) begin
      since_change <= since_change + 1;
    end else if (code_index(agc) >= 0) begin
      settled_index <= code_index(agc);
    end
    sync_pipe <= {sync_pipe[SYNC_CYCLES-2:0], detector(settled_index, dsel)};
  end

  assign det_sync = sync_pipe[SYNC_CYCLES-1];

  // REFERENCE
  function automatic int expected_index(int amplitude, int index = 0);
    forever begin
      if (index < 4 && amplitude * zt_ohm[index] > trip_uv[2])
        index++;
      else if (index > 0 && amplitude * zt_ohm[index] < trip_uv[0])
        index--;
      else
        return index;
    end
  endfunction

  // CASES
  task automatic run_loop(int wait_count, output logic [3:0] code, output int cycles);
    wait_cycles <= 16'(wait_count);
    @(posedge clk) start <= 1'b1;
    @(posedge clk) start <= 1'b0;
    @(posedge clk);
    cycles = 0;
    while (!done && cycles < 200000) begin
      @(posedge clk);
      cycles++;
    end
  endtask

  task automatic run_case(string name, int amplitude, int low_index, int high_index);
    int bad = failures;
    logic [3:0] code_once, code_twice;
    int cycles;
    amplitude_ua = amplitude;
    repeat (LOOP_CYCLES + 10) @(posedge clk);

    // Wait just over the loops' settling, then twice as long
    run_loop(LOOP_CYCLES + 20, code_once, cycles);
    code_once = agc;
    $display("%s: %0d uApp, wait %0d: agc %b after %0d cycles, done %b",
             name, amplitude, LOOP_CYCLES + 20, code_once, cycles, done);
    if (!done || busy || dsel !== 2'd0) begin
      $display("FAIL %s: done %b busy %b dsel %0d at the end", name, done, busy, dsel);
      failures++;
    end
    run_loop(2 * LOOP_CYCLES, code_twice, cycles);
    code_twice = agc;
    $display("%s: %0d uApp, wait %0d: agc %b after %0d cycles", name, amplitude,
             2 * LOOP_CYCLES, code_twice, cycles);

    if (code_index(code_once) < low_index || code_index(code_once) > high_index ||
        code_index(code_twice) < low_index || code_index(code_twice) > high_index) begin
      $display("FAIL %s: codes %b and %b, expected %b to %b", name, code_once, code_twice,
               index_code(low_index), index_code(high_index));
      failures++;
    end
    if (low_index == high_index && code_once !== code_twice) begin
      $display("FAIL %s: code %b with one wait and %b with twice the wait", name, code_once,
               code_twice);
      failures++;
    end
    if (failures == bad) $display("PASS %s", name);
  endtask

  initial begin
    logic [3:0] code;
    int cycles, bad;
    repeat (4) @(posedge clk);
    rst_n <= 1'b1;
    repeat (4) @(posedge clk);
    if (agc !== 4'b0000 || dsel !== 2'd0 || busy || done) begin
      $display("FAIL reset: agc %b dsel %0d busy %b done %b", agc, dsel, busy, done);
      failures++;
    end else begin
      $display("PASS reset");
    end

    run_case("weak", 20, expected_index(20), expected_index(20));
    run_case("nominal", 100, expected_index(100), expected_index(100));
    run_case("one_step", 500, expected_index(500), expected_index(500));
    run_case("three_steps", 1000, expected_index(1000), expected_index(1000));
    run_case("overload", 3000, 4, 4);
    // 121 mV at 0000 sits on the upper trip, where det chatters
    run_case("near_upper_trip", 349, 0, 1);

    // Light falls while the loop is at 0111, so it must step back through the lower threshold
    bad = failures;
    amplitude_ua = 1000;
    repeat (LOOP_CYCLES + 10) @(posedge clk);
    wait_cycles <= 16'(LOOP_CYCLES + 20);
    @(posedge clk) start <= 1'b1;
    @(posedge clk) start <= 1'b0;
    wait (agc == 4'b0111);
    amplitude_ua = 300;
    cycles = 0;
    while (!done && cycles < 200000) begin
      @(posedge clk);
      cycles++;
    end
    $display("step_back: 1000 then 300 uApp: agc %b, expected %b", agc,
             index_code(expected_index(300, 3)));
    if (!done || agc !== index_code(expected_index(300, 3)) || agc === 4'b0111) begin
      $display("FAIL step_back: agc %b done %b", agc, done);
      failures++;
    end
    if (failures == bad) $display("PASS step_back");

    // Reading det before the loops settle must give another code, or the stand-in hides R12
    bad = failures;
    amplitude_ua = 1000;
    repeat (LOOP_CYCLES + 10) @(posedge clk);
    run_loop(0, code, cycles);
    $display("no_wait: 1000 uApp, wait 0: agc %b", agc);
    if (agc === index_code(expected_index(1000))) begin
      $display("FAIL no_wait: the stand-in gives the settled code without a wait");
      failures++;
    end
    if (failures == bad) $display("PASS no_wait");

    // An abort in the middle of the steps returns to idle at 0000, and the next start runs in full
    bad = failures;
    amplitude_ua = 1000;
    repeat (LOOP_CYCLES + 10) @(posedge clk);
    wait_cycles <= 16'(LOOP_CYCLES + 20);
    @(posedge clk) start <= 1'b1;
    @(posedge clk) start <= 1'b0;
    wait (agc == 4'b0011);
    @(posedge clk) abort <= 1'b1;
    @(posedge clk) abort <= 1'b0;
    #0.1;
    if (busy || done || agc !== 4'b0000 || dsel !== 2'd0) begin
      $display("FAIL abort: after the abort agc %b dsel %0d busy %b done %b", agc, dsel, busy, done);
      failures++;
    end
    repeat (LOOP_CYCLES + 10) @(posedge clk);
    if (busy || agc !== 4'b0000) begin
      $display("FAIL abort: the loop ran on after the abort, agc %b busy %b", agc, busy);
      failures++;
    end
    run_loop(LOOP_CYCLES + 20, code, cycles);
    $display("abort: 1000 uApp, aborted at 0011 then run again: agc %b", agc);
    if (!done || agc !== index_code(expected_index(1000))) begin
      $display("FAIL abort: agc %b done %b after the run that followed", agc, done);
      failures++;
    end
    if (failures == bad) $display("PASS abort");

    $display("agc_loop_tb: %0d failures", failures);
    $finish;
  end

endmodule
