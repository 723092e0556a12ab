// Unit testbench of rx_deser: bit order of the data and monitor words, and the word clock.
`timescale 1ps/1ps
module rx_deser_tb;

  localparam int CYCLES = 400;        // ck1g6 cycles sent
  localparam int PERIOD = 625;

  logic        ck1g6 = 1'b0;
  logic        rst_n = 1'b0;
  logic        rst_fast_n, rst_word_n;
  logic [15:0] d = '0;
  logic [3:0]  m = '0;
  logic        clk_word;
  logic [31:0] word;
  logic [7:0]  mword;

  bit data_stream [16 * CYCLES];
  bit monitor_stream [4 * CYCLES];
  int failures = 0;
  int checks = 0;
  int fast_edges = 0;

  always #(PERIOD / 2) ck1g6 = !ck1g6;

  reset_sync fast_reset (.clk(ck1g6), .rst_n, .rst_sync_n(rst_fast_n));
  reset_sync word_reset (.clk(clk_word), .rst_n(rst_fast_n), .rst_sync_n(rst_word_n));

  rx_deser dut (
    .ck1g6, .rst_fast_n, .d, .m, .clk_word, .rst_word_n, .word, .mword
  );

  task automatic check(input string name, input logic condition, input string detail);
    checks++;
    if (!condition) begin
      failures++;
      if (failures < 10) $display("FAIL %s: %s", name, detail);
    end
  endtask

  // STIMULUS
  // Bits change after each rising edge of ck1g6, as the lane's demux hands them over.
  initial begin
    bit [30:0] state;
    state = 31'h1234_5678;
    for (int n = 0; n < 16 * CYCLES; n++) begin
      data_stream[n] = state[30] ^ state[27];
      state = {state[29:0], data_stream[n]};
    end
    for (int n = 0; n < 4 * CYCLES; n++) begin
      monitor_stream[n] = state[30] ^ state[27];
      state = {state[29:0], monitor_stream[n]};
    end

    repeat (4) @(posedge ck1g6);
    #100 rst_n = 1'b1;
  end

  always @(posedge ck1g6) begin
    #(PERIOD / 4);
    for (int j = 0; j < 16; j++) d[j] = data_stream[(16 * fast_edges + j) % (16 * CYCLES)];
    for (int j = 0; j < 4; j++) m[j] = monitor_stream[(4 * fast_edges + j) % (4 * CYCLES)];
    fast_edges++;
  end

  // CHECKS
  // Each word must be 32 consecutive stream bits, earliest in bit 0, starting on a 16-bit boundary
  // and 32 bits after the last, with the monitor word from the same two ck1g6 cycles.
  int base = -1;
  int last_edge = 0;
  int words = 0;

  always @(posedge clk_word) begin
    #1;
    if (rst_word_n && fast_edges > 8 && fast_edges < CYCLES - 4) begin
      int found;
      found = -1;
      for (int chunk = fast_edges - 8; chunk < fast_edges; chunk++) begin
        logic [31:0] expected;
        for (int i = 0; i < 32; i++) expected[i] = data_stream[16 * chunk + i];
        if (word == expected) found = chunk;
      end
      check("rx_deser_data_order", found >= 0, $sformatf("word %h is no 32 consecutive stream bits", word));
      if (found >= 0) begin
        logic [7:0] monitor_expected;
        if (base >= 0)
          check("rx_deser_data_order", found == base + 2,
                $sformatf("word starts at cycle %0d after one at %0d", found, base));
        for (int i = 0; i < 8; i++) monitor_expected[i] = monitor_stream[4 * found + i];
        check("rx_deser_monitor_order", mword == monitor_expected,
              $sformatf("monitor word %h, expected %h", mword, monitor_expected));
        base = found;
      end
      if (last_edge > 0)
        check("rx_deser_word_clock", fast_edges - last_edge == 2,
              $sformatf("%0d ck1g6 edges between word clock edges", fast_edges - last_edge));
      last_edge = fast_edges;
      words++;
    end
  end

  initial begin
    repeat (CYCLES) @(posedge ck1g6);
    if (words < CYCLES / 2 - 10) begin
      failures++;
      $display("FAIL rx_deser_word_clock: %0d words in %0d ck1g6 cycles", words, CYCLES);
    end
    if (failures == 0) begin
      $display("PASS rx_deser_data_order");
      $display("PASS rx_deser_monitor_order");
      $display("PASS rx_deser_word_clock");
    end
    $display("rx_deser_tb: %0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule
