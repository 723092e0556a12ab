// Real-number model of the lane, from the photodiode to d, m, det and ck1g6, fitted at one corner.
`timescale 1ps/1fs
module lane_model
  import rnm_params::*;
#(
  parameter string PARAMS = "rnm/params/typical.txt"
) (
  input  logic [5:0]  t0, t1, t2, t3,
  input  logic [5:0]  mtrim,
  input  logic [7:0]  thr,
  input  logic [1:0]  mph,
  input  logic [6:0]  mdly,
  input  logic        medge,
  input  logic [3:0]  agc,
  input  logic [1:0]  dsel,
  input  logic        cal,
  output logic        det,
  output logic [15:0] d,
  output logic [3:0]  m,
  output logic        ck1g6
);

  // STIMULUS
  // Plusargs set the start, which the slow loops are settled to; tasks change it while running.
  //
  //   +rnm_params=FILE       parameter file, in place of PARAMS
  //   +rnm_pattern=N         0 PRBS7 (default), 1 PRBS31, 2 all zeros, 3 all ones, 4 dark
  //   +rnm_amplitude=A       photocurrent, A peak to peak (default 100e-6)
  //   +rnm_light=0|1         light on (default 1)
  //   +rnm_phase=N           data sampling instant, pulse steps after each bit's first edge
  //                          (default the noise-free PRBS7 eye's centre)
  //   +rnm_noise=0|1         input noise and clock jitter (default 1)
  //   +rnm_seed=N            seed of the noise (default 1)
  //
  //   set_pattern(n), set_amplitude(a), set_light(on), set_phase(steps), set_noise(on)
  //   set_offset(k, volts), clear_offset(k)   sampler k's offset at trim 0 (4 is the monitor)
  //
  // A change of light, pattern, amplitude or AGC code moves the sampler-input level by the slow loops'
  // lag, which settles to 1 mV in loop_settle_s. The PRBS bits follow metra/prbs.py (PRBS7 from
  // x^7 + x^6 + 1, PRBS31 from x^31 + x^28 + 1, registers all ones, newest bit shifted in at bit 0).
  //
  // TIMING
  // Sampler k clocks bit 4n+k at T0_PS + (4n+k) UI. ck1g6 rises 7 UI after the clock of a word's last
  // bit, as in the transistor demux, and d follows 15 ps later. The monitor samples mph's clock plus
  // delay_s[mph][mdly]. Its word holds the four decisions before the monitor clock edge that takes the
  // rising edge of ck1g6, and is ready monitor_latency_s after the last one; the newest ready word is
  // taken capture_s[medge] after each rising edge of ck1g6.
  // det follows the photocurrent swing, AGC code and dsel at once.

  localparam real T0_PS = 100.0;  // first data sampler clock

  real  level0, level1, level2, level3, level_monitor, swing_a;
  logic [3:0] strobe, decided, q;
  logic [4:0] sampled;
  logic       strobe_monitor;

  initial begin : read_params
    string path;
    path = PARAMS;
    void'($value$plusargs("rnm_params=%s", path));
    load(path);
  end

  rnm_front #(.T0_PS(T0_PS)) front (
    .agc(agc), .cal(cal), .strobe(strobe), .strobe_monitor(strobe_monitor),
    .level0(level0), .level1(level1), .level2(level2), .level3(level3), .level_monitor(level_monitor),
    .swing_a(swing_a), .done(sampled));

  rnm_sampler #(.INDEX(0)) sampler0 (
    .level(level0), .sampled(sampled[0]), .trim(t0), .threshold_v(0.0), .q(q[0]), .decided(decided[0]));
  rnm_sampler #(.INDEX(1)) sampler1 (
    .level(level1), .sampled(sampled[1]), .trim(t1), .threshold_v(0.0), .q(q[1]), .decided(decided[1]));
  rnm_sampler #(.INDEX(2)) sampler2 (
    .level(level2), .sampled(sampled[2]), .trim(t2), .threshold_v(0.0), .q(q[2]), .decided(decided[2]));
  rnm_sampler #(.INDEX(3)) sampler3 (
    .level(level3), .sampled(sampled[3]), .trim(t3), .threshold_v(0.0), .q(q[3]), .decided(decided[3]));

  rnm_demux #(.T0_PS(T0_PS)) demux (
    .q(q), .decided(decided), .strobe(strobe), .ck1g6(ck1g6), .d(d));

  rnm_monitor #(.T0_PS(T0_PS)) monitor (
    .mph(mph), .mdly(mdly), .medge(medge), .thr(thr), .mtrim(mtrim), .ck1g6(ck1g6),
    .level(level_monitor), .sampled(sampled[4]), .strobe(strobe_monitor), .m(m));

  rnm_agc_sense agc_sense (.swing_a(swing_a), .agc(agc), .dsel(dsel), .det(det));

  // STIMULUS TASKS

  task automatic set_pattern(input int value);
    front.set_pattern(value);
  endtask

  task automatic set_amplitude(input real amplitude_a);
    front.set_amplitude(amplitude_a);
  endtask

  task automatic set_light(input bit on);
    front.set_light(on);
  endtask

  task automatic set_phase(input int steps);
    front.set_phase(steps);
  endtask

  task automatic set_noise(input bit on);
    front.set_noise(on);
  endtask

  task automatic set_offset(input int k, input real volts);
    case (k)
      0: sampler0.set_offset(volts);
      1: sampler1.set_offset(volts);
      2: sampler2.set_offset(volts);
      3: sampler3.set_offset(volts);
      4: monitor.sampler.set_offset(volts);
      default: $fatal(1, "lane_model: no sampler %0d", k);
    endcase
  endtask

  task automatic clear_offset(input int k);
    case (k)
      0: sampler0.clear_offset();
      1: sampler1.clear_offset();
      2: sampler2.clear_offset();
      3: sampler3.clear_offset();
      4: monitor.sampler.clear_offset();
      default: $fatal(1, "lane_model: no sampler %0d", k);
    endcase
  endtask

endmodule
