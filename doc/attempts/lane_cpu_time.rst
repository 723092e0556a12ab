Lane run time
=============

A lane run at one corner should take under 10 CPU minutes. The demux, with about 1,100 of the
lane's 1,500 devices at first, sets a sub-picosecond time step through most of the run.

Attempt 1 (trapezoidal, 0.5 ps step)
  Not finished after 30 minutes at typical (``signoff sim ... lane --corner typical``).
  A 0.6 ns profile of the same deck took 130 s, and 21 s with the demux taken out.

Attempt 2 (gear integration, 1 ps step ceiling)
  14.0 CPU minutes at typical for 192 bits with 32 UI after the last, pulse-response run included.
  A 2 ps ceiling was faster but stalled on a clock edge (timestep too small).

Attempt 3 (14-transistor flop in place of the 20-transistor one)
  The demux fell from 1,090 to 790 devices and its own bench from 13.5 to under 6 minutes a corner.
  In three whole sign-off runs the lane took 9.9 to 11.4 minutes at slow, 10.5 to 11.7 at typical
  and 11.0 to 12.6 at fast (wall time of each corner's command, one ngspice each, other benches
  beside them on eight cores).

Next step
  Dropping the 12 half-step shift flops (to 38 flops) needs another hold fix for the shift chain,
  since the flop's clock-to-q is about 10 ps at fast. Flops without keepers would need
  ``.option rshunt`` to give the operating point a solution.
