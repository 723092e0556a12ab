// The monitor model alone on PRBS7 decisions and the demux's ck1g6 timing, its edges, decisions and captured words dumped as text.
`timescale 1ps/1fs
module rnm_monitor_tb;
  import rnm_params::*;

  localparam real T0_PS = 100.0;
  localparam int  LOAD_AFTER = 7;      // ck1g6 rises 7 UI after a word's last data clock, as in rnm_demux

  logic [1:0] mph = '0;
  logic [6:0] mdly = '0;
  logic       ck1g6 = 1'b0;
  logic       sampled = 1'b0;
  logic       strobe;
  logic [3:0] m;
  logic [6:0] lfsr = 7'h7f;
  real        level = 0.0;
  string      path = "rnm/params/typical.txt";
  string      dump_path;
  int         dump, setting, words = 16, rises = 0;

  rnm_monitor #(.T0_PS(T0_PS)) monitor (
    .mph(mph), .mdly(mdly), .medge(1'b0), .thr(8'd128), .mtrim(6'd0), .ck1g6(ck1g6), .level(level),
    .sampled(sampled), .strobe(strobe), .m(m));

  initial begin
    void'($value$plusargs("rnm_params=%s", path));
    if (!$value$plusargs("dump=%s", dump_path)) $fatal(1, "rnm_monitor_tb: no +dump=FILE");
    void'($value$plusargs("words=%d", words));
    if ($value$plusargs("mph=%d", setting)) mph = 2'(setting);
    if ($value$plusargs("mdly=%d", setting)) mdly = 7'(setting);
    dump = $fopen(dump_path, "w");
    if (dump == 0) $fatal(1, "rnm_monitor_tb: cannot write %s", dump_path);
    load(path);
    $fdisplay(dump, "setting %0d %0d latency_ps %.6f capture_ps %.6f", mph, mdly, monitor_latency_s * 1e12,
              capture_s[0] * 1e12);
  end

  // DECISIONS
  // Each monitor clock edge samples the next PRBS7 bit, well clear of the trip point.
  always @(strobe) if (loaded) begin
    level = lfsr[6] ? 0.2 : -0.2;
    lfsr = {lfsr[5:0], lfsr[6] ^ lfsr[5]};
    sampled = ~sampled;
  end

  always @(monitor.decided) if (loaded)
    $fdisplay(dump, "edge %0d %.6f %0d", monitor.deciding, $realtime, monitor.q);

  // WORD CLOCK
  initial begin : word_clock
    real target;
    wait (loaded);
    for (longint n = 0; ; n++) begin
      target = T0_PS + (15 + LOAD_AFTER + 16 * n) * ui_s * 1e12;
      #(target - $realtime);
      ck1g6 = 1'b1;
      $fdisplay(dump, "ck1g6 %.6f", $realtime);
      #(8 * ui_s * 1e12);
      ck1g6 = 1'b0;
      rises++;
      if (rises == words) begin
        $fclose(dump);
        $finish;
      end
    end
  end

  always @(m) $fdisplay(dump, "word %.6f %0d %0d %0d %0d", $realtime, m[0], m[1], m[2], m[3]);

endmodule
