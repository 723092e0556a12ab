// Unit testbench of metra_logic on a noise-free behavioural lane: bring-up, fail codes, overrides.
`timescale 1ps/1ps
module metra_logic_tb;

  localparam int PERIOD = 625;
  // Levels in units of 0.1 mV
  localparam int TRIM_STEP = 15;
  localparam int THR_STEP = 25;
  localparam int DATA_LEVEL = 500;

  logic        ck1g6 = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] d;
  logic [3:0]  m;
  logic        det;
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

  always #(PERIOD / 2) ck1g6 = !ck1g6;

  metra_logic dut (.*);

  // BEHAVIOURAL LANE
  // Each sampler decides on the signal against its trip point, offset plus trim times step. The
  // signal is muted while cal is high. det compares the TIA swing at the AGC code's gain with the
  // threshold that dsel picks.
  int  offsets [5];
  int  swing;                        // TIA output swing at the highest gain
  bit  dead_data;
  bit  [6:0] lfsr = 7'h7F;
  bit  [15:0] bits;

  function automatic int trip(input logic [5:0] trim, input int sampler);
    return offsets[sampler] + $signed(trim) * TRIM_STEP;
  endfunction

  function automatic int gain_percent(input logic [3:0] code);
    case (code)
      4'b0000: return 100;
      4'b0001: return 66;
      4'b0011: return 44;
      4'b0111: return 30;
      default: return 20;
    endcase
  endfunction

  function automatic int detector_trip(input logic [1:0] code);
    case (code)
      2'd0: return 600;
      2'd1: return 850;
      2'd2: return 1200;
      default: return 1700;
    endcase
  endfunction

  always @(posedge ck1g6) begin
    for (int i = 0; i < 16; i++) begin
      bits[i] = lfsr[6] ^ lfsr[5];
      lfsr = {lfsr[5:0], bits[i]};
    end
  end

  always @* begin
    int signal;
    for (int i = 0; i < 16; i++) begin
      signal = (cal || swing == 0) ? 0 : (bits[i] ? DATA_LEVEL : -DATA_LEVEL);
      case (i % 4)
        0: d[i] = !dead_data && signal > trip(t0, 0);
        1: d[i] = !dead_data && signal > trip(t1, 1);
        2: d[i] = !dead_data && signal > trip(t2, 2);
        default: d[i] = !dead_data && signal > trip(t3, 3);
      endcase
    end
    for (int j = 0; j < 4; j++)
      m[j] = 0 > trip(mtrim, 4) + (int'(thr) - 128) * THR_STEP;
    det = swing * gain_percent(agc) / 100 > detector_trip(dsel);
  end

  // HELPERS
  int failures = 0;
  int checks = 0;

  task automatic check(input string name, input logic condition, input string detail);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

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

  task automatic bring_up(input int light_swing, input int offset0, input int offset1, input int offset2,
                         input int offset3, input int offset_monitor);
    swing = light_swing;
    offsets[0] = offset0;
    offsets[1] = offset1;
    offsets[2] = offset2;
    offsets[3] = offset3;
    offsets[4] = offset_monitor;
    dead_data = 1'b0;
    rst_n = 1'b0;
    repeat (4) @(posedge ck1g6);
    rst_n = 1'b1;
    repeat (8) @(posedge ck1g6);
    // Waits and time-outs are 2^n cycles: settle and change 256, AGC wait 128, light time-out 4096,
    // PRBS time-out 512 words, the others at their defaults
    write_register(8'h10, (32'd7 << 16) | (32'd8 << 8) | 32'd8);
    write_register(8'h11, timeouts(5'd20, 5'd26));
  endtask

  // Calibration 2^10, light 2^12, PRBS 2^9
  function automatic logic [31:0] timeouts(input logic [4:0] agc_code, input logic [4:0] scan_code);
    return (32'd9 << 20) | (32'(scan_code) << 15) | (32'(agc_code) << 10) | (32'd12 << 5) | 32'd10;
  endfunction

  task automatic wait_outcome(input int limit);
    int cycles;
    cycles = 0;
    while (!ready && !fail && cycles < limit) begin
      @(posedge clk_word);
      cycles++;
    end
  endtask

  function automatic bit trimmed(input logic [5:0] trim, input int sampler);
    int residual;
    residual = trip(trim, sampler);
    return residual <= TRIM_STEP && residual >= -TRIM_STEP;
  endfunction

  // TESTS
  initial begin
    logic [31:0] value;
    int bad;

    // Normal bring-up
    bad = failures;
    bring_up(3000, 200, -150, 40, -310, 110);
    wait_outcome(40000);
    check("bringup_ready", ready && !fail && fail_code == 0, $sformatf("ready %b fail %b code %0d", ready, fail, fail_code));
    check("bringup_ready", trimmed(t0, 0) && trimmed(t1, 1) && trimmed(t2, 2) && trimmed(t3, 3) && trimmed(mtrim, 4),
          $sformatf("trims %0d %0d %0d %0d %0d", $signed(t0), $signed(t1), $signed(t2), $signed(t3), $signed(mtrim)));
    // 3000 steps past 0001 (1980) to 0011 (1320), the first below the upper level at dsel 3
    check("bringup_ready", agc == 4'b0011, $sformatf("AGC code %b, expected 0011", agc));
    check("bringup_ready", !cal && thr == 8'd128, $sformatf("cal %b thr %0d after bring-up", cal, thr));
    repeat (100) @(posedge clk_word);
    read_register(8'h04, value);
    check("bringup_ready", value >= 100, $sformatf("%0d words checked", value));
    read_register(8'h03, value);
    check("bringup_ready", value == 0, $sformatf("%0d PRBS errors", value));
    read_register(8'h02, value);
    check("bringup_ready", value[0] && value[13] && value[11:8] == 4'd8, $sformatf("status %h", value));
    read_register(8'h00, value);
    check("bringup_ready", value == 32'h4D54_5241, $sformatf("ID %h", value));
    if (failures == bad) $display("PASS bringup_ready");

    // Overrides
    bad = failures;
    write_register(8'h19, 32'h3B << 6);
    check("override", trimmed(t1, 1), "t1 forced without its override bit");
    write_register(8'h18, 32'h2);
    check("override", t1 == 6'h3B, $sformatf("t1 %h with override 3b", t1));
    read_register(8'h19, value);
    check("override", value[11:6] == 6'h3B && value[5:0] == t0, $sformatf("TRIMS %h", value));
    write_register(8'h18, 32'h0);
    check("override", trimmed(t1, 1), "t1 not back to its calibrated code");
    write_register(8'h1A, (32'h3 << 18) | 32'd128);
    write_register(8'h18, 32'h200);
    check("override", agc == 4'b0011 && thr == 8'd128, $sformatf("agc %b with override 0011", agc));
    read_register(8'h1A, value);
    check("override", value[21:18] == 4'b0011 && value[7:0] == thr, $sformatf("CODES %h", value));
    write_register(8'h18, 32'h0);
    if (failures == bad) $display("PASS override");

    // A sampler beyond the trim range
    bad = failures;
    bring_up(3000, 200, -150, 1000, -310, 110);
    wait_outcome(40000);
    check("fail_calibration", fail && fail_code == 4'd1, $sformatf("fail %b code %0d", fail, fail_code));
    check("fail_calibration", t2 == 6'd0, $sformatf("unbracketed trim left at %0d", $signed(t2)));
    read_register(8'h02, value);
    check("fail_calibration", value[20:16] == 5'b00100, $sformatf("unbracketed flags %b", value[20:16]));
    if (failures == bad) $display("PASS fail_calibration");

    // No light
    bad = failures;
    bring_up(0, 200, -150, 40, -310, 110);
    wait_outcome(40000);
    check("fail_light", fail && fail_code == 4'd2, $sformatf("fail %b code %0d", fail, fail_code));
    if (failures == bad) $display("PASS fail_light");

    // Light seen, but every data sampler stuck at zero after calibration
    bad = failures;
    bring_up(3000, 200, -150, 40, -310, 110);
    wait (dut.seq_state == 4'd3);
    dead_data = 1'b1;
    wait_outcome(40000);
    check("fail_prbs", fail && fail_code == 4'd4, $sformatf("fail %b code %0d", fail, fail_code));

    // Restart after the fault is gone
    dead_data = 1'b0;
    write_register(8'h01, 32'h1);
    @(posedge clk_word);
    #1;
    check("fail_prbs", !fail && fail_code == 0, "restart kept the fail");
    wait_outcome(40000);
    check("fail_prbs", ready && !fail, $sformatf("ready %b fail %b code %0d after restart", ready, fail, fail_code));
    if (failures == bad) $display("PASS fail_prbs");

    // AGC and eye scan past their time-outs
    bad = failures;
    bring_up(3000, 200, -150, 40, -310, 110);
    write_register(8'h11, timeouts(5'd7, 5'd26));      // AGC time-out 128
    wait_outcome(40000);
    check("fail_agc", fail && fail_code == 4'd3, $sformatf("fail %b code %0d", fail, fail_code));
    if (failures == bad) $display("PASS fail_agc");

    bad = failures;
    bring_up(3000, 200, -150, 40, -310, 110);
    write_register(8'h11, timeouts(5'd20, 5'd6));      // scan time-out 64
    write_register(8'h01, 32'h100);
    wait_outcome(40000);
    check("fail_scan", fail && fail_code == 4'd5, $sformatf("fail %b code %0d", fail, fail_code));
    check("fail_scan", dut.prbs_locked, "scan began without PRBS lock");
    if (failures == bad) $display("PASS fail_scan");

    $display("metra_logic_tb: %0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule
