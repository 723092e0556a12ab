// Unit testbench of offset_cal against five noisy samplers with known offsets and trim steps.
`timescale 1ns/1ps
module offset_cal_tb;

  localparam int SAMPLERS   = 5;
  localparam int LANE_WORDS = 6;      // trim to decision latency of the stand-in lane
  localparam int NOISE_UV   = 700;    // rms input noise

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        abort = 1'b0;
  logic [31:0] word = '0;
  logic [7:0]  mword = '0;
  logic        busy, done, fail;
  logic [4:0]  unbracketed;
  logic [5:0]  trim0, trim1, trim2, trim3, trim_mon;

  offset_cal dut (
    .clk, .rst_n, .start, .abort, .word, .mword, .busy, .done, .fail, .unbracketed,
    .trim0, .trim1, .trim2, .trim3, .trim_mon
  );

  always #0.625 clk = !clk;

  // STAND-IN SAMPLERS
  // A decision is 1 when the muted input (noise only) is above offset + code * step, in uV.
  int          offset_uv [SAMPLERS];
  int          step_uv   [SAMPLERS];
  logic [5:0]  lane_trim [SAMPLERS][LANE_WORDS];
  int          seed = 17;
  int          failures = 0;

  function automatic logic [5:0] dut_trim(int sampler);
    case (sampler)
      0: return trim0;
      1: return trim1;
      2: return trim2;
      3: return trim3;
      default: return trim_mon;
    endcase
  endfunction

  function automatic logic decide(int sampler, int noise);
    int code = $signed(lane_trim[sampler][LANE_WORDS - 1]);
    return noise > offset_uv[sampler] + code * step_uv[sampler];
  endfunction

  // A word the calibration counts must be decided with the trims it has sent. State 2 is COUNT.
  logic [5:0]  word_trim [SAMPLERS];
  int          stale_words = 0;

  always @(posedge clk)
    if (dut.state == 2'd2)
      for (int s = 0; s < SAMPLERS; s++)
        if (word_trim[s] !== dut_trim(s))
          stale_words++;

  always @(posedge clk) begin
    logic [31:0] next_word;
    logic [7:0]  next_mword;
    for (int s = 0; s < SAMPLERS; s++) begin
      word_trim[s] <= lane_trim[s][LANE_WORDS - 1];
      for (int i = LANE_WORDS - 1; i > 0; i--)
        lane_trim[s][i] <= lane_trim[s][i - 1];
      lane_trim[s][0] <= dut_trim(s);
    end
    for (int i = 0; i < 8; i++) begin
      for (int k = 0; k < 4; k++)
        next_word[4 * i + k] = decide(k, $dist_normal(seed, 0, NOISE_UV));
      next_mword[i] = decide(4, $dist_normal(seed, 0, NOISE_UV));
    end
    word  <= next_word;
    mword <= next_mword;
  end

  // CASES
  task automatic set_samplers(int o0, int o1, int o2, int o3, int o4,
                              int s0, int s1, int s2, int s3, int s4);
    offset_uv[0] = o0; offset_uv[1] = o1; offset_uv[2] = o2; offset_uv[3] = o3; offset_uv[4] = o4;
    step_uv[0] = s0; step_uv[1] = s1; step_uv[2] = s2; step_uv[3] = s3; step_uv[4] = s4;
  endtask

  task automatic run_case(string name);
    int  cycles = 0;
    int  bad = failures;
    int  lowest, highest;
    logic [4:0] expected;
    for (int s = 0; s < SAMPLERS; s++) begin
      lowest  = offset_uv[s] + (step_uv[s] > 0 ? -32 : 31) * step_uv[s];
      highest = offset_uv[s] + (step_uv[s] > 0 ? 31 : -32) * step_uv[s];
      expected[s] = lowest > 0 || highest < 0;
    end

    stale_words = 0;
    @(posedge clk) start <= 1'b1;
    @(posedge clk) start <= 1'b0;
    @(posedge clk);
    while (!done && cycles < 5000) begin
      @(posedge clk);
      cycles++;
    end
    if (!done) begin
      $display("FAIL %s: no done after %0d cycles", name, cycles);
      failures++;
      return;
    end
    $display("%s: done after %0d cycles, unbracketed %b, fail %b", name, cycles, unbracketed, fail);

    if (unbracketed !== expected || fail !== |expected) begin
      $display("FAIL %s: unbracketed %b fail %b, expected %b", name, unbracketed, fail, expected);
      failures++;
    end
    for (int s = 0; s < SAMPLERS; s++) begin
      int code = $signed(dut_trim(s));
      int residual = offset_uv[s] + code * step_uv[s];
      // Half a step from the nearer code, plus a share of the noise for the majority's spread
      int limit = (step_uv[s] > 0 ? step_uv[s] : -step_uv[s]) / 2 + NOISE_UV / 4;
      $display("%s: sampler %0d offset %0d uV step %0d uV code %0d residual %0d uV",
               name, s, offset_uv[s], step_uv[s], code, residual);
      if (expected[s] && code != 0) begin
        $display("FAIL %s: unbracketed sampler %0d left at code %0d", name, s, code);
        failures++;
      end else if (!expected[s] && (residual > limit || residual < -limit)) begin
        $display("FAIL %s: sampler %0d residual %0d uV over %0d", name, s, residual, limit);
        failures++;
      end
    end
    if (busy) begin
      $display("FAIL %s: busy with done", name);
      failures++;
    end
    if (stale_words > 0) begin
      $display("FAIL %s: %0d sampler words counted before their trim reached them", name, stale_words);
      failures++;
    end
    if (failures == bad) $display("PASS %s", name);
  endtask

  initial begin
    for (int s = 0; s < SAMPLERS; s++)
      for (int i = 0; i < LANE_WORDS; i++)
        lane_trim[s][i] = '0;
    repeat (4) @(posedge clk);
    rst_n <= 1'b1;
    repeat (4) @(posedge clk);

    if (busy || done || fail || trim0 !== 6'd0 || trim_mon !== 6'd0) begin
      $display("FAIL reset: outputs busy %b done %b fail %b trim0 %0d", busy, done, fail, trim0);
      failures++;
    end else begin
      $display("PASS reset");
    end

    // Monitor with a negative trim step, so the direction comes from the extremes
    set_samplers(12000, -20500, 3100, -41000, 30000,
                 1400, 1450, 1500, 1400, -1500);
    run_case("in_range");
    // Sampler 3 beyond the negative end of its range
    set_samplers(-8000, 4000, 700, -47000, -2500,
                 1400, 1450, 1500, 1400, -1500);
    run_case("beyond_range");
    // Monitor beyond its range with the negative step, sampler 0 beyond the positive end
    set_samplers(46000, 0, -1000, 10000, -52000,
                 1400, 1450, 1500, 1400, -1500);
    run_case("two_beyond");
    // A rerun after a failing case must clear the flags
    set_samplers(-300, 15000, -15000, 25000, 5000,
                 1400, 1450, 1500, 1400, 1500);
    run_case("rerun");

    // An abort mid-search clears trims and flags at once, and a full run follows cleanly
    set_samplers(46000, 0, -1000, 10000, -52000,
                 1400, 1450, 1500, 1400, -1500);
    @(posedge clk) start <= 1'b1;
    @(posedge clk) start <= 1'b0;
    repeat (100) @(posedge clk);
    abort <= 1'b1;
    @(posedge clk) abort <= 1'b0;
    #0.1;
    if (busy || done || fail || unbracketed !== '0 || {trim0, trim1, trim2, trim3, trim_mon} !== '0) begin
      $display("FAIL abort: busy %b done %b fail %b unbracketed %b trims %0d %0d %0d %0d %0d", busy, done, fail,
               unbracketed, trim0, trim1, trim2, trim3, trim_mon);
      failures++;
    end
    repeat (300) @(posedge clk);
    if (busy || done) begin
      $display("FAIL abort: the search ran on after the abort");
      failures++;
    end
    set_samplers(-300, 15000, -15000, 25000, 5000,
                 1400, 1450, 1500, 1400, 1500);
    run_case("abort");

    $display("offset_cal_tb: %0d failures", failures);
    $finish;
  end

endmodule
