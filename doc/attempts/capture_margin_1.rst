Monitor capture margin, as built
================================

The monitor's 1:4 runs on its own delayed clock and a free-running divide-by-4 (``spice/monitor_capture.sp``),
and its word is captured on the rising or falling edge of ``ck1g6`` (``medge``). The margin is the time
from a word change to the kept edge, by arithmetic (``metra/monitor_capture.py``) from the delay, the
chain's latency and the capture instants measured on transistors. The monitor's divider can start in
any of its four states against the data divider, so every phase select is taken at all four divider
phases, 16 cases a corner.

Attempt 1 (rule as planned, ties taken as the worse edge)
  ``python3 -m metra.monitor_capture`` with the environment of a ``signoff sim`` run at each corner:

  ========  =========  ===========  ==========  ============
  Corner    Margin     Phase        Ties        CPU
  ========  =========  ===========  ==========  ============
  typical   16.6 ps    1            10 of 16    172 s
  slow      -2.5 ps    2            10 of 16    123 s
  fast      19.4 ps    3            10 of 16    178 s
  ========  =========  ===========  ==========  ============

  A tie is a case where neither edge's word jumps in the span, so the rule has nothing to choose by.
  The word change then misses both edges, and the nearer one can be close: the span covers 99 to
  123 ps of the 156 ps monitor period, and the margin of the nearer edge in a tie is at most half of
  what is left, 16 to 28 ps, less half the word lines' 3 to 7 ps skew. Every figure above is a tie.
  At slow the word change of phase select 2 sits on the rising edge at code 0 without a jump inside
  the span.

Two local clock faults were found and fixed on the way: with ``lck`` taken straight from the clock
buffer, ``lckb`` fell 44 ps late at slow and the half steps captured the wrong decision; with both
from ``clk_sel`` the lckb-to-lck steps had 8.6 ps of setup slack at slow. With the matching buffer the
1:4's flops have at least 22.8 ps of setup and 26.6 ps of hold slack at every corner (same runs).
