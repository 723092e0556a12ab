Offset bench run time
=====================

The offset bench finds every trip point by bisection. Each step of a search is one transient of five
slices that makes a preset decision and then the trial, starting from zero (``uic``). Nearly all of its
CPU goes into these transients. The run before the change held 92 ngspice runs: the front deck and 91
search decks with 700 transients between them.

.. list-table:: Transients of the mismatch run
   :header-rows: 1

   * - Search
     - Decks
     - Transients a deck before
     - Transients a deck after
   * - Offsets at code 0
     - 30
     - 6
     - 6
   * - Trim steps, data samplers
     - 24
     - 6
     - 6
   * - Trim steps, monitor
     - 6
     - 10
     - 10
   * - Step search repeated wide (one slice)
     - 1
     - 16
     - 16
   * - Residuals
     - 30
     - 10
     - 8

Each transient ran 330 ps at the 3 ps ceiling and took 149 time points. The PULSE clock and preset put
a breakpoint on each corner, and the first 100 ps only let the slices settle from zero. We made three
changes:

- The clock and the preset are B-sources with ``pwl(time, ...)`` of the same shapes, behind the same
  resistors. The preset level is a DC source that the control script alters.
- The first clock edge is at 60 ps, so a transient runs 290 ps. It now takes 109 time points.
- The residual search runs over half the span (4 mV, four halvings), 2 mV off centre towards its preset,
  on the grid of the full search. A slot that meets the edge is searched again in full. None did in
  this run.

On one deck of ten slices searched to a 0.03 mV grid, the Newton iterations fell from 5,565 to 4,728 with
the B-sources and to 4,286 with the earlier edge. Against the PULSE sources at 100 ps the ten trip points
moved by at most 0.3 mV with the edge at 60 ps and 0.4 mV with it at 40 ps. We kept 60 ps, because 40 ps
saved only another 5 % of the iterations.

Results
-------

Both runs are ``signoff sim signoff/metra.toml offset --corner typical`` on the schematic, on the shared
machine with other benches beside them (load average about 7 on 8 cores). CPU is the bench's own
``cpu_s`` (its ngspice and Icarus children included).

.. list-table:: Figures at typical
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - ``residual_mv`` (row at most 10)
     - 3.75
     - 3.75
   * - ``samplers`` (row at least 150)
     - 150
     - 150
   * - ``residual_data_mv``
     - 3.25
     - 3.25
   * - ``residual_monitor_mv``
     - 3.75
     - 3.75
   * - ``residual_signed_mv``
     - -3.75
     - -3.75
   * - ``residual_sigma_mv``
     - 1.4761
     - 1.4726
   * - ``residual_either_preset_mv``
     - 6.75
     - 6.75
   * - ``preset_difference_mv``
     - 9
     - 9
   * - ``offset_mean_mv``
     - 0.893
     - 0.920
   * - ``offset_sigma_mv``
     - 9.483
     - 9.563
   * - ``offset_worst_mv``
     - 24.5
     - 25.5
   * - ``trim_step_mean_mv``
     - 3.4622
     - 3.4629
   * - ``trim_step_min_mv``
     - 1.375
     - 1.375
   * - ``trim_mean``
     - -1.0333
     - -1.0333
   * - ``trim_largest``
     - 11
     - 11
   * - ``unbracketed``
     - 0
     - 0
   * - ``simulations``
     - 92
     - 92
   * - ``cpu_s``
     - 967.6
     - 664.2

The worst residual is the same sampler (elm's monitor) at the same value. Ten of the 150 offsets
at code 0 moved by one 1 mV cell of their search. Two trims moved by one code as a result (birch's
monitor and hazel's sa2), and their residuals moved with them, from 2.71 to -1.98 mV and from -1.25 to
1.20 mV. Of the 148 samplers with the same trim, 22 residuals moved, by at most 0.31 mV (0.085 mV rms),
which is inside the 0.5 mV grid of the residual search. A second run after the change gave the same
figures in 581.2 s, so the bench's CPU moves by about 15 % with the load beside it.

Not kept
--------

- More slices a deck. One, five and ten slices took 2,479, 2,557 and 2,575 iterations for the same six
  transients, because the ceiling sets the step. The cost a slice does not fall with the batch.
- A narrower offset search. 17 of the 150 offsets lie beyond 15 mV (9.5 mV sigma), so repeating them
  would cost what the narrower search saves.
- A narrower step search. Its 2 mV grid leaves no finer span on the same grid, and its trip points lie
  up to 7 mV off the expected ones.
