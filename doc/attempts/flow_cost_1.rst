Flow cost on a stand-in, attempt 1
==================================

The stand-in is the logic of branch main with the eye scan replaced by a stub of about 150 cells
that keeps its ports driven from three registers. Yosys gave 7,002 cells, and the floorplan added
1,026 tie cells for the set pins of the reset flops. Both runs used the closing recipe (both corners,
a 10 ps hold margin, the repair after the tree in ``POST_CTS_TCL``, the project's ``FASTROUTE_TCL``
at a layer adjustment of 0.30, no incremental repair) and low-threshold cells alone. The SDC still
had a minimum input delay of 0 on ``d`` and ``m``, and the post-tree hook had no lane input buffers.
Each run used two threads.

We compared two floorplans:

- run A, ``CORE_UTILIZATION`` 40 and ``PLACE_DENSITY`` 0.55
- run B, ``CORE_UTILIZATION`` 30 and ``PLACE_DENSITY`` 0.45

Both routed clean, A in four detailed-routing iterations (1,818, 190, 116, 5, then 0 violations)
and B in three (1,888, 147, 73, then 0). The router found 201 and 202 distinct instance patterns.
Most of the first iteration's violations were end-of-line keep-out and recheck markers on M2, and
the lower density barely changed their count.

CPU minutes per step, read from the step logs:

======================  =====  =====
Step                    A      B
======================  =====  =====
Synthesis               0.32   0.33
Floorplan               0.37   0.37
Placement               1.30   1.29
Clock tree and repair   1.27   2.23
Global routing          2.48   2.33
Detailed routing        21.46  20.16
Fill and final report   0.81   0.84
Whole run (time)        28.3   27.9
======================  =====  =====

Pin access took 1.7 CPU minutes in global routing and again in detailed routing. Each of the first
two detailed-routing iterations took about 7 CPU minutes.

Timed one corner at a time on the routed design (flow bench, ``--no-flow``):

=================  ========  ========
Figure             A         B
=================  ========  ========
Setup, slow (ps)   70.9      94.2
Setup, fast (ps)   402.1     387.4
Hold, slow (ps)    -35.7     -33.5
Hold, fast (ps)    -28.2     -26.0
Power, fast (mW)   0.577     0.582
=================  ========  ========

Both runs miss the CPU target of 25 minutes and the hold target. The hold misses are on
``deser.pair_data`` from ``d``. The word clock is the pair registers' load select, so it reaches
their D pins as data, and the resizer leaves some of these endpoints alone, stopping at -33 ps in
its own view. The next attempt adds the measured minimum input delay and a buffer behind the port
buffer of each lane input that stays short of the hold margin after the repair.
