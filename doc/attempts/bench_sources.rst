Breakpoint-free sources in the demux, monitor and sampler benches
==================================================================

Every corner of a PULSE or PWL source is a breakpoint, and ngspice places time points on and just
after each one. In the demux bench and the monitor's capture decks the four clock phases alone put
a corner every 9.8 ps, so the breakpoints set the time step rather than the step ceiling. We replaced each clock, code line and input with a
behavioural source (``B`` with ``pwl()``) that has the same corners and drives the same source
resistance. A waveform that repeats is written once in the modulo form
``pwl(time - P*floor(time/P), ...)``, gated to its first value before its delay as PULSE is. The
helpers are in ``metra/bench_sources.py``, and their tests run each one in ngspice beside the PULSE
or PWL source it replaces (within 1 nV).

Two traps were met on the way:

- ``pwl()`` in a B-source carries its last segment on past the last point instead of holding its
  value, so the helper adds a flat segment at the end.
- ``pwl()`` in a B-source takes only literal points, and a braced sum such as ``{40p+3*period/4}``
  inside a B-source line lost one of its terms. Such values must be parameters of their own.

Every transient deck also moved from Sparse 1.3 to KLU. On the delay deck
KLU gave the same time points and Newton iterations for a fifth to a quarter less CPU, and moved no
delay by more than 1e-5 ps.

Demux
-----

The four bench phases were PULSE sources and the two inputs (5 mV and 150 mV) four PWL sources. The
phases are now modulo sources and the inputs ``pwl(time)`` sources, since the 106 bits sent do not
repeat. The time points fell from 3979 to 2776 at every corner, with the 1.5 ps ceiling unchanged, so
the ceiling now sets nearly every step (2767 at the least).

Monitor
-------

Every deck of the bench changed:

- Threshold trips: the clock and the two presets.
- Capture delay, chain and load decks: the four lane phases (the bench's own helper, so it does not
  depend on ``lane.clocks``), the code lines, ``medge``, ``ckm`` and ``ck1g6`` of the chain deck, and
  the monitor's square-wave input, which repeats every eight periods.
- The trip deck runs under KLU. The DAC deck (256 operating points) stays on Sparse 1.3, which was
  as fast there.
- The load deck starts from the clock buffers' and divider's states that the demux bench gives its
  operating point. Under KLU without them its operating point fell back to source stepping at fast.
  Run alone, the fast load deck took 38.6 CPU s that way, 19.6 s on Sparse and 11.9 s under KLU
  with the starting states, and the load edge came out the same to 1e-6 ps
  (``/tmp/benchcost/load``).

The capture delay deck fell from 6994 to 5009 time points, the chain deck from 1233 to 1025 and the
load deck from 545 to 400, at every corner.

Sampler
-------

The same change was tried on ``benches/sampler.sp`` (both clocks and the input pair, with ``Vinp``
kept in series for the AC drive) and not kept. Its transients are ``tran 1p ...`` with no ceiling
given, so ngspice caps the step at 1 ps and the breakpoints add few points. At typical the run took
95.7 CPU s against 93.9 s for the deck as it was, both on a busy machine. The trim range moved by
0.02 and 0.05 mV (half a bisection cell and one cell) and the decision time by 0.003 ps.

Results
-------

Runs of ``signoff sim signoff/metra.toml BENCH`` from a copy of the tree before the change
(``/tmp/benchcost/basetree``, folders ``B_*``) and from this branch (``N3_*`` and ``N5_*``), under
``/tmp/benchcost``. Each pair ran at the same time on a machine with every core busy, so their CPU
times compare. Every row is met at every corner. The demux fell by 23 to 35 % and the monitor by 23
to 29 %.

.. list-table:: Demux, before / after
   :header-rows: 1

   * - Corner
     - CPU, s
     - Time points
     - Setup slack, ps
     - Hold slack, ps
     - Run folders
   * - typical
     - 227 / 147
     - 3979 / 2776
     - 40.80 / 40.79
     - 35.41 / 35.39
     - ``B_demux_typical``, ``N5_demux_typical``
   * - slow
     - 202 / 148
     - 3979 / 2776
     - 27.37 / 27.37
     - 28.55 / 28.57
     - ``B_demux_slow``, ``N3_demux_slow``
   * - fast
     - 232 / 179
     - 3979 / 2776
     - 48.51 / 48.48
     - 34.68 / 34.67
     - ``B_demux_fast``, ``N3_demux_fast``

