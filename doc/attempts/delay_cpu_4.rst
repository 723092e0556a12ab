Delay bench run time, attempt 4
===============================

The four clock phases, the phase select and the seven code bits were written as behavioural sources
(``B`` with ``pwl()``) with the same corners as the PWL sources and the same source resistances. The
clocks, the phase select and the fine bits repeat every segment window (11.21 ns), so each is written
once in the modulo form ``pwl(time - P*floor(time/P), ...)``, with the first window on its own where
its codes start at another level. The segment bits change eight times and keep a plain ``pwl(time)``.
A test runs every source against a PWL source built from the same schedule and finds them within 1 uV.

Three more changes went in with it:

- KLU in place of Sparse 1.3. On the first 6 ns of the typical deck it gave the same 3679 time
  points and Newton iterations (11994 against 11992) in 19.3 s against 26.2 s, and moved no delay by
  more than 1e-5 ps. Its operating point completes with dynamic gmin stepping, where Sparse needed
  gmin and true gmin stepping to fail before source stepping finished (about 4 s).
- Floors of 0.1 mV (``vntol``) and 1 nA (``abstol``) on the Newton test. Over the same 6 ns the
  iterations fell from 10069 to 9439 and no delay moved by more than 0.007 ps. Looser settings, up to
  ``reltol=1e-2``, still needed 9100, so about three iterations a point is the floor of this deck.
- ``save`` of the 15 vectors the bench reads, in place of every vector.

The time points fell from 54,933 to 45,154 at every corner. The step ceiling is 2 ps and the run is
90.29 ns long, so 45,145 points is the least this ceiling allows.

Results
-------

Runs of ``signoff sim signoff/metra.toml delay`` from a copy of the tree before the change
(``/tmp/benchcost/basetree``) and from this branch. Each pair ran at the same time on a machine with
every core busy, so their CPU times compare.

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU before, s
     - CPU after, s
     - Span, ps
     - Largest step, ps
     - Reversals
     - Run folders
   * - typical
     - 376
     - 246
     - 103.926 / 103.872
     - 1.170 / 1.180
     - 0 / 0
     - ``B_delay_typical``, ``N5_delay_typical``
   * - slow
     - 337, 266
     - 263, 209
     - 122.767 / 122.703
     - 1.711 / 1.798
     - 0 / 0
     - ``B_delay_slow``, ``N3_delay_slow``, ``N6_delay_slow``
   * - fast
     - 305
     - 214
     - 99.289 / 99.277
     - 1.005 / 0.961
     - 0 / 0
     - ``B_delay_fast``, ``N3_delay_fast``

Run folders are under ``/tmp/benchcost``. Slow ran twice, the first pair under ``run1``, and gave
the same figures both times. Every row is met at every corner. The shortest delay moved by 0.11 to 0.13 ps, the ``ckd`` edge by at most 0.05 ps and
the supply current by at most 0.06 uA.

The planted fault still lands. A copy of this branch with ``tests/cases/fault_delay_segment_bit.patch``
applied gave 4 reversals and a 14.05 ps step at typical, so ``delay_monotonic_typical`` misses
(``F_delay_typical``, 279 CPU s).

Resolution
----------

Moving the time grid against the edges moves single code steps. Between the two versions they
moved by up to 0.15 ps at typical, 0.14 ps at slow and 0.19 ps at fast (0.04 to 0.05 ps rms). The
same spread is found inside one run, between the four phase selects, whose code steps pass the same
cells: 0.12 ps at typical, 0.09 ps at slow and 0.16 ps at fast. Against a run with a 0.5 ps ceiling
(first 6 ns, 32 settings), the code steps of the PWL deck were within 0.063 ps at typical and at fast,
and those of the new deck within 0.070 and 0.067 ps. We take 0.15 ps as the bench's resolution on a
single step, span or largest step. The figures moved by at most 0.087 ps (largest step at slow),
within it.

The smallest code step went from 0.331 to 0.283 ps at typical, 0.398 to 0.365 ps at slow and 0.173 to
0.239 ps at fast, so the reversal count keeps its guard.

Every figure the bench prints, from the typical pair, is below. The delays, spans and edges move
within the resolution above, and ``codes_per_ui`` follows the span.

.. list-table:: Every figure of the delay bench at typical
   :header-rows: 1

   * - Figure
     - Before
     - After
     - Change
   * - ``span_ps``
     - 103.926
     - 103.872
     - -0.054
   * - ``reversals``
     - 0
     - 0
     - +0
   * - ``max_step_ps``
     - 1.17007
     - 1.17999
     - +0.00992
   * - ``delay_min_ph0_ps``
     - 289.953
     - 290.06
     - +0.107
   * - ``span_ph0_ps``
     - 103.944
     - 103.947
     - +0.003
   * - ``codes_per_ui_ph0``
     - 47.7272
     - 47.7258
     - -0.0014
   * - ``delay_min_ph1_ps``
     - 290.899
     - 291.035
     - +0.136
   * - ``span_ph1_ps``
     - 103.926
     - 103.872
     - -0.054
   * - ``codes_per_ui_ph1``
     - 47.7354
     - 47.7601
     - +0.0247
   * - ``delay_min_ph2_ps``
     - 290.196
     - 290.347
     - +0.151
   * - ``span_ph2_ps``
     - 103.95
     - 103.896
     - -0.054
   * - ``codes_per_ui_ph2``
     - 47.7242
     - 47.7493
     - +0.0251
   * - ``delay_min_ph3_ps``
     - 290.712
     - 290.846
     - +0.134
   * - ``span_ph3_ps``
     - 103.994
     - 103.924
     - -0.07
   * - ``codes_per_ui_ph3``
     - 47.704
     - 47.7364
     - +0.0324
   * - ``ckd_edge_ps``
     - 6.65106
     - 6.66937
     - +0.0183
   * - ``max_cell_ps``
     - 13.6532
     - 13.6102
     - -0.043
   * - ``supply_ua``
     - 248.172
     - 248.202
     - +0.03

Outcome
-------

Kept. The delay bench costs 35 % less CPU at typical, 22 % less at slow (both pairs) and 30 % less
at fast, short of the 36 to 42 % its budget needs at slow and fast.
