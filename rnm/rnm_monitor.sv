// Eye monitor: phase-selected, delayed clock, its sampler with threshold and zero trim, its own 1:4, and the capture of its word into ck1g6.
`timescale 1ps/1fs
module rnm_monitor
  import rnm_params::*;
#(
  parameter real T0_PS = 0.0,     // sampler 0's first clock
  parameter real TCQ_PS = 15.0,
  // The first monitor clock edge at least this long after the rising edge of ck1g6 takes it into the
  // monitor's word clock: the sync flop's setup less lck's lag behind ckm, 7.5 - 45.7 ps at typical
  // (bench monitor).
  parameter real SYNC_PS = -38.0
) (
  input  logic [1:0] mph,
  input  logic [6:0] mdly,
  input  logic       medge,
  input  logic [7:0] thr,         // offset binary, 128 is zero
  input  logic [5:0] mtrim,
  input  logic       ck1g6,
  input  real        level,
  input  logic       sampled,
  output logic       strobe = 0,  // toggles at each monitor clock edge
  output logic [3:0] m = '0
);

  localparam int QUEUE = 16;
  localparam int HISTORY = 8;

  logic  q, decided;
  real   threshold;
  longint edge_count = 0;
  longint deciding = -1;          // edge of the coming decision
  logic  sync_pending = 0;
  real   sync_ps = 0.0;
  real   edge_ps [0:HISTORY-1];
  logic  decisions [0:HISTORY-1];
  logic [3:0] captured = '0;
  real   ready_ps [0:QUEUE-1];
  logic [3:0] words [0:QUEUE-1];
  int    head = 0, tail = 0;

  initial begin
    threshold = 0.0;
    wait (loaded);
    threshold = monitor_threshold(thr);
  end

  always @(thr) if (loaded) threshold = monitor_threshold(thr);

  rnm_sampler #(.INDEX(4)) sampler (
    .level(level), .sampled(sampled), .trim(mtrim), .threshold_v(threshold), .q(q), .decided(decided));

  // CLOCK
  // Edge i follows data sampler mph's clock of period i by the delay table's entry. An edge that a
  // shorter delay has already passed is dropped, as the delay line would swallow it.
  function real edge_time_ps(input longint i);
    return T0_PS + (4 * i + mph) * ui_s * 1e12 + delay_s[mph * CODES + mdly] * 1e12;
  endfunction

  initial begin : clock
    real target;
    wait (loaded);
    forever begin
      target = edge_time_ps(edge_count);
      if (target <= $realtime) begin
        edge_count++;
        continue;
      end
      #(target - $realtime);
      edge_ps[edge_count % HISTORY] = $realtime;
      deciding = edge_count;
      if (sync_pending && $realtime >= sync_ps) begin
        sync_pending = 0;
        load_word(edge_count);
      end
      edge_count++;
      strobe = ~strobe;
    end
  end

  always @(decided) if (loaded && deciding >= 0) decisions[deciding % HISTORY] = q;

  // WORD CLOCK FROM CK1G6
  // The word holds the four decisions before the edge that takes ck1g6, oldest in m[0], and is ready
  // monitor_latency_s after the last of them. A delay change that swallows edges leaves stale decisions
  // for a word or two, as the 1:4 would hold.
  task automatic load_word(input longint taken);
    if (taken < 4) return;
    for (int j = 0; j < 4; j++) words[tail][j] = decisions[(taken - 4 + j) % HISTORY];
    ready_ps[tail] = edge_ps[(taken - 1) % HISTORY] + monitor_latency_s * 1e12;
    tail = (tail + 1) % QUEUE;
    if (tail == head) $fatal(1, "rnm_monitor: more than %0d words wait for capture", QUEUE - 1);
  endtask

  // An edge inside the window before ck1g6 has passed already and takes it at once; otherwise the next one.
  always @(posedge ck1g6) if (loaded) begin
    sync_ps = $realtime + SYNC_PS;
    if (deciding >= 0 && edge_ps[deciding % HISTORY] >= sync_ps)
      load_word(deciding);
    else
      sync_pending = 1;
  end

  // CAPTURE
  // The newest word ready at the capture instant is taken, on the ck1g6 edge that medge picks.
  always @(posedge ck1g6) begin : capture
    real wait_ps;
    wait_ps = capture_s[medge] * 1e12;
    if (wait_ps > 0) #(wait_ps);
    while (head != tail && ready_ps[head] <= $realtime) begin
      captured = words[head];
      head = (head + 1) % QUEUE;
    end
    m <= #(TCQ_PS) captured;
  end

endmodule
