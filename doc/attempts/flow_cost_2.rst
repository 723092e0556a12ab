Flow cost on a stand-in, attempt 2
==================================

The second stand-in takes the logic with the cut resets of the RTL in progress (the pair registers
in ``rx_deser`` have no reset) and the same eye scan stub. Yosys gave 5,588 cells, and the floorplan
added 539 tie cells. Both runs used the SDC's measured minimum input delay of 19.7 ps on ``d`` and
``m`` and the post-tree hook as committed: the repair with the outputs' hold checks left out, and
buffers behind the port buffers of lane inputs still short of the hold margin after it. The hold
margin was 10 ps.

We compared two floorplans:

- run C, ``CORE_UTILIZATION`` 30 and ``PLACE_DENSITY`` 0.45, timing-driven global placement
- run D, ``CORE_UTILIZATION`` 45 and ``PLACE_DENSITY`` 0.60, first with timing-driven placement
  and then without it

With timing-driven placement, run D stopped twice in global placement with the same failed
assertion in OpenSTA's required-time search (``RequiredCmp::requiredsSave``, called from the
rebuffering that timing-driven placement runs). Without it, the run finished.

Run C routed clean in four detailed-routing iterations (1,218, 90, 47, then 0 violations) and run D
in seven (1,547, 134, 82, 5, 1, 1, then 0).

CPU minutes per step, read from the step logs:

======================  =====  =====
Step                    C      D
======================  =====  =====
Synthesis               0.26   0.38
Floorplan               0.30   0.40
Placement               1.01   0.78
Clock tree and repair   1.66   1.17
Global routing          2.38   2.39
Detailed routing        16.42  18.46
Fill and final report   0.74   0.70
Whole run (time)        23.1   24.6
======================  =====  =====

Timed one corner at a time on the routed design (flow bench, ``--no-flow``):

=================  ========  ========
Figure             C         D
=================  ========  ========
Setup, slow (ps)   113.7     105.0
Setup, fast (ps)   413.8     409.9
Hold, slow (ps)    15.3      14.1
Hold, fast (ps)    0.65      4.64
Power, fast (mW)   0.563     0.472
=================  ========  ========

Both meet the violation and slack targets, but the hold slack at fast is thin. The worst path is a
register port input (``reg_wdata`` into ``registers.forced_t3``) behind seven hold buffers, which the
flow repaired to its 10 ps margin with placement parasitics and which lost about 9 ps after
routing. Run C takes 23.1 CPU minutes and run D 24.6, with the bench's own timing runs (about
0.2 minutes) still to add, which leaves no room for a loaded machine or a larger logic.

We then raised the hold margin to 20 ps, turned timing-driven placement off, and padded cells in
placement (two sites a side in global placement, one in detailed placement). On the same stand-in
this gave 0 violations in four iterations at both floorplans, pin access fell from 1.7 to 0.2 CPU
minutes, and the whole run took 18.8 CPU minutes at 40 % utilisation and 17.7 at 30 %, with hold
slack of 13.4 and 9.2 ps at fast. The 30 % floorplan was kept.
