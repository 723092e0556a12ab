// Eye monitor: phase-selected, delayed clock, its sampler with threshold and zero trim, its own 1:4, and the capture of its word into ck1g6.
`timescale 1ps/1fs
module rnm_monitor
  import rnm_params::*;
#(
  parameter real T0_PS = 0.0,     // sampler 0's first clock
  parameter real TCQ_PS = 15.0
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

  logic  q, decided;
  real   threshold;
  longint edge_count = 0;
  int    position;                // place of the coming decision in its word
  real   edge_ps;
  logic [3:0] building = '0;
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
      position = edge_count % 4;
      edge_ps = $realtime;
      edge_count++;
      strobe = ~strobe;
    end
  end

  // 1:4
  // The word is ready monitor_latency_s after its last decision's clock edge.
  always @(decided) if (loaded) begin
    building[position] = q;
    if (position == 3) begin
      ready_ps[tail] = edge_ps + monitor_latency_s * 1e12;
      words[tail] = building;
      tail = (tail + 1) % QUEUE;
      if (tail == head) $fatal(1, "rnm_monitor: more than %0d words wait for capture", QUEUE - 1);
    end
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
