// Photodiode pattern, trace, front end and amplifier chain: the sampler-input level at each sampling instant.
`timescale 1ps/1fs
module rnm_front
  import rnm_params::*;
#(
  parameter real T0_PS = 0.0      // sampler 0's first clock
) (
  input  logic [3:0] agc,
  input  logic       cal,
  input  logic [3:0] strobe,     // a change asks for sampler k's level now
  input  logic       strobe_monitor,
  output real        level0, level1, level2, level3, level_monitor,
  output real        swing_a,     // photocurrent swing, peak to peak, for the AGC sense
  output logic [4:0] done = '0   // bit k toggles once sampler k's level holds its new value
);

  localparam int HISTORY = 4096;  // bits kept, far longer than the pulse
  localparam real PRBS7_MEAN = 64.0 / 127.0;
  localparam real PRBS31_MEAN = 1073741824.0 / 2147483647.0;

  typedef enum int {PRBS7 = 0, PRBS31 = 1, ZEROS = 2, ONES = 3, DARK = 4} pattern_t;

  // STIMULUS STATE
  pattern_t pattern = PRBS7;
  real  amplitude_a = 100e-6;
  bit   light = 1;
  int   phase = -1;               // steps after each bit's first edge; below 0 until the centre is known
  bit   noise_on = 1;
  int   seed = 1;
  bit   ready = 0;

  // BIT HISTORY
  // lit holds the newest bit in bit 0, each a one only while the light is on. Bits outside the pulse's
  // window count at the mean photocurrent, which moves the sampler-input level by under 1 mV.
  bit   sent [0:HISTORY-1];
  logic [63:0] lit = '0;
  longint next_bit = 0;
  logic [6:0]  prbs7_state = 7'h7f;
  logic [30:0] prbs31_state = 31'h7fffffff;

  // SLOW LOOPS
  real  mean_a = 0.0;             // mean photocurrent the loops settle to
  real  returned_a = 0.0;         // what the loops take out now
  real  loop_time = 0.0;
  real  gain = 1.0;
  real  mean_start;               // photocurrent before the first bit

  // PATTERN

  function bit next_pattern_bit();
    bit value;
    case (pattern)
      PRBS7: begin
        value = prbs7_state[6] ^ prbs7_state[5];
        prbs7_state = {prbs7_state[5:0], value};
      end
      PRBS31: begin
        value = prbs31_state[30] ^ prbs31_state[27];
        prbs31_state = {prbs31_state[29:0], value};
      end
      ONES: value = 1;
      default: value = 0;
    endcase
    return value;
  endfunction

  function real pattern_mean();
    case (pattern)
      PRBS7: return PRBS7_MEAN;
      PRBS31: return PRBS31_MEAN;
      ONES: return 1.0;
      default: return 0.0;
    endcase
  endfunction

  function real lit_amplitude();
    return (light && pattern != DARK) ? amplitude_a : 0.0;
  endfunction

  task generate_to(input longint last);
    bit value;
    while (next_bit <= last) begin
      value = next_pattern_bit();
      sent[next_bit % HISTORY] = value;
      lit = {lit[62:0], value && light && pattern != DARK};
      next_bit++;
    end
  endtask

  // LOOP LAG

  task settle_to_now();
    real now;
    now = $realtime * 1e-12;
    if (returned_a != mean_a) begin
      returned_a = mean_a + (returned_a - mean_a) * $exp(-(now - loop_time) / loop_tau_s);
      if (returned_a - mean_a < 1e-15 && mean_a - returned_a < 1e-15) returned_a = mean_a;
    end
    loop_time = now;
  endtask

  task automatic new_mean();
    settle_to_now();
    mean_a = lit_amplitude() * pattern_mean();
    swing_a = (pattern == PRBS7 || pattern == PRBS31) ? lit_amplitude() : 0.0;
  endtask

  // LEVEL AT A TIME

  // Casts round, and system functions are slow in the simulator, so the hot paths floor with this.
  function longint floor_of(input real value);
    longint whole;
    whole = longint'(value);
    if (whole > value) whole--;
    return whole;
  endfunction

  function real bit_edge_ps(input longint index);
    return T0_PS + index * ui_s * 1e12 - phase * step_s * 1e12;
  endfunction

  // Equivalent input current at time t through the unit pulse. Bits before the first are at the starting
  // mean, as in the transistor lane's deck.
  function real linear_at(input real t_ps);
    real start, part, tap, bits, early, window;
    longint last;
    int whole, index, position, newest;
    last = floor_of((t_ps - bit_edge_ps(0)) / (ui_s * 1e12));
    start = (t_ps - bit_edge_ps(last)) / (step_s * 1e12);
    whole = int'(floor_of(start));
    part = start - whole;
    bits = 0.0;
    early = 0.0;
    window = 0.0;
    index = whole;
    position = int'(next_bit - 1 - last);
    if (window_first > whole) begin
      position += (window_first - whole + samples_per_ui - 1) / samples_per_ui;
      index += (window_first - whole + samples_per_ui - 1) / samples_per_ui * samples_per_ui;
    end
    // lit position of bit 0, beyond which bits come before the first
    newest = next_bit > 63 ? 64 : int'(next_bit);
    for (; index <= window_last; index += samples_per_ui) begin
      tap = unit_pulse[index] + part * (unit_pulse[index + 1] - unit_pulse[index]);
      window += tap;
      if (position >= newest) early += tap;
      else if (lit[position]) bits += tap;
      position++;
    end
    return amplitude_a * bits + mean_start * early + mean_a * (tail_sum(whole, part) - window);
  endfunction

  function real tail_sum(input int whole, input real part);
    int next;
    next = (whole + 1) % samples_per_ui;
    return ui_sum[whole % samples_per_ui] + part * (ui_sum[next] - ui_sum[whole % samples_per_ui]);
  endfunction

  // TABLES
  // For a sampling instant's place within the UI, the window's bits index tables of their summed pulse and
  // slope, SEGMENT bits a table. User 0 is the data samplers, user 1 the monitor; each table is rebuilt
  // only when its user's place changes, and jitter moves the level along the slope.

  localparam int SEGMENT = 7;
  localparam int SEGMENTS = 3;
  localparam int KEYS = 1 << SEGMENT;
  localparam real PLACES = 64.0;

  int   table_whole [0:1] = '{-1, -1};
  real  table_part [0:1];
  int   table_first [0:1];        // first tap, in UI before the newest bit
  int   table_taps [0:1];
  real  table_rest [0:1];         // unit pulse outside the window, summed a UI apart
  real  table_level [0:1][0:SEGMENTS-1][0:KEYS-1];
  real  table_slope [0:1][0:SEGMENTS-1][0:KEYS-1];

  task build_table(input int user, input int whole, input real part);
    int index, first, taps, bits;
    real tap, slope;
    first = window_first > whole ? (window_first - whole + samples_per_ui - 1) / samples_per_ui : 0;
    taps = (window_last - whole) / samples_per_ui - first + 1;
    if (taps > SEGMENT * SEGMENTS) taps = SEGMENT * SEGMENTS;
    table_rest[user] = tail_sum(whole, part);
    for (int group = 0; group < SEGMENTS; group++)
      for (int key = 0; key < KEYS; key++) begin
        table_level[user][group][key] = 0.0;
        table_slope[user][group][key] = 0.0;
      end
    for (int p = 0; p < taps; p++) begin
      index = whole + (first + p) * samples_per_ui;
      tap = unit_pulse[index] + part * (unit_pulse[index + 1] - unit_pulse[index]);
      slope = unit_slope[index] + part * (unit_slope[index + 1] - unit_slope[index]);
      table_rest[user] -= tap;
      for (int key = 0; key < KEYS; key++)
        if (key[p % SEGMENT]) begin
          table_level[user][p / SEGMENT][key] += tap;
          table_slope[user][p / SEGMENT][key] += slope;
        end
    end
    table_whole[user] = whole;
    table_part[user] = part;
    table_first[user] = first;
    table_taps[user] = taps;
  endtask

  // Equivalent input current at a nominal instant plus jitter; linear_at covers the first bits.
  task table_at(input int user, input real t_ps, input real jitter_ps, output real x);
    real start, part, level, slope;
    longint last;
    int whole, base, key;
    last = floor_of((t_ps - bit_edge_ps(0)) / (ui_s * 1e12) + 1e-6);
    start = (t_ps - bit_edge_ps(last)) / (step_s * 1e12);
    // The place is kept to a 64th of a step, so the femtosecond rounding of event times rebuilds nothing.
    whole = int'(floor_of(start));
    part = floor_of((start - whole) * PLACES + 0.5) / PLACES;
    if (part >= 1.0) begin
      whole++;
      part = 0.0;
    end
    if (whole != table_whole[user] || part != table_part[user]) build_table(user, whole, part);
    if (last - table_first[user] - table_taps[user] + 1 < 0) begin
      x = linear_at(t_ps + jitter_ps);
      return;
    end
    base = int'(next_bit - 1 - last) + table_first[user];
    level = 0.0;
    slope = 0.0;
    for (int group = 0; group * SEGMENT < table_taps[user]; group++) begin
      key = (lit >> (base + group * SEGMENT)) & (KEYS - 1);
      level += table_level[user][group][key];
      slope += table_slope[user][group][key];
    end
    x = amplitude_a * (level + jitter_ps * slope) + mean_a * table_rest[user];
  endtask

  function real normal();
    int draw;
    draw = $dist_normal(seed, 0, 1000000);
    return draw / 1.0e6;
  endfunction

  task sample(input int user, output real level);
    real t_ps, jitter_ps, x;
    longint newest;
    t_ps = $realtime;
    jitter_ps = noise_on ? jitter_rms_s * 1e12 * normal() : 0.0;
    newest = floor_of((t_ps + jitter_ps - bit_edge_ps(0)) / (ui_s * 1e12)) + 1;
    if (newest >= next_bit) generate_to(newest);
    settle_to_now();
    // With cal high the S2D sees the dummy level alone, so a sampler decides its own offset and the noise.
    if (cal) x = 0.0;
    else begin
      table_at(user, t_ps, jitter_ps, x);
      x -= returned_a;
    end
    if (noise_on) x += noise_rms_a * normal();
    level = limiter(gain * x);
  endtask

  // EYE CENTRE
  // The noise-free PRBS7 eye at 100 uApp over one period: the phase of the widest inner opening at the
  // best phase's midway level, as the Python model's eye centre, to one step.

  bit  eye_bits [0:126];
  real eye_low [0:MAX_PULSE-1];   // highest zero at each phase
  real eye_high [0:MAX_PULSE-1];  // lowest one

  function real periodic_level(input int p, input int n);
    real sum;
    int first;
    sum = 0.0;
    first = window_first >= p ? (window_first - p + samples_per_ui - 1) / samples_per_ui
                              : -((p - window_first) / samples_per_ui);
    for (int i = first; i * samples_per_ui + p <= window_last; i++)
      sum += 100e-6 * (eye_bits[((n - i) % 127 + 127) % 127] - PRBS7_MEAN) * unit_pulse[i * samples_per_ui + p];
    return limiter(sum);
  endfunction

  function int eye_centre();
    logic [6:0] state;
    real best, middle, y;
    int peak, first, last, best_phase, left, right;
    state = 7'h7f;
    for (int n = 0; n < 127; n++) begin
      eye_bits[n] = state[6] ^ state[5];
      state = {state[5:0], eye_bits[n]};
    end
    peak = 0;
    for (int i = 1; i < pulse_count; i++) if (pulse[i] > pulse[peak]) peak = i;
    first = peak > 2 * samples_per_ui ? peak - 2 * samples_per_ui : 0;
    last = peak + 2 * samples_per_ui < pulse_count ? peak + 2 * samples_per_ui : pulse_count - 1;
    best = -1.0;
    best_phase = first;
    for (int p = first; p <= last; p++) begin
      eye_high[p] = 1.0;
      eye_low[p] = -1.0;
      for (int n = 0; n < 127; n++) begin
        y = periodic_level(p, n);
        if (eye_bits[n] && y < eye_high[p]) eye_high[p] = y;
        if (!eye_bits[n] && y > eye_low[p]) eye_low[p] = y;
      end
      if (eye_high[p] - eye_low[p] > best) begin
        best = eye_high[p] - eye_low[p];
        best_phase = p;
      end
    end
    if (best <= 0) $fatal(1, "rnm_front: the noise-free PRBS7 eye at 100 uApp is closed");
    middle = (eye_high[best_phase] + eye_low[best_phase]) / 2;
    left = best_phase;
    right = best_phase;
    while (left > first && eye_high[left - 1] > middle && eye_low[left - 1] < middle) left--;
    while (right < last && eye_high[right + 1] > middle && eye_low[right + 1] < middle) right++;
    return (left + right + 1) / 2;
  endfunction

  // REQUESTS

  initial begin : start
    int value;
    real number;
    wait (loaded);
    if ($value$plusargs("rnm_pattern=%d", value)) set_pattern_code(value);
    if ($value$plusargs("rnm_amplitude=%g", number)) set_amplitude_value(number);
    if ($value$plusargs("rnm_light=%d", value)) light = value != 0;
    if ($value$plusargs("rnm_phase=%d", value)) set_phase_value(value);
    if ($value$plusargs("rnm_noise=%d", value)) noise_on = value != 0;
    if ($value$plusargs("rnm_seed=%d", value)) seed = value;
    // The logic's flops are unknown until its reset asserts, so the gain waits for a code.
    wait (!$isunknown(agc));
    gain = gain_ratio(agc);
    if (phase < 0) phase = eye_centre();
    new_mean();
    mean_start = mean_a;
    returned_a = mean_a;
    ready = 1;
  end

  always @(strobe[0]) if (ready) begin sample(0, level0); done[0] = ~done[0]; end
  always @(strobe[1]) if (ready) begin sample(0, level1); done[1] = ~done[1]; end
  always @(strobe[2]) if (ready) begin sample(0, level2); done[2] = ~done[2]; end
  always @(strobe[3]) if (ready) begin sample(0, level3); done[3] = ~done[3]; end
  always @(strobe_monitor) if (ready) begin sample(1, level_monitor); done[4] = ~done[4]; end

  // STIMULUS TASKS

  // Each waits for the start, so a bench may call it at time 0. A change of the mean photocurrent
  // starts the loops' lag from that instant.

  task automatic set_pattern(input int value);
    wait (ready);
    set_pattern_code(value);
    new_mean();
  endtask

  task automatic set_amplitude(input real value);
    wait (ready);
    set_amplitude_value(value);
    new_mean();
  endtask

  task automatic set_light(input bit on);
    wait (ready);
    light = on;
    new_mean();
  endtask

  task automatic set_phase(input int steps);
    wait (ready);
    set_phase_value(steps);
  endtask

  task automatic set_noise(input bit on);
    noise_on = on;
  endtask

  function automatic void set_pattern_code(input int value);
    if (value < PRBS7 || value > DARK) $fatal(1, "rnm_front: pattern %0d is not one of 0 to 4", value);
    pattern = pattern_t'(value);
  endfunction

  function automatic void set_amplitude_value(input real value);
    if (value < 0 || value > 10e-3) $fatal(1, "rnm_front: amplitude %g A is outside 0 to 10 mA", value);
    amplitude_a = value;
  endfunction

  function automatic void set_phase_value(input int steps);
    if (steps < 0 || steps >= pulse_count) $fatal(1, "rnm_front: phase %0d is outside the pulse", steps);
    phase = steps;
  endfunction

  // An AGC step is taken as the mean photocurrent seeing the new transimpedance before the loops
  // correct it, the step they then take out with their lag.
  always @(agc) begin : agc_step
    real previous;
    if (ready && !$isunknown(agc)) begin
      previous = gain;
      settle_to_now();
      gain = gain_ratio(agc);
      returned_a += mean_a * (previous / gain - 1.0);
    end
  end



endmodule
