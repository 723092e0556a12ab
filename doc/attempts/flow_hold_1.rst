Flow hold slack, the word clock's crossing
==========================================

Run ``/tmp/flow/run2`` (LVT not yet in use, RVT cells, ABC's adders), timed after the clock tree with
one corner loaded at a time (OpenSTA, placement parasitics).

Attempt 1 (no exception on the crossing from ``ck1g6`` into ``clk_word``)
  Hold slack was -263 ps at fast and -516 ps at slow, on ``deser.word`` and ``deser.mword``, and
  -81 ps and -148 ps on the word clock's reset synchroniser. OpenSTA checks these paths at the
  ``ck1g6`` edge that coincides with the capturing ``clk_word`` edge, and the word clock's latency
  through the divider and its tree is the larger.

  The pair registers only load on the other ``ck1g6`` edge, and the divider starts a ``ck1g6``
  period after the reset synchroniser releases, so ``flow/constraint.sdc`` now moves these hold
  checks one ``ck1g6`` edge on (``set_multicycle_path -hold 1``). With it the same database had
  -34 ps of hold slack left at fast, on the inputs ``d`` and ``m`` and the register port.
