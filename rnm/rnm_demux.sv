// Data sampler clocks, the transistor demux's timing, and the 1.6 GHz word with its clock.
`timescale 1ps/1fs
module rnm_demux
  import rnm_params::*;
#(
  parameter real T0_PS = 0.0,
  parameter real TCQ_PS = 15.0
) (
  input  logic [3:0]  q,
  input  logic [3:0]  decided,
  output logic [3:0]  strobe = '0,  // bit k toggles at sampler k's clock edge
  output logic        ck1g6 = 0,
  output logic [15:0] d = '0
);

  localparam int HISTORY = 64;
  // A word loads 7 UI after its last bit's sampler clock, and ck1g6 rises on that load edge.
  localparam int LOAD_AFTER = 7;

  logic   decisions [0:HISTORY-1];
  longint sampled_bit [0:3];

  // SAMPLER CLOCKS AND WORD CLOCK
  // Every edge sits on the bit grid, each scheduled from the start so that no rounding builds up.
  initial begin : clocks
    real target;
    logic [15:0] word;
    wait (loaded);
    for (longint b = 0; ; b++) begin
      target = T0_PS + b * ui_s * 1e12;
      if (target > $realtime) #(target - $realtime);
      if (b >= 15 + LOAD_AFTER && (b - 15 - LOAD_AFTER) % 16 == 0) begin
        for (int i = 0; i < 16; i++) word[i] = decisions[(b - LOAD_AFTER - 15 + i) % HISTORY];
        ck1g6 = 1;
        d <= #(TCQ_PS) word;
      end
      if (b >= 23 + LOAD_AFTER && (b - 23 - LOAD_AFTER) % 16 == 0) ck1g6 = 0;
      sampled_bit[b % 4] = b;
      strobe[b % 4] = ~strobe[b % 4];
    end
  end

  for (genvar k = 0; k < 4; k++) begin : keep
    always @(decided[k]) if (loaded) decisions[sampled_bit[k] % HISTORY] = q[k];
  end

endmodule
