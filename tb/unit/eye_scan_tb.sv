// Unit testbench of eye_scan against a behavioural monitor on a PRBS7 eye with a crossing every N codes.
`timescale 1ns/1ps
module eye_scan_tb;

  localparam int LANE_WORDS = 5;      // setting to monitor word latency of the stand-in lane
  localparam int AMPLITUDE  = 60;     // eye half-height in threshold codes
  localparam int NOISE      = 12;     // uniform noise, +-codes

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        abort = 1'b0;
  logic [31:0] word = '0;
  logic [7:0]  mword = '0;
  logic [15:0] words_per_point = 16'd12;
  logic [3:0]  phase_mask = 4'b1111;
  logic [6:0]  dly_step = 7'd3;
  logic [7:0]  thr_step = 8'd12;
  logic [1:0]  mph;
  logic [6:0]  mdly;
  logic        medge;
  logic [7:0]  thr;
  logic        busy, done, fail;
  logic [6:0]  codes_per_ui;
  logic [1:0]  centre_mph;
  logic [6:0]  centre_mdly;
  logic [6:0]  eye_width;
  logic [7:0]  eye_height;
  logic        point_valid;
  logic [7:0]  point_thr;
  logic [1:0]  point_mph;
  logic [6:0]  point_mdly;
  logic [15:0] point_errors;

  eye_scan dut (
    .clk, .rst_n, .start, .abort, .word, .mword, .words_per_point, .phase_mask, .dly_step, .thr_step,
    .mph, .mdly, .medge, .thr, .busy, .done, .fail, .codes_per_ui, .centre_mph, .centre_mdly,
    .eye_width, .eye_height, .point_valid, .point_thr, .point_mph, .point_mdly, .point_errors
  );

  always #0.625 clk = !clk;

  // STAND-IN LANE
  // The monitor at phase k and delay d samples at p = d*stretch[k] + k*N + start_code + skew[k]
  // codes, which is bit floor(p/N) of its lane with a linear crossing 2*ramp[k] codes wide at each
  // bit boundary. Its word holds stream bits 32n + 4j + base[edge] + floor(p/N), one word
  // (16 bits) older from the jump code on, with a marginal capture one code either side, and
  // one decision (4 bits) older from the framing code on, marginal at that code.
  logic prbs [127];
  logic [253:0] stream;             // two periods, so any 32 bits from one start
  int   codes_ui;
  int   start_code;
  int   ramp [4];
  int   stretch [4];         // codes of p a delay code moves
  int   skew [4];
  int   base [2];
  int   jump [4][2];         // -1 for none
  int   frame [4];           // -1 for none
  logic dead_monitor;
  logic frozen [4];          // a phase select whose delay line does not move
  int   glitch_code = -1;    // codes that sample glitch_codes later than their neighbours
  int   glitch_code_2 = -1;
  int   glitch_codes = 0;

  logic [1:0] lane_mph   [LANE_WORDS];
  logic [6:0] lane_mdly  [LANE_WORDS];
  logic       lane_medge [LANE_WORDS];
  logic [7:0] lane_thr   [LANE_WORDS];
  int         word_index = 0;
  int         seed = 11;
  int         failures = 0;

  function automatic int level(int index);
    return prbs[((index % 127) + 127) % 127] ? 1 : -1;
  endfunction

  function automatic logic monitor_bit(int index_base, int position, int threshold, int ramp);
    int bit_index = position / codes_ui;
    int into_ui = position % codes_ui;
    int here = level(index_base + bit_index);
    int value;
    int noise;
    if (into_ui < ramp)
      value = AMPLITUDE * (here * (ramp + into_ui) + level(index_base + bit_index - 1) * (ramp - into_ui))
              / (2 * ramp);
    else if (codes_ui - into_ui < ramp)
      value = AMPLITUDE * (here * (ramp + codes_ui - into_ui)
                           + level(index_base + bit_index + 1) * (ramp - codes_ui + into_ui)) / (2 * ramp);
    else
      value = AMPLITUDE * here;
    noise = int'($unsigned($random(seed)) % (2 * NOISE + 1)) - NOISE;
    return value + noise > threshold;
  endfunction

  always @(posedge clk) begin
    logic [31:0] next_word;
    logic [7:0]  next_mword;
    int k, d, e, position, index_base, jump_code;
    logic late, older;
    for (int i = LANE_WORDS - 1; i > 0; i--) begin
      lane_mph[i]   <= lane_mph[i - 1];
      lane_mdly[i]  <= lane_mdly[i - 1];
      lane_medge[i] <= lane_medge[i - 1];
      lane_thr[i]   <= lane_thr[i - 1];
    end
    lane_mph[0]   <= mph;
    lane_mdly[0]  <= mdly;
    lane_medge[0] <= medge;
    lane_thr[0]   <= thr;

    next_word = stream[(32 * word_index) % 127 +: 32];
    k = lane_mph[LANE_WORDS - 1];
    d = lane_mdly[LANE_WORDS - 1];
    e = lane_medge[LANE_WORDS - 1];
    position = (frozen[k] ? 0 : d * stretch[k]) + k * codes_ui + start_code + skew[k]
               + (d == glitch_code || d == glitch_code_2 ? glitch_codes : 0);
    jump_code = jump[k][e];
    if (jump_code < 0)
      late = 1'b0;
    else if (d > jump_code + 1)
      late = 1'b1;
    else if (d >= jump_code - 1)
      late = $random(seed) % 2 != 0;
    else
      late = 1'b0;
    if (frame[k] < 0 || d < frame[k])
      older = 1'b0;
    else if (d == frame[k])
      older = $random(seed) % 2 != 0;
    else
      older = 1'b1;
    for (int j = 0; j < 8; j++) begin
      index_base = 32 * word_index + 4 * j + base[e] - (late ? 16 : 0) - (older ? 4 : 0);
      next_mword[j] = dead_monitor ? 1'b0
                    : monitor_bit(index_base, position, int'(lane_thr[LANE_WORDS - 1]) - 128,
                                  ramp[k]);
    end
    word  <= next_word;
    mword <= next_mword;
    word_index <= word_index + 1;
  end

  // POINT LOG
  int points = 0;
  int zero_errors [4][128];         // errors at zero threshold, -1 where not scanned
  int extreme_clean = 0;

  // The scan keeps only the present phase select's high code and edge, so they are logged here
  logic       scanned_edge [4];
  logic [6:0] scanned_high [4];

  always @(posedge clk)
    if (point_valid) begin
      points <= points + 1;
      scanned_edge[point_mph] <= medge;
      scanned_high[point_mph] <= dut.window_high;
      if (point_thr == 8'd128)
        zero_errors[point_mph][point_mdly] <= point_errors;
      if ((point_thr < 8'd16 || point_thr > 8'd240) && point_errors == 0)
        extreme_clean <= extreme_clean + 1;
    end

  // FIRST PASS LOG
  logic       pass_clean  [4][2][128];
  logic [5:0] pass_offset [4][2][128];

  always @(posedge clk)
    if (dut.control == dut.C_EDGE_POINT && dut.point_done) begin
      pass_clean[mph][medge][mdly]  <= dut.clean;
      pass_offset[mph][medge][mdly] <= dut.best_offset;
    end

  // EXPECTED
  // First crossing with a clean code before it, and the next one
  function automatic int position_of(int phase, int code);
    return code * stretch[phase] + start_code + skew[phase] + phase * codes_ui;
  endfunction

  function automatic int first_crossing(int phase);
    for (int code = 3; code < 128; code++)
      if (position_of(phase, code) / codes_ui != position_of(phase, code - 1) / codes_ui)
        return code;
    return -1;
  endfunction

  function automatic int expected_edge(int phase);
    int low = first_crossing(phase);
    int middle = 2 * low + codes_ui;
    int rise_distance = jump[phase][0] * 2 - middle;
    int fall_distance = jump[phase][1] * 2 - middle;
    if (rise_distance < 0) rise_distance = -rise_distance;
    if (fall_distance < 0) fall_distance = -fall_distance;
    if (jump[phase][0] < 0) return 0;
    if (jump[phase][1] < 0) return 1;
    return rise_distance >= fall_distance ? 0 : 1;
  endfunction

  function automatic int column_count(int low, int high, int step);
    return (high - low) / step + 1;
  endfunction

  function automatic int threshold_count(int step);
    return 1 + 128 / step + 127 / step;
  endfunction

  function automatic int difference(int a, int b);
    return a > b ? a - b : b - a;
  endfunction

  task automatic run_scan(output int cycles);
    @(posedge clk) start <= 1'b1;
    @(posedge clk) start <= 1'b0;
    @(posedge clk);
    cycles = 0;
    while (!done && cycles < 2000000) begin
      @(posedge clk);
      cycles++;
    end
  endtask

  // TRACKING
  // Every code of the first pass away from a crossing and a word jump must be clean, at the
  // stand-in's bit index less 16 after the jump, plus one offset common to the sweep.
  task automatic check_tracking(string name, int phase);
    int bad = failures;
    for (int e = 0; e < 2; e++) begin
      int common = -1000;
      int checked = 0;
      for (int d = 0; d < 128; d++) begin
        int p = position_of(phase, d);
        int into = p % codes_ui;
        int from_crossing = into < codes_ui - into ? into : codes_ui - into;
        int jump_code = jump[phase][e];
        int expected = p / codes_ui - (jump_code >= 0 && d > jump_code ? 16 : 0);
        if ((jump_code >= 0 && d >= jump_code - 1 && d <= jump_code + 1) ||
            from_crossing <= ramp[phase] / 2)
          continue;
        checked++;
        if (!pass_clean[phase][e][d]) begin
          $display("FAIL %s: phase %0d edge %0d code %0d not clean", name, phase, e, d);
          failures++;
        end else if (common == -1000) begin
          common = int'(pass_offset[phase][e][d]) - expected;
        end else if (int'(pass_offset[phase][e][d]) - expected != common) begin
          $display("FAIL %s: phase %0d edge %0d code %0d at offset %0d, expected %0d", name, phase, e,
                   d, pass_offset[phase][e][d], common + expected);
          failures++;
        end
      end
      $display("%s: phase %0d edge %0d, %0d codes tracked", name, phase, e, checked);
      if (checked < 40) begin
        $display("FAIL %s: only %0d codes away from crossings", name, checked);
        failures++;
      end
    end
    if (failures == bad) $display("PASS %s", name);
  endtask

  // ABORT
  // Aborts a scan once it has run the given cycles, or at its first streamed point (the second
  // pass), and checks that it stays as after reset.
  task automatic check_abort(string name, int wait_cycles, bit at_point);
    int bad = failures;
    int cycles = 0;
    int points_after;
    @(posedge clk) start <= 1'b1;
    @(posedge clk) start <= 1'b0;
    while (cycles < wait_cycles || (at_point && !point_valid)) begin
      @(posedge clk);
      cycles++;
    end
    if (!busy) begin
      $display("FAIL %s: scan not running after %0d cycles", name, cycles);
      failures++;
    end
    @(posedge clk) abort <= 1'b1;
    @(posedge clk) abort <= 1'b0;
    points_after = points;
    repeat (400) begin
      @(posedge clk);
      if (busy || done || fail || point_valid || mph !== 2'd0 || mdly !== 7'd0 || medge !== 1'b0 ||
          thr !== 8'd128 || codes_per_ui !== 7'd0 || centre_mph !== 2'd0 || centre_mdly !== 7'd0 ||
          eye_width !== 7'd0 || eye_height !== 8'd0) begin
        $display("FAIL %s: after abort busy %b done %b fail %b valid %b mph %0d mdly %0d medge %b thr %0d codes %0d %0d %0d %0d %0d",
                 name, busy, done, fail, point_valid, mph, mdly, medge, thr, codes_per_ui,
                 centre_mph, centre_mdly, eye_width, eye_height);
        failures++;
        break;
      end
    end
    $display("%s: aborted after %0d cycles", name, cycles);
    if (failures == bad) $display("PASS %s", name);
  endtask

  // CASES
  task automatic check_scan(string name);
    int bad = failures;
    int cycles, expected_points, outer, top, centre_expected, centre_errors, centre_columns;
    points = 0;
    extreme_clean = 0;
    for (int k = 0; k < 4; k++)
      for (int d = 0; d < 128; d++)
        zero_errors[k][d] = -1;
    run_scan(cycles);
    $display("%s: done %b fail %b after %0d cycles, %0d points; codes per UI %0d, centre mph %0d mdly %0d, width %0d, height %0d",
             name, done, fail, cycles, points, codes_per_ui, centre_mph, centre_mdly, eye_width,
             eye_height);
    if (!done || fail) begin
      $display("FAIL %s: done %b fail %b", name, done, fail);
      failures++;
      return;
    end

    // Edge, window and point count of every phase scanned
    expected_points = 0;
    for (int k = 0; k < 4; k++)
      if (phase_mask[k]) begin
        int low = first_crossing(k);
        $display("%s: phase %0d edge %0d window %0d to %0d, expected edge %0d window %0d to %0d",
                 name, k, scanned_edge[k], dut.window_low[k], scanned_high[k],
                 expected_edge(k), low, low + codes_ui);
        if (scanned_edge[k] !== 1'(expected_edge(k))) begin
          $display("FAIL %s: phase %0d capture edge %0d, expected %0d", name, k,
                   scanned_edge[k], expected_edge(k));
          failures++;
        end
        if (difference(dut.window_low[k], low) > 1 ||
            difference(scanned_high[k], low + codes_ui) > 1) begin
          $display("FAIL %s: phase %0d window off by more than a code", name, k);
          failures++;
        end
        expected_points += column_count(dut.window_low[k], scanned_high[k],
                                        dly_step == 0 ? 1 : dly_step)
                           * threshold_count(thr_step == 0 ? 1 : thr_step);
      end
    if (points != expected_points) begin
      $display("FAIL %s: %0d points streamed, expected %0d", name, points, expected_points);
      failures++;
    end

    // Centre, width and height against the stand-in's eye
    centre_expected = first_crossing(centre_mph) + codes_ui / 2;
    outer = (ramp[centre_mph] * NOISE + AMPLITUDE - 1) / AMPLITUDE;
    top = AMPLITUDE - NOISE;
    $display("%s: expected centre mdly %0d, width %0d, height %0d", name, centre_expected,
             codes_ui - 2 * outer - 2, 2 * top - 1);
    if (difference(codes_per_ui, codes_ui) > 1) begin
      $display("FAIL %s: codes per UI %0d, expected %0d", name, codes_per_ui, codes_ui);
      failures++;
    end
    if (!phase_mask[centre_mph] || difference(centre_mdly, centre_expected) > 2) begin
      $display("FAIL %s: centre mph %0d mdly %0d, expected mdly %0d", name, centre_mph,
               centre_mdly, centre_expected);
      failures++;
    end
    if (difference(eye_width, codes_ui - 2 * outer - 2) > 2 + (dly_step == 0 ? 1 : dly_step)) begin
      $display("FAIL %s: width %0d codes", name, eye_width);
      failures++;
    end
    if (difference(eye_height, 2 * top - 1) > 2 * (thr_step == 0 ? 1 : thr_step)) begin
      $display("FAIL %s: height %0d codes", name, eye_height);
      failures++;
    end
    if (medge !== scanned_edge[centre_mph] || mph !== centre_mph || mdly !== centre_mdly ||
        thr !== 8'd128) begin
      $display("FAIL %s: monitor left at mph %0d mdly %0d medge %0d thr %0d", name, mph, mdly,
               medge, thr);
      failures++;
    end

    // The streamed points themselves
    repeat (2) @(posedge clk);
    centre_errors = 0;
    centre_columns = 0;
    for (int d = centre_expected - 4; d <= centre_expected + 4; d++)
      if (zero_errors[centre_mph][d] >= 0) begin
        centre_columns++;
        centre_errors += zero_errors[centre_mph][d];
      end
    if (centre_columns == 0 || centre_errors != 0) begin
      $display("FAIL %s: %0d mismatches in %0d columns near the centre at zero threshold", name,
               centre_errors, centre_columns);
      failures++;
    end
    if (extreme_clean != 0) begin
      $display("FAIL %s: %0d points at the threshold extremes without mismatches", name,
               extreme_clean);
      failures++;
    end
    if (failures == bad) $display("PASS %s", name);
  endtask

  initial begin
    int cycles, bad;
    logic [6:0] state;
    state = 7'h7f;
    for (int i = 0; i < 127; i++) begin
      prbs[i] = state[6];
      state = {state[5:0], state[6] ^ state[5]};
    end
    for (int i = 0; i < 254; i++)
      stream[i] = prbs[i % 127];
    for (int i = 0; i < LANE_WORDS; i++) begin
      lane_mph[i] = '0;
      lane_mdly[i] = '0;
      lane_medge[i] = 1'b0;
      lane_thr[i] = 8'd128;
    end
    dead_monitor = 1'b0;
    frozen = '{1'b0, 1'b0, 1'b0, 1'b0};
    stretch = '{1, 1, 1, 1};
    frame = '{-1, -1, -1, -1};

    repeat (4) @(posedge clk);
    rst_n <= 1'b1;
    repeat (4) @(posedge clk);
    if (busy || done || fail || point_valid || thr !== 8'd128) begin
      $display("FAIL reset: busy %b done %b fail %b thr %0d", busy, done, fail, thr);
      failures++;
    end else begin
      $display("PASS reset");
    end

    // About 2.7 UI of delay a phase. Phase 0 must take the falling edge, phase 1 the rising one,
    // phase 2 the rising one whose jump is farther from the eye, phase 3 the rising one by default.
    codes_ui = 40; start_code = 7; ramp = '{10, 10, 10, 10};
    skew = '{0, 5, -6, 12};
    base = '{-8, 8};
    jump = '{'{90, -1}, '{-1, 48}, '{110, 55}, '{-1, -1}};
    // Codes 51 and 95 of every phase sample past the next crossing, as a delay table with steps
    // back can, once inside the window and once after it
    glitch_code = 51;
    glitch_code_2 = 95;
    glitch_codes = 30;
    check_scan("four_phases");
    glitch_code = -1;
    glitch_code_2 = -1;

    // The best offset moves by a bit at each crossing and by a word at a jump on both edges, and
    // the first pass must follow it at every code
    phase_mask = 4'b0101;
    jump = '{'{60, 100}, '{-1, -1}, '{30, 75}, '{-1, -1}};
    check_scan("tracking");
    check_tracking("tracking_phase_0", 0);
    check_tracking("tracking_phase_2", 2);
    phase_mask = 4'b1111;
    jump = '{'{90, -1}, '{-1, 48}, '{110, 55}, '{-1, -1}};

    // Abort in the first pass and in the second, then a whole scan must still pass
    check_abort("abort_first_pass", 3000, 1'b0);
    phase_mask = 4'b0010;
    check_abort("abort_second_pass", 0, 1'b1);
    phase_mask = 4'b1111;

    // The word's framing steps by one decision on the first crossing (phase 0), in the eye (1), on
    // the second crossing (2) and after it (3), with no word jump: the rising edge by default.
    jump = '{'{-1, -1}, '{-1, -1}, '{-1, -1}, '{-1, -1}};
    frame = '{first_crossing(0), first_crossing(1) + 20, first_crossing(2) + 40, 100};
    check_scan("framing_steps");
    frame = '{-1, -1, -1, -1};

    // Another delay step and coarser steps on one phase, with the same RTL
    codes_ui = 30; start_code = 3; ramp = '{8, 8, 8, 8};
    skew = '{0, 0, 0, 12};
    base = '{-20, -4};
    jump = '{'{-1, -1}, '{-1, -1}, '{-1, -1}, '{-1, 75}};
    phase_mask = 4'b1000;
    dly_step = 7'd5;
    thr_step = 8'd20;
    check_scan("one_phase_coarse");

    // A monitor that never changes gives no crossings, so the scan must fail
    bad = failures;
    dead_monitor = 1'b1;
    run_scan(cycles);
    $display("dead_monitor: done %b fail %b after %0d cycles", done, fail, cycles);
    if (!done || !fail) begin
      $display("FAIL dead_monitor: done %b fail %b", done, fail);
      failures++;
    end
    if (failures == bad) $display("PASS dead_monitor");

    // No phase select enabled
    bad = failures;
    dead_monitor = 1'b0;
    phase_mask = 4'b0000;
    run_scan(cycles);
    if (!done || !fail) begin
      $display("FAIL no_phase: done %b fail %b", done, fail);
      failures++;
    end
    if (failures == bad) $display("PASS no_phase");

    // Phase 2's delay line stuck: the scan goes on with phase 0 and ends with fail
    bad = failures;
    phase_mask = 4'b0101;
    frozen = '{1'b0, 1'b0, 1'b1, 1'b0};
    codes_ui = 40; start_code = 7; ramp = '{10, 10, 10, 10};
    skew = '{0, 5, -6, 12};
    base = '{-8, 8};
    jump = '{'{90, -1}, '{-1, 48}, '{110, 55}, '{-1, -1}};
    points = 0;
    run_scan(cycles);
    repeat (2) @(posedge clk);
    $display("frozen_phase: done %b fail %b, centre mph %0d mdly %0d, %0d points", done, fail,
             centre_mph, centre_mdly, points);
    if (!done || !fail || centre_mph !== 2'd0 ||
        difference(centre_mdly, first_crossing(0) + codes_ui / 2) > 2 ||
        points != column_count(dut.window_low[0], scanned_high[0], dly_step)
                  * threshold_count(thr_step)) begin
      $display("FAIL frozen_phase: done %b fail %b centre mph %0d mdly %0d points %0d", done, fail,
               centre_mph, centre_mdly, points);
      failures++;
    end
    if (failures == bad) $display("PASS frozen_phase");

    // Phase 0 moves two codes of p a delay code, so its codes per UI are half phase 2's. Its eye
    // is narrower in codes but wider in UI, and must be the centre.
    bad = failures;
    phase_mask = 4'b0101;
    frozen = '{1'b0, 1'b0, 1'b0, 1'b0};
    stretch = '{2, 1, 1, 1};
    ramp = '{2, 10, 16, 10};
    dly_step = 7'd2;
    thr_step = 8'd32;
    jump = '{'{-1, -1}, '{-1, -1}, '{-1, -1}, '{-1, -1}};
    run_scan(cycles);
    $display("unequal_phases: done %b fail %b, codes per UI %0d, centre mph %0d mdly %0d, width %0d",
             done, fail, codes_per_ui, centre_mph, centre_mdly, eye_width);
    if (!done || fail || centre_mph !== 2'd0 || difference(codes_per_ui, codes_ui / 2) > 1 ||
        difference(centre_mdly, first_crossing(0) + codes_ui / 4) > 2) begin
      $display("FAIL unequal_phases: expected mph 0, %0d codes per UI, centre mdly %0d",
               codes_ui / 2, first_crossing(0) + codes_ui / 4);
      failures++;
    end
    if (failures == bad) $display("PASS unequal_phases");

    $display("eye_scan_tb: %0d failures", failures);
    $finish;
  end

endmodule