.. list-table:: Monitor, before / after
   :header-rows: 1

   * - Corner
     - CPU, s
     - Time points
     - Threshold low, mV
     - Threshold high, mV
     - Largest step, mV
     - Reversals
     - Capture margin, ps
     - Run folders
   * - typical
     - 147 / 108
     - 8772 / 6434
     - 367.98 / 367.73
     - 359.80 / 359.80
     - 2.893 / 2.891
     - 0 / 0
     - 63.85 / 63.96
     - ``B_monitor_typical``, ``N5_monitor_typical``
   * - slow
     - 126 / 97
     - 8772 / 6434
     - 378.87 / 378.87
     - 368.95 / 368.95
     - 2.982 / 2.982
     - 0 / 0
     - 56.02 / 56.08
     - ``B_monitor_slow``, ``N5_monitor_slow``
   * - fast
     - 130 / 93
     - 8772 / 6434
     - 379.19 / 379.69
     - 370.40 / 372.15
     - 3.198 / 3.202
     - 0 / 0
     - 67.25 / 67.80
     - ``B_monitor_fast``, ``N5_monitor_fast``

The monitor's time points are those of its three capture decks. The sampler deck is unchanged and
took 94 CPU s at typical (``base_sampler``), 70 s at slow and 66 s at fast (``N3_sampler_slow``,
``N3_sampler_fast``), with every row met.

Every figure the demux and monitor benches print, from the typical pairs:

.. list-table:: Every figure of the demux bench at typical
   :header-rows: 1

   * - Figure
     - Before
     - After
     - Change
   * - ``word_errors_weak``
     - 0
     - 0
     - +0
   * - ``word_errors_strong``
     - 0
     - 0
     - +0
   * - ``setup_align_ps``
     - 44.51
     - 44.51
     - +0
   * - ``hold_align_ps``
     - 93.53
     - 93.58
     - +0.05
   * - ``setup_capture_ps``
     - 45.68
     - 45.67
     - -0.01
   * - ``hold_capture_ps``
     - 50.77
     - 50.83
     - +0.06
   * - ``setup_divider_ps``
     - 82.97
     - 82.83
     - -0.14
   * - ``hold_divider_ps``
     - 54.47
     - 54.69
     - +0.22
   * - ``setup_half_ps``
     - 40.8
     - 40.79
     - -0.01
   * - ``hold_half_ps``
     - 96.99
     - 97.05
     - +0.06
   * - ``setup_load_ps``
     - 93.12
     - 93.25
     - +0.13
   * - ``hold_load_ps``
     - 40.74
     - 40.68
     - -0.06
   * - ``setup_retime_ps``
     - 95.42
     - 95.47
     - +0.05
   * - ``hold_retime_ps``
     - 35.41
     - 35.39
     - -0.02
   * - ``setup_shift_ps``
     - 45.68
     - 45.68
     - +0
   * - ``hold_shift_ps``
     - 93.87
     - 93.93
     - +0.06
   * - ``setup_slack_ps``
     - 40.8
     - 40.79
     - -0.01
   * - ``hold_slack_ps``
     - 35.41
     - 35.39
     - -0.02
   * - ``sr_delay_min_ps``
     - 18.07
     - 18.07
     - +0
   * - ``sr_delay_max_ps``
     - 27.88
     - 27.86
     - -0.02
   * - ``clock_edge_max_ps``
     - 6.56
     - 6.6
     - +0.04
   * - ``demux_power_uw``
     - 386.19
     - 385.95
     - -0.24

