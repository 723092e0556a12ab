// AGC sense: det is high while the TIA output swing is above the threshold that dsel selects.
`timescale 1ps/1fs
module rnm_agc_sense
  import rnm_params::*;
(
  input  real        swing_a,     // photocurrent swing, peak to peak
  input  logic [3:0] agc,
  input  logic [1:0] dsel,
  output logic       det = 0
);

  function bit above();
    int index;
    index = agc_index(agc);
    return index >= 0 && swing_a * agc_zt_ohm[index] > detector_trip_vpp[dsel];
  endfunction

  initial begin
    wait (loaded);
    det = above();
  end

  always @(swing_a or agc or dsel) if (loaded) det = above();

endmodule
