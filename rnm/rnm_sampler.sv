// Data sampler with its offset and trim: decides the sampler-input level against its trip point.
`timescale 1ps/1fs
module rnm_sampler
  import rnm_params::*;
#(
  parameter int INDEX = 0         // 0..3 for the data samplers, 4 for the monitor's own trim
) (
  input  real        level,
  input  logic       sampled,     // toggles when level holds a new sample
  input  logic [5:0] trim,        // two's complement
  input  real        threshold_v, // added to the trip point, 0 for a data sampler
  output logic       q = 0,
  output logic       decided = 0  // toggles once q holds the decision
);

  bit  overridden = 0;
  real offset_override_v;

  function real trip_v();
    real offset;
    offset = overridden ? offset_override_v : offset_v[INDEX];
    return offset + $signed(trim) * trim_step_v[INDEX] + threshold_v;
  endfunction

  always @(sampled) if (loaded) begin
    q = level > trip_v();
    decided = ~decided;
  end

  // A bench can move the offset, for a sampler that no trim code can bracket.
  task automatic set_offset(input real volts);
    offset_override_v = volts;
    overridden = 1;
  endtask

  task automatic clear_offset();
    overridden = 0;
  endtask

endmodule
