// Reset testbench of metra_logic: every output bit must be 0 or 1 during and after reset.
`timescale 1ps/1ps
module reset_tb;

  localparam int PERIOD = 625;                       // ck1g6 at 1.6 GHz

  logic        ck1g6 = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] d = 16'hA5C3;
  logic [3:0]  m = 4'b0110;
  logic        det = 1'b0;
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

  // Every output of the top, in port order
  wire [125:0] outputs = {reg_rdata, clk_word, word, t0, t1, t2, t3, mtrim, thr, mph, mdly, medge,
                          agc, dsel, cal, ready, fail, fail_code};

  int samples = 0;
  int unknown = 0;

  task automatic sample(input string label);
    int count;
    #1;
    count = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        count++;
    samples++;
    unknown += count;
    if (count > 0)
      $display("reset_tb: %0d unknown output bits %s: %b", count, label, outputs);
  endtask

  // Samples at 1, 2, 3, 4, 6, 10, 30, 100 and 400 ck1g6 cycles after release
  task automatic sample_after_release(input string label);
    int after_release [9];
    int cycles;
    after_release = '{1, 2, 3, 4, 6, 10, 30, 100, 400};
    cycles = 0;
    for (int k = 0; k < 9; k++) begin
      while (cycles < after_release[k]) begin
        @(posedge ck1g6);
        cycles++;
      end
      #(PERIOD / 4);
      sample($sformatf("%s, %0d ck1g6 cycles after release", label, cycles));
    end
  endtask

  initial begin
    // Held in reset from time zero
    repeat (2) @(posedge ck1g6);
    sample("during reset, 2 cycles");
    repeat (6) @(posedge ck1g6);
    sample("during reset, 8 cycles");

    // Released between clock edges
    #(PERIOD / 3) rst_n = 1'b1;
    sample_after_release("first release");

    // Every register address
    for (int address = 0; address < 256; address++) begin
      reg_addr = address[7:0];
      sample($sformatf("reading address %0d", address));
    end
    reg_addr = '0;

    // Asserted again between clock edges, outputs read before the next edge
    @(posedge ck1g6);
    #(PERIOD / 5) rst_n = 1'b0;
    sample("at asynchronous assertion");
    repeat (4) @(posedge ck1g6);
    sample("during second reset");
    #(PERIOD / 7) rst_n = 1'b1;
    sample_after_release("second release");

    $display("reset_tb: samples = %0d, output_bits = %0d, unknown_outputs = %0d", samples, $bits(outputs), unknown);
    $finish;
  end

endmodule
