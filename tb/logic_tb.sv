// Self-checking bench of metra_logic around the real-number lane model at one corner.
`timescale 1ps/1fs
module logic_tb;
  import rnm_params::*;

  // REGISTER ADDRESSES
  localparam logic [7:0] CONTROL       = 8'h01;
  localparam logic [7:0] STATUS        = 8'h02;
  localparam logic [7:0] PRBS_ERRORS   = 8'h04;
  localparam logic [7:0] PRBS_WORDS    = 8'h05;
  localparam logic [7:0] SCAN_POINT    = 8'h07;
  localparam logic [7:0] SCAN_ERRORS   = 8'h08;
  localparam logic [7:0] SCAN_POINTS   = 8'h09;
  localparam logic [7:0] SETTLE_CYCLES = 8'h10;
  localparam logic [7:0] CHANGE_WAIT   = 8'h11;
  localparam logic [7:0] AGC_WAIT      = 8'h12;
  localparam logic [7:0] LIGHT_TIMEOUT = 8'h14;
  localparam logic [7:0] AGC_TIMEOUT   = 8'h15;
  localparam logic [7:0] PRBS_TIMEOUT  = 8'h16;
  localparam logic [7:0] SCAN_WORDS    = 8'h18;
  localparam logic [7:0] SCAN_SETTINGS = 8'h19;

  // SEQUENCER STEPS
  localparam logic [3:0] CALIBRATE    = 4'd1;
  localparam logic [3:0] LIGHT_SETTLE = 4'd4;
  localparam logic [3:0] AGC          = 4'd5;
  localparam logic [3:0] PRBS         = 4'd6;
  localparam logic [3:0] SCAN         = 4'd7;
  localparam logic [3:0] READY        = 4'd8;
  localparam int         STEPS        = 9;

  localparam int PATTERN_PRBS7  = 0;
  localparam int PATTERN_PRBS31 = 1;
  localparam int PATTERN_ZEROS  = 2;
  localparam int PATTERN_ONES   = 3;

  // TOLERANCES
  localparam real LIGHT_DARK_MV    = 10.0;   // trims with light against trims found dark
  localparam int  TRIM_CODES       = 2;      // trim against the parameter file's offset
  localparam int  REPEAT_CODES     = 3;      // two bring-ups' trims, about 1.2 codes rms apart from noise at slow
  localparam real UI_CODES         = 3.0;    // codes per UI against the delay table
  localparam int  CHECK_WORDS      = 64;     // PRBS words read after Ready
  localparam real SCAN_ERROR_RATE  = 1e-4;   // PRBS errors a bit while the monitor scans
  localparam int  OUTCOME_LIMIT    = 60000;  // word cycles before a bring-up counts as hung
  localparam real WATCHDOG_PS      = 400e6;  // whole run, about ten times its length
  localparam int  INJECTED_ERRORS  = 24;     // single-bit errors sent to a locked checker
  localparam int  ERROR_SPACING    = 6;      // ck1g6 cycles between them, three words
  localparam int  ABORT_CYCLES     = 4;      // word cycles from a restart to every engine idle
  localparam int  MAX_RESTARTS     = 32;

  // LANE AND LOGIC
  logic        rst_n;
  logic [15:0] d, lane_d;
  logic [3:0]  m, lane_m;
  logic        det, ck1g6;
  logic [7:0]  reg_addr = '0;
  logic        reg_write = 1'b0;
  logic [31:0] reg_wdata = '0;
  logic [31:0] reg_rdata;
  logic        clk_word;
  logic [31:0] word;
  logic [5:0]  t0, t1, t2, t3, mtrim;
  logic [7:0]  thr;
  logic [1:0]  mph;
  logic [6:0]  mdly;
  logic        medge;
  logic [3:0]  agc;
  logic [1:0]  dsel;
  logic        cal, ready, fail;
  logic [3:0]  fail_code;

  lane_model lane (
    .t0, .t1, .t2, .t3, .mtrim, .thr, .mph, .mdly, .medge, .agc, .dsel, .cal, .det, .d(lane_d), .m(lane_m), .ck1g6);

  metra_logic dut (.*);

  // STREAM POLARITY AND BIT ERRORS
  // An inverted stream is made by inverting the decisions while cal is low. With cal high the
  // samplers see no data, so calibration is the same for either polarity. A bit error is one
  // decision flipped for exactly one ck1g6 capture edge.
  bit          invert_stream = 0;
  logic [15:0] flip = '0;

  assign d = lane_d ^ {16{invert_stream && !cal}} ^ flip;
  assign m = lane_m ^ {4{invert_stream && !cal}};

  // SETTINGS
  // Waits are in word cycles. The bench's parameter file has its loops sped up by the same factor
  // as these waits are shortened from the register defaults, so every wait still covers the
  // loops' settling by the margin it has in the lane.
  string cases = "all";
  string trace_path = "";
  string points_path = "";
  int    base_wait = 64;
  // The scan's first pass visits every delay code on both capture edges whatever the settings,
  // about 8,500 word cycles. One phase select (whose 2 UI span holds a UI), 4 words a point and
  // every 4th delay and 32nd threshold code add under 2,000 cycles to it.
  int    scan_words = 4;
  int    scan_mask = 1;
  int    scan_dly_step = 4;
  int    scan_thr_step = 32;
  real   amplitude = 100e-6;
  int    pattern = PATTERN_PRBS7;
  real   eye_centre_steps = -1.0;
  real   eye_width_steps = -1.0;
  string restarts = "";

  // TALLIES
  int    checks = 0;
  int    failures = 0;
  int    assertion_failures = 0;
  int    cases_run = 0;
  int    case_failures;
  string case_name = "";

  task automatic check(input bit condition, input string detail);
    checks++;
    if (!condition) begin
      failures++;
      case_failures++;
      $display("FAIL %s: %s", case_name, detail);
    end
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_failures = 0;
    cases_run++;
    $display("CASE %s at %0.1f ns", name, $realtime / 1000.0);
  endtask

  task automatic end_case();
    if (case_failures == 0) $display("PASS %s", case_name);
  endtask

  function automatic bit selected(input string name);
    string list;
    list = {",", cases, ","};
    if (cases == "all") return name != "train" && name != "bringup";
    for (int i = 0; i + name.len() + 2 <= list.len(); i++)
      if (list.substr(i, i + name.len() + 1) == {",", name, ","}) return 1;
    return 0;
  endfunction

  // REGISTER PORT
  task automatic write_register(input logic [7:0] address, input logic [31:0] value);
    @(negedge clk_word);
    reg_addr = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge clk_word);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [7:0] address, output logic [31:0] value);
    @(negedge clk_word);
    reg_addr = address;
    #1 value = reg_rdata;
  endtask

  // BRING-UP
  logic [31:0] control_bits;

  task automatic start_bringup(input int wait_cycles, input bit prbs31, input bit scan);
    // Reset is released between clock edges. Released on an edge, the synchroniser would see it
    // on that edge or the next depending on the simulator's event order, which moves the divider.
    rst_n = 1'b0;
    repeat (3) @(posedge ck1g6);
    @(negedge ck1g6);
    rst_n = 1'b1;
    repeat (7) @(posedge ck1g6);
    write_register(SETTLE_CYCLES, wait_cycles);
    write_register(CHANGE_WAIT, wait_cycles);
    write_register(AGC_WAIT, wait_cycles);
    write_register(LIGHT_TIMEOUT, 2 * wait_cycles);
    write_register(AGC_TIMEOUT, 16 * wait_cycles);
    write_register(PRBS_TIMEOUT, 128);
    write_register(SCAN_WORDS, scan_words);
    write_register(SCAN_SETTINGS, (scan_thr_step << 16) | (scan_dly_step << 8) | scan_mask);
    control_bits = (prbs31 << 9) | (scan << 8);
    write_register(CONTROL, control_bits);
  endtask

  task automatic wait_outcome(output int cycles);
    cycles = 0;
    while (!ready && !fail && cycles < OUTCOME_LIMIT) begin
      @(posedge clk_word);
      cycles++;
    end
    #1;
  endtask

  // CODES AND EXPECTATIONS
  typedef struct packed {
    logic [4:0][5:0] trims;
    logic [3:0]      agc;
    logic [1:0]      dsel;
  } codes_t;

  function automatic codes_t present_codes();
    return {mtrim, t3, t2, t1, t0, agc, dsel};
  endfunction

  function automatic int trim_of(input codes_t codes, input int sampler);
    logic [29:0] trims;
    trims = codes.trims;
    return $signed(trims[6 * sampler +: 6]);
  endfunction

  function automatic string trims_text(input codes_t codes);
    return $sformatf("%0d %0d %0d %0d %0d", trim_of(codes, 0), trim_of(codes, 1), trim_of(codes, 2),
                     trim_of(codes, 3), trim_of(codes, 4));
  endfunction

  // AGC code whose swing is first at or under the upper detector threshold, as agc_loop steps
  function automatic int expected_agc_index(input real swing_a);
    int index;
    index = 0;
    while (index < 4 && swing_a * agc_zt_ohm[index] > detector_trip_vpp[dut.gain_loop.UPPER_DSEL]) index++;
    return index;
  endfunction

  function automatic logic [3:0] thermometer(input int index);
    return 4'((1 << index) - 1);
  endfunction

  // Trip point at the chain's own output for no input, which the trims take out with the offset
  function automatic int ideal_trim(input int sampler);
    return $rtoi($floor((limiter(0.0) - offset_v[sampler]) / trim_step_v[sampler] + 0.5));
  endfunction

  function automatic int distance(input int a, input int b);
    return a > b ? a - b : b - a;
  endfunction

  task automatic check_trims_calibrated(input codes_t codes, input int skip);
    for (int k = 0; k < 5; k++)
      if (k != skip)
        check(distance(trim_of(codes, k), ideal_trim(k)) <= TRIM_CODES,
              $sformatf("sampler %0d trim %0d, offset %.2f mV wants %0d", k, trim_of(codes, k),
                        offset_v[k] * 1e3, ideal_trim(k)));
  endtask

  task automatic check_ready(input int cycles, input string what);
    check(ready && !fail && fail_code == 0,
          $sformatf("%s: ready %b fail %b code %0d after %0d cycles", what, ready, fail, fail_code, cycles));
  endtask

  task automatic check_clean_words();
    logic [31:0] errors, words;
    repeat (CHECK_WORDS) @(posedge clk_word);
    read_register(PRBS_ERRORS, errors);
    read_register(PRBS_WORDS, words);
    check(dut.prbs_locked && !dut.prbs_inverted && words >= CHECK_WORDS && errors == 0,
          $sformatf("locked %b inverted %b, %0d errors in %0d words", dut.prbs_locked, dut.prbs_inverted, errors,
                    words));
  endtask

  // CONTINUOUS ASSERTIONS
  // Taken on every word clock once the logic is out of reset.
  bit dead_input = 0;
  bit out_of_reset = 0;
  bit agc_running = 0;
  logic [3:0] last_agc;
  int agc_steps, agc_backs;

  always @(posedge clk_word) out_of_reset <= rst_n && dut.rst_word_n;

  always @(posedge clk_word) if (out_of_reset) begin
    assert ((^{t0, t1, t2, t3, mtrim, thr, mph, mdly, medge, agc, dsel, cal, ready, fail, fail_code}) !== 1'bx)
      else begin
        assertion_failures++;
        $error("%s: unknown lane code or status: trims %h %h %h %h %h, thr %h, mph %h, mdly %h, medge %b, agc %h, dsel %h, cal %b, ready %b, fail %b, code %h",
               case_name, t0, t1, t2, t3, mtrim, thr, mph, mdly, medge, agc, dsel, cal, ready, fail, fail_code);
      end
    assert (agc == 4'b0000 || agc == 4'b0001 || agc == 4'b0011 || agc == 4'b0111 || agc == 4'b1111)
      else begin assertion_failures++; $error("%s: agc %b is not a thermometer code", case_name, agc); end
    assert (!(ready && fail))
      else begin assertion_failures++; $error("%s: ready and fail together", case_name); end
    assert (fail == (fail_code != 0))
      else begin assertion_failures++; $error("%s: fail %b with fail code %0d", case_name, fail, fail_code); end
    assert (!cal || dut.seq_state <= CALIBRATE)
      else begin assertion_failures++; $error("%s: cal high in step %0d", case_name, dut.seq_state); end
    assert (!(dead_input && dut.prbs_locked))
      else begin assertion_failures++; $error("%s: PRBS lock on a dead input", case_name); end
    assert (!ready || dut.prbs_locked)
      else begin assertion_failures++; $error("%s: ready without PRBS lock", case_name); end
  end

  // AGC moves during the AGC step; one more switch on is a step down in gain, one fewer a step back.
  always @(posedge clk_word) begin
    if (agc_running && dut.seq_state == AGC && agc != last_agc) begin
      if (agc == {last_agc[2:0], 1'b1}) agc_steps++;
      else agc_backs++;
    end
    last_agc <= agc;
  end

  // STEP LENGTHS
  // Word cycles spent in each sequencer step by the clean PRBS7 bring-up and the eye scan, from
  // which the restart instants are placed.
  bit timing_steps = 0;
  int step_cycles [STEPS];

  always @(posedge clk_word) if (timing_steps && out_of_reset && dut.seq_state < STEPS) step_cycles[dut.seq_state]++;

  // TRAINING TRACE
  int    trace = 0;
  real   trace_start;
  logic [63:0] traced;

  always @(posedge clk_word) if (trace != 0) begin
    logic [63:0] now;
    now = {dut.seq_state, t0, t1, t2, t3, mtrim, agc, dsel, cal, dut.prbs_locked, ready, fail, fail_code};
    if (now !== traced)
      $fdisplay(trace, "%.3f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                ($realtime - trace_start) / 1000.0, dut.seq_state, $signed(t0), $signed(t1), $signed(t2),
                $signed(t3), $signed(mtrim), agc, dsel, cal, dut.prbs_locked, ready, fail, fail_code);
    traced = now;
  end

  // EYE SCAN POINTS
  localparam int MAX_POINTS = 8192;
  int  point_count = 0;
  int  point_mph [MAX_POINTS];
  int  point_mdly [MAX_POINTS];
  int  point_thr [MAX_POINTS];
  int  point_errors [MAX_POINTS];
  bit  recording = 0;

  always @(posedge clk_word) if (recording && dut.point_valid) begin
    if (point_count < MAX_POINTS) begin
      point_mph[point_count] = dut.point_mph;
      point_mdly[point_count] = dut.point_mdly;
      point_thr[point_count] = dut.point_thr;
      point_errors[point_count] = dut.point_errors;
    end
    point_count++;
  end

  function automatic real delay_at(input int select, input int code);
    return delay_s[select * CODES + code];
  endfunction

  // Monitor instant after its data sampler's, wrapped to within half a UI
  function automatic real wrapped(input real time_s);
    return time_s - ui_s * $floor(time_s / ui_s + 0.5);
  endfunction

  // Codes from first whose delay the table puts one UI after first's, interpolated
  function automatic real table_codes_per_ui(input int select, input int first);
    real start, below, above;
    start = delay_at(select, first);
    for (int code = first + 1; code < CODES; code++) begin
      above = delay_at(select, code) - start;
      if (above >= ui_s) begin
        below = delay_at(select, code - 1) - start;
        return code - 1 - first + (ui_s - below) / (above - below);
      end
    end
    return -1.0;
  endfunction

  task automatic write_points(input string path);
    int file;
    file = $fopen(path, "w");
    if (file == 0) begin
      check(0, {"cannot write ", path});
      return;
    end
    $fdisplay(file, "# corner %s, data sampling at %0d pulse steps, words per point %0d, ui_s %.6e", corner,
              lane.front.phase, scan_words, ui_s);
    $fdisplay(file, "# centre mph %0d mdly %0d medge %0d codes_per_ui %0d time_s %.6e", dut.centre_mph,
              dut.centre_mdly, dut.scan.best_edge, dut.codes_per_ui,
              wrapped(delay_at(dut.centre_mph, dut.centre_mdly)));
    $fdisplay(file, "# mph mdly thr errors bits time_s threshold_v");
    for (int i = 0; i < point_count && i < MAX_POINTS; i++)
      $fdisplay(file, "%0d %0d %0d %0d %0d %.6e %.6e", point_mph[i], point_mdly[i], point_thr[i],
                point_errors[i], 8 * scan_words, wrapped(delay_at(point_mph[i], point_mdly[i])),
                monitor_threshold(point_thr[i]));
    $fclose(file);
  endtask

  task automatic check_scan();
    int select, centre, low, high, runs, first_code, last_code;
    real measured, expected, coverage, pitch, centre_steps, miss;
    bit open, was_open;

    select = dut.centre_mph;
    centre = dut.centre_mdly;
    check(point_count > 0 && point_count <= MAX_POINTS, $sformatf("%0d scan points", point_count));

    // Every scanned phase select covers one UI of delay codes
    for (int k = 0; k < 4; k++) if (scan_mask[k]) begin
      low = CODES;
      high = -1;
      for (int i = 0; i < point_count && i < MAX_POINTS; i++)
        if (point_mph[i] == k) begin
          if (point_mdly[i] < low) low = point_mdly[i];
          if (point_mdly[i] > high) high = point_mdly[i];
        end
      if (high < 0) begin
        check(0, $sformatf("no point at phase select %0d", k));
        continue;
      end
      pitch = (delay_at(k, high) - delay_at(k, low)) / (high > low ? high - low : 1) * scan_dly_step;
      coverage = delay_at(k, high) - delay_at(k, low) + pitch;
      check(coverage >= ui_s - 2.0 * pitch / scan_dly_step,
            $sformatf("phase select %0d scans codes %0d to %0d, %.2f ps against a UI of %.2f ps", k, low, high,
                      coverage * 1e12, ui_s * 1e12));
    end

    // Codes per UI against the delay table
    measured = dut.codes_per_ui;
    expected = table_codes_per_ui(select, dut.scan.window_low[select]);
    check(expected > 0 && measured >= expected - UI_CODES && measured <= expected + UI_CODES,
          $sformatf("%0.0f codes per UI measured, %.1f from the delay table at phase select %0d", measured,
                    expected, select));

    // One contiguous eye at zero threshold
    runs = 0;
    was_open = 0;
    first_code = -1;
    last_code = -1;
    for (int code = 0; code < CODES; code++) begin
      int found;
      found = -1;
      for (int i = 0; i < point_count && i < MAX_POINTS; i++)
        if (point_mph[i] == select && point_mdly[i] == code && point_thr[i] == 128) found = i;
      if (found < 0) continue;
      open = point_errors[found] == 0;
      if (open && !was_open) runs++;
      if (open && first_code < 0) first_code = code;
      if (open) last_code = code;
      was_open = open;
    end
    check(runs == 1, $sformatf("%0d open runs at zero threshold at phase select %0d", runs, select));
    check(centre >= first_code && centre <= last_code,
          $sformatf("centre code %0d outside the open run %0d to %0d", centre, first_code, last_code));

    // Centre inside the model's noise-free eye
    if (eye_centre_steps < 0 || eye_width_steps <= 0) begin
      check(0, "no model eye given (+eye_centre_steps, +eye_width_steps)");
    end else begin
      centre_steps = lane.front.phase + wrapped(delay_at(select, centre)) / step_s;
      miss = centre_steps - eye_centre_steps;
      miss = miss - samples_per_ui * $floor(miss / samples_per_ui + 0.5);
      check(miss <= eye_width_steps / 2 && miss >= -eye_width_steps / 2,
            $sformatf("centre %.1f steps from the model eye's centre, its half width %.1f", miss,
                      eye_width_steps / 2));
      $display("logic_tb: scan centre %.1f steps from the model eye's centre (half width %.1f)", miss,
               eye_width_steps / 2);
    end
  endtask

  task automatic print_codes(input string label);
    $display("codes %s: t0 = %0d, t1 = %0d, t2 = %0d, t3 = %0d, mtrim = %0d, agc = %0d, dsel = %0d, mph = %0d, mdly = %0d, medge = %0d, codes_per_ui = %0d, eye_width = %0d, eye_height = %0d, phase = %0d",
             label, $signed(t0), $signed(t1), $signed(t2), $signed(t3), $signed(mtrim), agc, dsel, dut.centre_mph,
             dut.centre_mdly, dut.scan.best_edge, dut.codes_per_ui, dut.eye_width, dut.eye_height,
             lane.front.phase);
  endtask

  // CASES
  codes_t dark, lit, codes_1mapp;
  bit have_dark = 0, have_lit = 0, have_1mapp = 0;

  task automatic case_dark_calibration();
    int cycles;
    begin_case("dark_calibration");
    lane.set_light(0);
    start_bringup(base_wait, 0, 0);
    wait (dut.seq_state > CALIBRATE);
    #1;
    dark = present_codes();
    have_dark = 1;
    check(dut.seq_state != 4'd9, $sformatf("calibration failed with code %0d", fail_code));
    check_trims_calibrated(dark, -1);
    wait_outcome(cycles);
    check(fail && fail_code == 4'd2, $sformatf("dark input ends with fail %b code %0d", fail, fail_code));
    $display("logic_tb: dark trims %s", trims_text(dark));
    lane.set_light(1);
    end_case();
  endtask

  task automatic case_prbs7_bringup();
    int cycles;
    begin_case("prbs7_bringup");
    if (trace_path != "") begin
      trace = $fopen(trace_path, "w");
      if (trace == 0) check(0, {"cannot write ", trace_path});
      else $fdisplay(trace, "# corner %s, PRBS7 at 100 uApp\n# time_ns step t0 t1 t2 t3 mtrim agc dsel cal locked ready fail fail_code", corner);
      trace_start = $realtime;
      traced = 'x;
    end
    agc_steps = 0;
    agc_backs = 0;
    agc_running = 1;
    for (int k = 0; k < STEPS; k++) step_cycles[k] = 0;
    start_bringup(base_wait, 0, 0);
    timing_steps = 1;
    wait_outcome(cycles);
    timing_steps = 0;
    agc_running = 0;
    check_ready(cycles, "PRBS7 at 100 uApp");
    lit = present_codes();
    have_lit = 1;
    check(agc == thermometer(expected_agc_index(100e-6)) && agc_backs == 0,
          $sformatf("agc %b, expected %b, %0d steps back", agc, thermometer(expected_agc_index(100e-6)), agc_backs));
    check_trims_calibrated(lit, -1);
    if (have_dark)
      for (int k = 0; k < 5; k++)
        check(distance(trim_of(lit, k), trim_of(dark, k)) * trim_step_v[k] <= LIGHT_DARK_MV * 1e-3,
              $sformatf("sampler %0d trim %0d with light, %0d dark", k, trim_of(lit, k), trim_of(dark, k)));
    else
      check(0, "no dark trims to compare (case dark_calibration did not run)");
    check_clean_words();
    $display("logic_tb: light trims %s, %0d cycles", trims_text(lit), cycles);
    if (trace != 0) begin
      $fclose(trace);
      trace = 0;
    end
    end_case();
  endtask

  task automatic case_eye_scan();
    int cycles;
    logic [31:0] errors, words, points;
    begin_case("eye_scan");
    if (!ready) begin
      check(0, "the lane is not ready for the scan (case prbs7_bringup did not reach Ready)");
      end_case();
      return;
    end
    point_count = 0;
    recording = 1;
    write_register(CONTROL, control_bits | 32'h2);
    wait (dut.seq_state == SCAN);
    timing_steps = 1;
    wait_outcome(cycles);
    timing_steps = 0;
    recording = 0;
    check_ready(cycles, "eye scan");
    read_register(SCAN_POINTS, points);
    check(points == point_count, $sformatf("%0d points counted by the logic, %0d streamed", points, point_count));
    if (point_count > 0 && point_count <= MAX_POINTS) begin
      logic [31:0] last_point, last_errors;
      read_register(SCAN_POINT, last_point);
      read_register(SCAN_ERRORS, last_errors);
      check(last_point[7:0] == point_thr[point_count - 1] && last_point[9:8] == point_mph[point_count - 1]
            && last_point[22:16] == point_mdly[point_count - 1] && last_errors == point_errors[point_count - 1],
            $sformatf("SCAN_POINT %h and SCAN_ERRORS %0d after the last streamed point", last_point, last_errors));
    end
    // The model's noise alone gives about 5e-6 at slow, its known error rate, so the bound is set
    // well above that and far below the errors of a scan that disturbs the data samplers.
    read_register(PRBS_ERRORS, errors);
    read_register(PRBS_WORDS, words);
    check(words > 0 && errors <= SCAN_ERROR_RATE * 32.0 * words,
          $sformatf("%0d PRBS errors in %0d words while scanning", errors, words));
    check_scan();
    if (points_path != "") write_points(points_path);
    $display("logic_tb: scan of %0d points in %0d cycles", point_count, cycles);
    end_case();
  endtask

  task automatic case_prbs31_bringup();
    int cycles;
    codes_t codes;
    begin_case("prbs31_bringup");
    lane.set_pattern(PATTERN_PRBS31);
    start_bringup(base_wait, 1, 0);
    wait_outcome(cycles);
    check_ready(cycles, "PRBS31 at 100 uApp");
    codes = present_codes();
    check_trims_calibrated(codes, -1);
    check(agc == thermometer(expected_agc_index(100e-6)),
          $sformatf("agc %b, expected %b", agc, thermometer(expected_agc_index(100e-6))));
    check_clean_words();
    lane.set_pattern(PATTERN_PRBS7);
    end_case();
  endtask

  task automatic case_agc(input string name, input int wait_cycles);
    int cycles, index;
    codes_t codes;
    begin_case(name);
    index = expected_agc_index(1e-3);
    check(1e-3 * agc_zt_ohm[index] > detector_trip_vpp[0],
          $sformatf("the parameter file puts code %b under the lower threshold at 1 mApp", thermometer(index)));
    lane.set_amplitude(1e-3);
    agc_steps = 0;
    agc_backs = 0;
    agc_running = 1;
    start_bringup(wait_cycles, 0, 0);
    wait_outcome(cycles);
    agc_running = 0;
    check_ready(cycles, "PRBS7 at 1 mApp");
    codes = present_codes();
    check(agc == thermometer(index), $sformatf("agc %b, expected %b", agc, thermometer(index)));
    check(agc_steps == index && agc_backs == 0,
          $sformatf("%0d steps down and %0d back for %0d expected", agc_steps, agc_backs, index));
    check_clean_words();
    if (!have_1mapp) begin
      codes_1mapp = codes;
      have_1mapp = 1;
    end else begin
      check(codes.agc == codes_1mapp.agc && codes.dsel == codes_1mapp.dsel,
            $sformatf("agc %b dsel %0d, with half the wait %b %0d", codes.agc, codes.dsel, codes_1mapp.agc,
                      codes_1mapp.dsel));
      for (int k = 0; k < 5; k++)
        check(distance(trim_of(codes, k), trim_of(codes_1mapp, k)) <= REPEAT_CODES,
              $sformatf("sampler %0d trim %0d, with half the wait %0d", k, trim_of(codes, k),
                        trim_of(codes_1mapp, k)));
    end
    $display("logic_tb: %s: agc %b after %0d steps, trims %s, %0d cycles", name, agc, agc_steps, trims_text(codes),
             cycles);
    lane.set_amplitude(100e-6);
    end_case();
  endtask

  task automatic case_unbracketed();
    int cycles;
    logic [31:0] status;
    codes_t codes;
    begin_case("unbracketed_offset");
    // Sampler 2 sits 48 steps high, 16 beyond the most negative trim
    lane.set_offset(2, 48.0 * trim_step_v[2]);
    start_bringup(base_wait, 0, 0);
    wait_outcome(cycles);
    codes = present_codes();
    read_register(STATUS, status);
    check(fail && fail_code == 4'd1, $sformatf("fail %b code %0d", fail, fail_code));
    check(status[20:16] == 5'b00100, $sformatf("unbracketed flags %b", status[20:16]));
    check(trim_of(codes, 2) == 0, $sformatf("unbracketed trim left at %0d", trim_of(codes, 2)));
    check_trims_calibrated(codes, 2);
    lane.clear_offset(2);
    end_case();
  endtask

  // With the loops settled a dead input leaves only noise at the samplers, so the case moves every
  // data sampler's trip point a volt beyond the swing, where each decides the same level for good.
  task automatic case_dead_input(input string name, input int dead_pattern);
    int cycles;
    logic [31:0] status;
    real stuck_v;
    begin_case(name);
    stuck_v = dead_pattern == PATTERN_ZEROS ? 1.0 : -1.0;
    start_bringup(base_wait, 0, 0);
    wait (dut.seq_state >= LIGHT_SETTLE);
    lane.set_pattern(dead_pattern);
    for (int k = 0; k < 4; k++) lane.set_offset(k, stuck_v);
    dead_input = 1;
    wait_outcome(cycles);
    read_register(STATUS, status);
    check(fail && fail_code == 4'd4, $sformatf("fail %b code %0d", fail, fail_code));
    check(!status[13], "PRBS locked");
    dead_input = 0;
    for (int k = 0; k < 4; k++) lane.clear_offset(k);
    lane.set_pattern(PATTERN_PRBS7);
    end_case();
  endtask

  // Inverted stream with single-bit errors sent once the checker is locked
  task automatic case_inverted(input string name, input bit prbs31);
    int cycles, position;
    logic [31:0] status, at_lock, counted;
    begin_case(name);
    lane.set_pattern(prbs31 ? PATTERN_PRBS31 : PATTERN_PRBS7);
    invert_stream = 1;
    start_bringup(base_wait, prbs31, 0);
    wait_outcome(cycles);
    check_ready(cycles, $sformatf("inverted %s at 100 uApp", prbs31 ? "PRBS31" : "PRBS7"));
    read_register(STATUS, status);
    check(status[13] && status[15], $sformatf("locked %b, inverted flag %b", status[13], status[15]));
    read_register(PRBS_ERRORS, at_lock);
    for (int k = 0; k < INJECTED_ERRORS; k++) begin
      position = (5 * k + 3) % 16;
      @(negedge ck1g6);
      flip[position] = 1'b1;
      @(negedge ck1g6);
      flip = '0;
      repeat (ERROR_SPACING - 1) @(negedge ck1g6);
    end
    repeat (8) @(posedge clk_word);
    read_register(PRBS_ERRORS, counted);
    read_register(STATUS, status);
    check(at_lock == 0 && counted == INJECTED_ERRORS,
          $sformatf("%0d errors at lock, %0d after %0d injected", at_lock, counted, INJECTED_ERRORS));
    check(ready && status[13] && status[15], $sformatf("after the errors: ready %b locked %b inverted %b", ready,
                                                      status[13], status[15]));
    $display("logic_tb: %s: inverted flag %b, %0d errors counted for %0d injected, %0d cycles", name, status[15],
             counted, INJECTED_ERRORS, cycles);
    invert_stream = 0;
    lane.set_pattern(PATTERN_PRBS7);
    end_case();
  endtask

  // Restart at a given fraction of a step of the clean bring-up. A restart in the scan is taken
  // from a bring-up that includes it, and the bring-up after the restart leaves the scan out, so
  // its codes are those of the clean PRBS7 bring-up with the monitor codes at reset.
  task automatic case_restart(input int index, input int step, input int per_mille);
    int cycles, reach, delay, hit_step;
    codes_t codes;
    begin_case($sformatf("restart_%0d", index));
    if (!have_lit || step >= STEPS || step_cycles[step] == 0) begin
      check(0, $sformatf("no clean bring-up timed step %0d (cases prbs7_bringup and eye_scan must run first)", step));
      end_case();
      return;
    end
    delay = step_cycles[step] * per_mille / 1000;
    start_bringup(base_wait, 0, step == SCAN);
    reach = 0;
    while (dut.seq_state != step && !fail && reach < OUTCOME_LIMIT) begin
      @(posedge clk_word);
      reach++;
    end
    if (dut.seq_state != step) begin
      check(0, $sformatf("step %0d not reached, fail code %0d", step, fail_code));
      end_case();
      return;
    end
    repeat (delay) @(posedge clk_word);
    hit_step = dut.seq_state;
    write_register(CONTROL, (control_bits & ~32'h100) | 32'h1);

    repeat (ABORT_CYCLES) @(posedge clk_word);
    #1;
    check(!dut.cal_busy && !dut.agc_busy && !dut.scan_busy && !dut.prbs_locked && dut.seq_state == 0,
          $sformatf("after the restart: step %0d, busy calibration %b AGC %b scan %b, PRBS locked %b", dut.seq_state,
                    dut.cal_busy, dut.agc_busy, dut.scan_busy, dut.prbs_locked));

    wait_outcome(cycles);
    check_ready(cycles, "bring-up after the restart");
    codes = present_codes();
    check(codes.agc == lit.agc && codes.dsel == lit.dsel,
          $sformatf("agc %b dsel %0d, clean start %b %0d", codes.agc, codes.dsel, lit.agc, lit.dsel));
    for (int k = 0; k < 5; k++)
      check(distance(trim_of(codes, k), trim_of(lit, k)) <= REPEAT_CODES,
            $sformatf("sampler %0d trim %0d, clean start %0d", k, trim_of(codes, k), trim_of(lit, k)));
    check(mph == 0 && mdly == 0 && medge == 0 && thr == 128,
          $sformatf("monitor codes mph %0d mdly %0d medge %0d thr %0d, clean start 0 0 0 128", mph, mdly, medge, thr));
    $display("logic_tb: restart %0d at step %0d plus %0d of %0d cycles (in step %0d): trims %s, agc %b, ready after %0d cycles",
             index, step, delay, step_cycles[step], hit_step, trims_text(codes), agc, cycles);
    end_case();
  endtask

  task automatic run_restarts();
    string item;
    int start, index, step, per_mille, count;
    count = 0;
    start = 0;
    for (int i = 0; i <= restarts.len(); i++)
      if (i == restarts.len() || restarts[i] == ",") begin
        item = restarts.substr(start, i - 1);
        start = i + 1;
        if (item.len() == 0) continue;
        if ($sscanf(item, "%d:%d:%d", index, step, per_mille) != 3 || count >= MAX_RESTARTS)
          $fatal(1, "logic_tb: restart instant '%s' unreadable", item);
        case_restart(index, step, per_mille);
        count++;
      end
  endtask

  // Bring-up (with the eye scan for train) at the given light, for metra.training
  task automatic case_training(input string name, input bit scan);
    int cycles;
    begin_case(name);
    lane.set_amplitude(amplitude);
    lane.set_pattern(pattern);
    start_bringup(base_wait, pattern == PATTERN_PRBS31, scan);
    wait_outcome(cycles);
    check_ready(cycles, $sformatf("bring-up at %.3g App", amplitude));
    print_codes(name);
    end_case();
  endtask

  // RUN
  initial begin
    #(WATCHDOG_PS);
    $fatal(1, "logic_tb: case %s still running after %.0f us", case_name, WATCHDOG_PS / 1e6);
  end

  initial begin
    rst_n = 1'b0;
    void'($value$plusargs("cases=%s", cases));
    void'($value$plusargs("trace=%s", trace_path));
    void'($value$plusargs("points=%s", points_path));
    void'($value$plusargs("wait=%d", base_wait));
    void'($value$plusargs("scan_words=%d", scan_words));
    void'($value$plusargs("scan_mask=%d", scan_mask));
    void'($value$plusargs("scan_dly_step=%d", scan_dly_step));
    void'($value$plusargs("scan_thr_step=%d", scan_thr_step));
    void'($value$plusargs("amplitude=%g", amplitude));
    void'($value$plusargs("pattern=%d", pattern));
    void'($value$plusargs("eye_centre_steps=%g", eye_centre_steps));
    void'($value$plusargs("eye_width_steps=%g", eye_width_steps));
    void'($value$plusargs("restarts=%s", restarts));
    wait (loaded);
    wait (lane.front.ready);
    $display("logic_tb: corner %s, cases %s, data sampling at %0d pulse steps, wait %0d cycles", corner, cases,
             lane.front.phase, base_wait);

    if (selected("dark_calibration")) case_dark_calibration();
    if (selected("prbs7_bringup")) case_prbs7_bringup();
    if (selected("eye_scan")) case_eye_scan();
    if (selected("eye_scan") || selected("prbs7_bringup")) print_codes("prbs7");
    if (selected("prbs31_bringup")) case_prbs31_bringup();
    if (selected("agc_1mapp")) case_agc("agc_1mapp", base_wait);
    if (selected("double_wait")) case_agc("double_wait", 2 * base_wait);
    if (selected("unbracketed_offset")) case_unbracketed();
    if (selected("all_zero")) case_dead_input("all_zero", PATTERN_ZEROS);
    if (selected("all_one")) case_dead_input("all_one", PATTERN_ONES);
    if (selected("inverted_prbs7")) case_inverted("inverted_prbs7", 0);
    if (selected("inverted_prbs31")) case_inverted("inverted_prbs31", 1);
    if (selected("restarts")) run_restarts();
    if (selected("train")) case_training("train", 1);
    if (selected("bringup")) case_training("bringup", 0);

    $display("logic_tb: corner %s: %0d cases, %0d checks, %0d failures, %0d assertion failures", corner,
             cases_run, checks, failures, assertion_failures);
    $finish;
  end

endmodule
