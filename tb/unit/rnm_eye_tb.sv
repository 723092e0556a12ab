// Noise-free PRBS7 through the lane model: each data sampler's input level at its clock, dumped as text.
`timescale 1ps/1fs
module rnm_eye_tb;

  logic [15:0] d;
  logic [3:0]  m;
  logic        det, ck1g6;
  string       dump_path;
  int          dump, bits = 381, count = 0;

  lane_model lane (
    .t0(6'd0), .t1(6'd0), .t2(6'd0), .t3(6'd0), .mtrim(6'd0), .thr(8'd128), .mph(2'd0), .mdly(7'd0),
    .medge(1'b0), .agc(4'b0000), .dsel(2'd0), .cal(1'b0), .det(det), .d(d), .m(m), .ck1g6(ck1g6));

  initial begin
    if (!$value$plusargs("dump=%s", dump_path)) $fatal(1, "rnm_eye_tb: no +dump=FILE");
    void'($value$plusargs("bits=%d", bits));
    lane.set_noise(0);
    dump = $fopen(dump_path, "w");
    if (dump == 0) $fatal(1, "rnm_eye_tb: cannot write %s", dump_path);
    wait (lane.front.ready);
    $fdisplay(dump, "phase %0d", lane.front.phase);
  end

  // BIT, SENT BIT AND LEVEL AT EACH DATA SAMPLER CLOCK
  task automatic record(input int k, input real level);
    longint index;
    index = lane.demux.sampled_bit[k];
    $fdisplay(dump, "%0d %0d %.9e", index, lane.front.sent[index % lane.front.HISTORY], level);
    count++;
    if (count == bits) begin
      $fclose(dump);
      $finish;
    end
  endtask

  always @(lane.sampled[0]) if (lane.front.ready) record(0, lane.level0);
  always @(lane.sampled[1]) if (lane.front.ready) record(1, lane.level1);
  always @(lane.sampled[2]) if (lane.front.ready) record(2, lane.level2);
  always @(lane.sampled[3]) if (lane.front.ready) record(3, lane.level3);

endmodule
