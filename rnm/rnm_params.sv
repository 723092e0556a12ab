// Parameter file of the lane models, read once and shared by every block.
`timescale 1ps/1fs
package rnm_params;

  localparam int MAX_PULSE = 4096;
  localparam int MAX_POINTS = 512;
  localparam int CODES = 128;

  string corner;
  real ui_s, step_s, noise_rms_a, jitter_rms_s, monitor_latency_s, loop_settle_s;
  int  pulse_count, sweep_count, threshold_count, samples_per_ui;
  real pulse [0:MAX_PULSE-1];       // V/A, from the pulse's first edge
  real unit_pulse [0:MAX_PULSE-1];  // pulse at unit DC gain
  real sweep_a [0:MAX_POINTS-1];
  real sweep_v [0:MAX_POINTS-1];
  real agc_zt_ohm [0:4];
  real offset_v [0:4];              // samplers 0..3, then the monitor
  real trim_step_v [0:4];
  real threshold_code [0:255];
  real threshold_volts [0:255];
  real delay_s [0:4*CODES-1];       // by mph, then mdly
  real capture_s [0:1];
  real detector_trip_vpp [0:3];
  real loop_tau_s;
  real unit_slope [0:MAX_PULSE-1]; // d(unit pulse)/dt, 1/ps
  real ui_sum [0:255];              // unit pulse summed a UI apart, from each step of the first UI
  int  window_first, window_last;   // steps where the unit pulse exceeds WINDOW_LEVEL of its peak
  bit  sweep_uniform;
  real sweep_spacing;
  bit  loaded = 0;

  localparam real WINDOW_LEVEL = 1e-3;

  // READER

  int fd;
  string path_read;

  function automatic void fail(input string what);
    $fatal(1, "rnm_params: %s: %s", path_read, what);
  endfunction

  function automatic void expect_key(input string key);
    string found;
    if ($fscanf(fd, "%s", found) != 1) fail({"the file ends before ", key});
    if (found != key) fail({"'", found, "' where ", key, " belongs"});
  endfunction

  function automatic int read_count(input string key, input int fixed, input int limit);
    int value;
    if ($fscanf(fd, "%d", value) != 1) fail({"no count for ", key});
    if (fixed > 0 && value != fixed) fail($sformatf("%s has the count %0d, not %0d", key, value, fixed));
    if (value < 1 || value > limit) fail($sformatf("%s has the count %0d", key, value));
    return value;
  endfunction

  function automatic real read_real(input string key);
    string word;
    real value;
    if ($fscanf(fd, "%s", word) != 1) fail({"the file ends inside ", key});
    if ($sscanf(word, "%g", value) != 1 || !is_number(word)) fail({"'", word, "' in ", key});
    return value;
  endfunction

  // $sscanf takes a leading number from any word, so the whole word is checked here.
  function automatic bit is_number(input string word);
    int digits, others;
    byte c;
    digits = 0;
    others = 0;
    for (int i = 0; i < word.len(); i++) begin
      c = word[i];
      if (c >= "0" && c <= "9") digits++;
      else if (!(c == "+" || c == "-" || c == "." || c == "e" || c == "E")) others++;
    end
    return digits > 0 && others == 0;
  endfunction

  function automatic real read_scalar(input string key);
    expect_key(key);
    return read_real(key);
  endfunction

  task automatic skip_comments();
    int c;
    forever begin
      c = $fgetc(fd);
      if (c != "#") begin
        if (c != -1) void'($ungetc(c, fd));
        return;
      end
      while (c != "\n" && c != -1) c = $fgetc(fd);
    end
  endtask

  task automatic load(input string path);
    int count, rows;
    string word;
    path_read = path;
    fd = $fopen(path, "r");
    if (fd == 0) fail("cannot open the file");
    skip_comments();

    expect_key("corner");
    if ($fscanf(fd, "%s", corner) != 1) fail("no corner name");
    ui_s = read_scalar("ui_s");
    step_s = read_scalar("step_s");
    expect_key("pulse");
    pulse_count = read_count("pulse", 0, MAX_PULSE);
    for (int i = 0; i < pulse_count; i++) pulse[i] = read_real("pulse");
    expect_key("sweep");
    sweep_count = read_count("sweep", 0, MAX_POINTS);
    for (int i = 0; i < sweep_count; i++) begin
      sweep_a[i] = read_real("sweep");
      sweep_v[i] = read_real("sweep");
    end
    noise_rms_a = read_scalar("noise_rms_a");
    jitter_rms_s = read_scalar("jitter_rms_s");
    expect_key("agc_zt_ohm");
    count = read_count("agc_zt_ohm", 5, 5);
    for (int i = 0; i < 5; i++) agc_zt_ohm[i] = read_real("agc_zt_ohm");
    expect_key("offset_v");
    count = read_count("offset_v", 5, 5);
    for (int i = 0; i < 5; i++) offset_v[i] = read_real("offset_v");
    expect_key("trim_step_v");
    count = read_count("trim_step_v", 5, 5);
    for (int i = 0; i < 5; i++) trim_step_v[i] = read_real("trim_step_v");
    expect_key("threshold_v");
    threshold_count = read_count("threshold_v", 0, 256);
    for (int i = 0; i < threshold_count; i++) begin
      threshold_code[i] = read_real("threshold_v");
      threshold_volts[i] = read_real("threshold_v");
    end
    expect_key("delay_s");
    rows = read_count("delay_s", 4, 4);
    count = read_count("delay_s", CODES, CODES);
    for (int i = 0; i < 4 * CODES; i++) delay_s[i] = read_real("delay_s");
    monitor_latency_s = read_scalar("monitor_latency_s");
    expect_key("capture_s");
    count = read_count("capture_s", 2, 2);
    for (int i = 0; i < 2; i++) capture_s[i] = read_real("capture_s");
    expect_key("detector_trip_vpp");
    count = read_count("detector_trip_vpp", 4, 4);
    for (int i = 0; i < 4; i++) detector_trip_vpp[i] = read_real("detector_trip_vpp");
    loop_settle_s = read_scalar("loop_settle_s");
    if ($fscanf(fd, "%s", word) == 1) fail({"'", word, "' after the last entry"});
    $fclose(fd);
    check();
    derive();
    loaded = 1;
  endtask

  // CHECKS AND DERIVED VALUES

  task automatic check();
    real samples;
    if (ui_s <= 0 || step_s <= 0 || noise_rms_a <= 0 || jitter_rms_s < 0 || loop_settle_s <= 0
        || monitor_latency_s <= 0) fail("a time or the noise is not positive");
    samples = ui_s / step_s;
    samples_per_ui = $rtoi(samples + 0.5);
    if (samples - samples_per_ui > 1e-6 || samples_per_ui - samples > 1e-6 || samples_per_ui < 16
        || samples_per_ui > 256)
      fail("the UI is not a whole number of pulse steps");
    if (pulse_count < 4 * samples_per_ui) fail("the pulse is shorter than 4 UI");
    if (sweep_count < 3) fail("the sweep has fewer than three points");
    for (int i = 1; i < sweep_count; i++)
      if (sweep_a[i] <= sweep_a[i-1] || sweep_v[i] <= sweep_v[i-1]) fail("the sweep does not rise");
    if (sweep_a[0] >= 0 || sweep_a[sweep_count-1] <= 0) fail("the sweep does not span the operating point");
    if (threshold_count < 2) fail("threshold_v needs two codes or more");
    for (int i = 1; i < threshold_count; i++)
      if (threshold_code[i] <= threshold_code[i-1]) fail("threshold_v codes do not rise");
    for (int i = 0; i < 5; i++) if (agc_zt_ohm[i] <= 0) fail("agc_zt_ohm is not positive");
    for (int i = 0; i < 4; i++) if (detector_trip_vpp[i] <= 0) fail("detector_trip_vpp is not positive");
    for (int i = 0; i < 4 * CODES; i++) if (delay_s[i] <= 0) fail("delay_s is not positive");
  endtask

  // The slow loops are a first-order lag whose time constant brings a 0.5 mA light step, at the
  // small-signal gain, to 1 mV in loop_settle_s.
  task automatic derive();
    real area, gain, peak;
    area = 0.0;
    for (int i = 0; i < pulse_count; i++) area += pulse[i];
    area = area / samples_per_ui;
    if (area <= 0) fail("the pulse's DC gain is not positive");
    peak = 0.0;
    for (int i = 0; i < pulse_count; i++) begin
      unit_pulse[i] = pulse[i] / area;
      if (unit_pulse[i] > peak) peak = unit_pulse[i];
    end
    for (int i = 0; i < pulse_count; i++)
      unit_slope[i] = (unit_pulse[i < pulse_count - 1 ? i + 1 : i] - unit_pulse[i > 0 ? i - 1 : i])
                      / ((i > 0 && i < pulse_count - 1 ? 2 : 1) * step_s * 1e12);
    window_first = -1;
    for (int i = 0; i < pulse_count; i++)
      if (unit_pulse[i] > WINDOW_LEVEL * peak || unit_pulse[i] < -WINDOW_LEVEL * peak) begin
        if (window_first < 0) window_first = i;
        window_last = i;
      end
    for (int k = 0; k < samples_per_ui; k++) begin
      ui_sum[k] = 0.0;
      for (int i = k; i < pulse_count; i += samples_per_ui) ui_sum[k] += unit_pulse[i];
    end
    sweep_spacing = (sweep_a[sweep_count - 1] - sweep_a[0]) / (sweep_count - 1);
    sweep_uniform = 1;
    for (int i = 1; i < sweep_count; i++)
      if ((sweep_a[i] - sweep_a[i - 1]) / sweep_spacing - 1.0 > 1e-6
          || (sweep_a[i] - sweep_a[i - 1]) / sweep_spacing - 1.0 < -1e-6) sweep_uniform = 0;
    gain = (limiter(1e-6) - limiter(-1e-6)) / 2e-6;
    if (gain * 0.5e-3 <= 1e-3) fail("the small-signal gain is too low to size the loop lag");
    loop_tau_s = loop_settle_s / $ln(gain * 0.5e-3 / 1e-3);
  endtask

  // SHARED FUNCTIONS

  // Sampler-input voltage for an equivalent input current, held at the sweep's ends beyond it.
  function real limiter(input real current);
    int low, high, middle;
    low = 0;
    high = sweep_count - 1;
    if (current <= sweep_a[0]) return sweep_v[0];
    if (current >= sweep_a[high]) return sweep_v[high];
    if (sweep_uniform) begin
      low = int'((current - sweep_a[0]) / sweep_spacing - 0.5);
      if (low < 0) low = 0;
      if (low > sweep_count - 2) low = sweep_count - 2;
      high = low + 1;
    end
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (sweep_a[middle] <= current) low = middle; else high = middle;
    end
    return sweep_v[low] + (sweep_v[high] - sweep_v[low]) * (current - sweep_a[low]) / (sweep_a[high] - sweep_a[low]);
  endfunction

  // Unit pulse at a fractional step index, zero outside the record.
  function real unit_at(input real index);
    int whole;
    real part;
    if (index < 0 || index > pulse_count - 1) return 0.0;
    whole = $rtoi(index);
    part = index - whole;
    if (whole >= pulse_count - 1) return unit_pulse[pulse_count - 1];
    return unit_pulse[whole] + part * (unit_pulse[whole + 1] - unit_pulse[whole]);
  endfunction

  function real monitor_threshold(input int code);
    if (code <= threshold_code[0]) return interpolate(0, code);
    for (int i = 1; i < threshold_count; i++)
      if (code <= threshold_code[i]) return interpolate(i - 1, code);
    return interpolate(threshold_count - 2, code);
  endfunction

  function real interpolate(input int i, input real code);
    return threshold_volts[i] + (threshold_volts[i+1] - threshold_volts[i]) * (code - threshold_code[i])
           / (threshold_code[i+1] - threshold_code[i]);
  endfunction

  // Thermometer AGC code to its entry in agc_zt_ohm; any other code stops the run.
  function int agc_index(input logic [3:0] code);
    case (code)
      4'b0000: return 0;
      4'b0001: return 1;
      4'b0011: return 2;
      4'b0111: return 3;
      4'b1111: return 4;
      default: return -1;
    endcase
  endfunction

  function real gain_ratio(input logic [3:0] code);
    int index;
    index = agc_index(code);
    if (index < 0) $fatal(1, "rnm: agc code %b is not a thermometer code", code);
    return agc_zt_ohm[index] / agc_zt_ohm[0];
  endfunction

endpackage