.. list-table:: Every figure of the monitor bench at typical
   :header-rows: 1

   * - Figure
     - Before
     - After
     - Change
   * - ``threshold_low_mv``
     - 367.976
     - 367.726
     - -0.25
   * - ``threshold_high_mv``
     - 359.803
     - 359.803
     - +0
   * - ``threshold_step_mv``
     - 2.89331
     - 2.89134
     - -0.00197
   * - ``threshold_reversals``
     - 0
     - 0
     - +0
   * - ``threshold_gain_low``
     - 0.993923
     - 0.993247
     - -0.000676
   * - ``threshold_gain_high``
     - 0.979581
     - 0.979581
     - +0
   * - ``offset_mv``
     - -19.853
     - -19.728
     - +0.125
   * - ``hysteresis_mv``
     - -0.5
     - -0.25
     - +0.25
   * - ``hysteresis_low_mv``
     - -0.5
     - -0.5
     - +0
   * - ``hysteresis_high_mv``
     - -0.5
     - -0.5
     - +0
   * - ``trim_step_mv``
     - 5.15625
     - 5.10937
     - -0.0469
   * - ``common_mode_v``
     - 0.48891
     - 0.48891
     - +0
   * - ``dac_common_mode_v``
     - 0.490054
     - 0.490054
     - +0
   * - ``capture_margin_ps``
     - 63.8471
     - 63.9572
     - +0.11
   * - ``other_edge_margin_ps``
     - 87.9454
     - 88.0054
     - +0.06
   * - ``capture_ties``
     - 4
     - 4
     - +0
   * - ``capture_framing_steps``
     - 3
     - 3
     - +0
   * - ``capture_margin_ph0_ps``
     - 106.275
     - 106.351
     - +0.076
   * - ``capture_margin_ph1_ps``
     - 67.4731
     - 67.5211
     - +0.048
   * - ``capture_margin_ph2_ps``
     - 63.9751
     - 64.0136
     - +0.0385
   * - ``capture_margin_ph3_ps``
     - 63.8471
     - 63.9572
     - +0.11
   * - ``monitor_latency_ps``
     - 356.943
     - 356.883
     - -0.06
   * - ``monitor_latency_spread_ps``
     - 0.739186
     - 0.810125
     - +0.0709
   * - ``monitor_word_skew_ps``
     - 4.16703
     - 4.09858
     - -0.0684
   * - ``capture_sync_latency_ps``
     - 154.706
     - 154.695
     - -0.011
   * - ``capture_sync_lag_ps``
     - 45.7058
     - 45.6887
     - -0.0171
   * - ``capture_rise_ps``
     - 58.5412
     - 58.6016
     - +0.0604
   * - ``capture_fall_ps``
     - 383.819
     - 383.91
     - +0.091
   * - ``capture_load_ps``
     - 145.8
     - 145.839
     - +0.039
   * - ``capture_setup_slack_ps``
     - 40.3008
     - 40.2357
     - -0.0651
   * - ``capture_hold_slack_ps``
     - 41.9397
     - 41.9377
     - -0.002

Resolution
----------

- Demux slacks: a 1 ps ceiling against 1.5 ps moved them by at most 0.08 ps. The rows (smallest
  setup and hold slack) moved by at most 0.03 ps. The largest move of any flop group was 0.22 ps, the
  divider's hold slack at typical, which no row reads. The samplers' output delays and the clock
  edges moved by at most 0.09 ps and the demux power by at most 0.57 uW (0.13 %).
- Monitor threshold: each trip is a bisection to 0.25 mV, but the 2 ps step of the trip deck sets a
  coarser limit. We ran the trip deck of both versions at fast with a 0.5 ps ceiling, and both gave
  the same eight trips. Against them the deck as it was erred by up to 1.25 mV and the new deck by
  up to 1.5 mV, so we take 1.5 mV as the threshold's resolution. The largest move was 1.7 mV on
  ``threshold_high`` at fast, from 1.25 mV under the 0.5 ps figure to 0.5 mV over it. At typical
  the trip at trim code +8 moved by 0.75 mV, which moves the trim step, a figure no row reads, from
  5.156 to 5.109 mV. At slow no threshold figure moved.
- Capture margin: the arithmetic takes the margin at whole delay codes, so a small move of the delay
  table can move the smallest margin to the next code, and its resolution is one code step (0.78 ps
  at fast, 0.97 ps at slow). The margin moved by 0.11 ps at typical, 0.06 ps at slow and 0.55 ps at
  fast (phase select 1), and the margin of a single phase select by at most 0.69 ps. The latencies,
  lags and capture instants moved by at most 0.09 ps. The load edge, which the arithmetic also reads, moved by 0.30 ps at slow
  between runs without and with the load deck's starting states.
