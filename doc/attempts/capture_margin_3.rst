Monitor capture margin, fixed edge on a tie
===========================================

When neither edge's word jumps in the span, the logic could keep one edge by default instead of either.
It was tried by arithmetic on the timing measured at each corner in attempt 1.

Attempt 3
  Ties kept on the rising edge (``medge`` 0): 20.7 ps at typical, -2.5 ps at slow, 19.4 ps at fast.
  Ties kept on the falling edge: 16.6 ps at typical, 11.8 ps at slow, 25.4 ps at fast. Neither default
  holds 20 ps at every corner. The divider phases two periods apart swap which edge is the near one in
  a tie, so a fixed default meets the worse edge at some divider phase.

Next step
  The word change has to be placed against ``ck1g6`` rather than left to the free-running divider. One
  way is to load the monitor word on a copy of ``ck1g6`` retimed into the monitor clock (two flops, on
  lckb then lck), in place of ``clk_div4``. The word then changes within one monitor period of a fixed
  time after the rising edge of ``ck1g6``, clear of both capture edges at every setting, and the monitor
  word's framing steps by one decision where the retiming flop's sampling instant crosses ``ck1g6``.
  The eye scan must then accept an offset step of one monitor decision in its first pass. This is not
  built or simulated.
