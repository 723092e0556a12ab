// Runs offset_cal on each draw of characterised samplers read from a text file and prints the trims it finds.
`timescale 1ns/1ps

module offset_cal_tb;

  localparam int SAMPLERS = 5;
  localparam int LATENCY_WORDS = 5;       // trim change to the first word decided with it
  localparam int TIMEOUT_WORDS = 20000;
  localparam real PERIOD_NS = 1.25;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [31:0] word = '0;
  logic [7:0]  mword = '0;
  logic        busy, done, fail;
  logic [4:0]  unbracketed;
  logic [5:0]  trim0, trim1, trim2, trim3, trim_mon;

  offset_cal dut (
    .clk, .rst_n, .start, .abort(1'b0), .word, .mword, .busy, .done, .fail, .unbracketed,
    .trim0, .trim1, .trim2, .trim3, .trim_mon
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  // SAMPLER STAND-IN
  // Input zero, as with cal asserted: a decision is 1 when the noise lies above the trip point.
  real offset [SAMPLERS];
  real step [SAMPLERS];
  real noise_v;
  integer seed;
  logic signed [5:0] history [LATENCY_WORDS][SAMPLERS];

  function automatic logic signed [5:0] trim_of(input int sampler);
    case (sampler)
      0: return trim0;
      1: return trim1;
      2: return trim2;
      3: return trim3;
      default: return trim_mon;
    endcase
  endfunction

  function automatic logic decide(input int sampler, input logic signed [5:0] code);
    real noise;
    noise = noise_v * $itor($dist_normal(seed, 0, 1000000)) / 1.0e6;
    return noise > offset[sampler] + $itor(code) * step[sampler];
  endfunction

  always @(negedge clk) begin
    for (int s = 0; s < SAMPLERS; s++) begin
      for (int slot = LATENCY_WORDS - 1; slot > 0; slot--)
        history[slot][s] <= history[slot - 1][s];
      history[0][s] <= trim_of(s);
    end
    for (int i = 0; i < 8; i++) begin
      for (int s = 0; s < 4; s++)
        word[4 * i + s] <= decide(s, history[LATENCY_WORDS - 1][s]);
      mword[i] <= decide(4, history[LATENCY_WORDS - 1][4]);
    end
  end

  // DRAWS
  integer file, count, draws, index, words;
  string key, path;

  task automatic expect_key(input string wanted);
    count = $fscanf(file, "%s", key);
    if (count != 1 || key != wanted)
      $fatal(1, "offset_cal_tb: expected %s in %s, read '%s'", wanted, path, key);
  endtask

  initial begin
    if (!$value$plusargs("draws=%s", path))
      $fatal(1, "offset_cal_tb: no +draws=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "offset_cal_tb: cannot open %s", path);

    expect_key("noise_v");
    if ($fscanf(file, "%f", noise_v) != 1 || noise_v < 0.0)
      $fatal(1, "offset_cal_tb: bad noise_v in %s", path);
    expect_key("seed");
    if ($fscanf(file, "%d", seed) != 1)
      $fatal(1, "offset_cal_tb: bad seed in %s", path);
    expect_key("draws");
    if ($fscanf(file, "%d", draws) != 1 || draws < 1)
      $fatal(1, "offset_cal_tb: bad draw count in %s", path);

    for (int slot = 0; slot < LATENCY_WORDS; slot++)
      for (int s = 0; s < SAMPLERS; s++)
        history[slot][s] = '0;

    for (int d = 0; d < draws; d++) begin
      expect_key("draw");
      if ($fscanf(file, "%d", index) != 1 || index != d)
        $fatal(1, "offset_cal_tb: draw %0d is out of order in %s", d, path);
      for (int s = 0; s < SAMPLERS; s++)
        if ($fscanf(file, "%f %f", offset[s], step[s]) != 2)
          $fatal(1, "offset_cal_tb: draw %0d lacks sampler %0d in %s", d, s, path);

      // reset, then one calibration
      rst_n = 1'b0;
      repeat (4) @(negedge clk);
      rst_n = 1'b1;
      repeat (2) @(negedge clk);
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      words = 0;
      while (!done && words < TIMEOUT_WORDS) begin
        @(negedge clk);
        words++;
      end
      if (!done)
        $fatal(1, "offset_cal_tb: draw %0d not done after %0d words", d, TIMEOUT_WORDS);
      $display("trims %0d %0d %0d %0d %0d %0d unbracketed %b fail %0d words %0d", d, $signed(trim0),
               $signed(trim1), $signed(trim2), $signed(trim3), $signed(trim_mon), unbracketed, fail, words);
    end
    expect_key("end");
    $fclose(file);
    $display("finished %0d", draws);
    $finish;
  end

endmodule
