Lane sources without breakpoints
================================

The transistor lane's four clock phases and its photocurrent are B-sources on ``time``. Each phase is one
period of the old PULSE (10 ps ramps, same delay, 0 to vdd) written as ``pwl()`` of the time since its
delay taken modulo the period, through the same 50 ohm. The photocurrent is one ``pwl(time, ...)`` with
the points of the old PWL and a last point that holds the final level, because ngspice's ``pwl()``
extrapolates past its end. Neither puts a breakpoint on an edge, so the 1 ps step ceiling and the error
control set the time step.

The lane sends 160 bits and compares at least 144 in whole words, where it sent 192 and compared 176.
Its operating point is now started from nodesets of the clock deck's solution at the same codes.

Comparison at typical
---------------------

Both runs are ``signoff sim signoff/metra.toml lane --corner typical`` on the schematic, the first at
commit ac82d57 with PULSE and PWL sources (run ``base_typ``), the second at commit eec8fb5 (run
``new_typ``). Both found the same codes (t0 to t3 = 5, 3, 4, 3, mdly 41, agc 0) and the same latency
(115.47 ps). The sampler-input waveform is compared on the union of both runs' time points over the
160 bits sent, 115 ps after each bit at the photodiode, with ``measure.worst_difference``. The
clock edges are those of ``xlane.ckb0`` in each run's clock deck. Transient CPU is the ngspice
process's own, read every 5 s while it ran, so it is low by at most 5 s.

========================================  ===========  ==========  ==========
Figure                                    PULSE, PWL   B-sources   Bound
========================================  ===========  ==========  ==========
sampler input, worst difference           2.21 mV                  5 mV
clock edge at the sampler, rise and fall  0.056 to 0.066 ps        0.2 ps
``clock_delay_ps``                        19.39        19.44       0.2 ps
``bit_errors``                            0            0           equal
``bits_compared``                         176          144         at least 144
``eye_height_mv``                         426.56       425.39      5 mV
``eye_width_ui``                          0.8551       0.8560      0.02 UI
``phase_error_ui``                        -0.0629      -0.0636     0.01 UI
``energy_pj_per_bit``                     0.3453       0.3452      1 %
``model_eye_height_lane_mv``              493.10       493.41      5 mV
``model_eye_error_pct``                   15.60        15.99       1 point
``drift_*_mv``, largest                   0.0063       0.0052      under 1 mV
lane transient, time points               19,847       7,665
lane transient, CPU                       852 s        342 s
lane operating point                      dynamic gmin plain Newton
========================================  ===========  ==========  ==========

Every figure is within its bound. The eye figures are read over different windows (176 and 144 bits),
which accounts for part of their difference. Per UI simulated the time points fell from 87 to 39, and
the transient's CPU by a factor of 2.5, of which 228 against 196 UI simulated is a factor of 1.16.

Operating points
----------------

Each distinct operating point is now solved once, in a deck of its own that holds the whole lane with
the clocks low and the photocurrent at its mean, and is passed on as a ``.nodeset`` for every node
(branch currents and device internal nodes left out). The small-signal deck's ac and noise analyses
start from the code-0 solution, and the clock deck's and the lane's transients from the solution at the
lane's codes. Each seeded analysis converged by plain Newton in ``new_typ``.

===================================  ======================  =====================
Deck at typical                      ``base_typ``            ``new_typ``
===================================  ======================  =====================
small signal (ac, noise)             two operating points    op 49 s, ac and noise
                                     by dynamic gmin, 90 s   9 s (CPU)
                                     (wall)
clock delay                          dynamic gmin, 58 s      op 27 s, transient
                                     (wall)                  12 s (CPU)
lane transient's operating point     dynamic gmin            plain Newton
===================================  ======================  =====================

The op at the lane's codes is fragile. We ran four versions through the lane bench:

* Started from the code-0 nodesets (commit eec8fb5). Plain Newton failed and dynamic gmin stepping
  completed at typical and slow (27 and 21 CPU s), but at fast the stepping ran for more than 8.6 CPU
  minutes before the run was stopped.
* Solved from scratch (commit 44d56f8). Dynamic gmin stepping completed at typical and fast (53 s at
  fast), but at slow dynamic gmin, true gmin, source stepping and the transient operating point all
  failed after 649 CPU s, so the bench failed.
* Carried from the code-0 solution by a DC sweep of the code inputs in 20 steps (commit ca049da). It
  completed at typical in 165 CPU s, but at slow with doubled wire loads every method failed at one
  point of the sweep after 646 CPU s.
* From scratch, and from the code-0 nodesets only when that fails (commit 3590795), so each corner
  takes the version that worked there. The bench prints ``clock_op_attempts``. At slow
  (``signoff sim signoff/metra.toml lane --corner slow``, run ``end_slow``) both variants met every
  row with two attempts, and the failed one put the bench at 26.25 CPU minutes (25.79 with doubled
  wire loads), against 11.89 for the version started from the code-0 nodesets.

The fix belongs in the circuits (review finding L10), not in the bench.

Second mismatch draw at slow
----------------------------

Bench ``lane_second_draw`` (``--seed 7102`` in place of 7101) was run once at slow at commit 44d56f8
(``signoff sim signoff/metra.toml lane_second_draw --corner slow``). Both of its operating points need
source stepping, after dynamic and true gmin stepping fail. Each is paid once, and the lane's own
transient starts from the clock deck's solution by plain Newton.

==============================  =========================  ==========
Figure                          Value                      CPU
==============================  =========================  ==========
``characterise_op_method``      3 (source stepping)        201 s
``clock_op_method``             3 (source stepping)        246 s
``op_method`` (lane transient)  0 (plain Newton)
``bit_errors``                  0 of 144
``eye_height_mv``               191.25
``eye_width_ui``                0.877
``energy_pj_per_bit``           0.3109
``model_eye_error_pct``         4.03
``cpu_minutes``                 18.54
==============================  =========================  ==========

The singular-matrix warnings of the failed stepping name model internal nodes (``#di``, ``#t``) of MOS
capacitors whose drain and source are tied together: the monitor delay's switched loads
(``xlane.xmck.xseg6.nl2p``, ``xlane.xmck.xseg7.nl2n``) and the monitor sampler's trim capacitor
``xlane.xsam.xtrim.n15``. We did not try to remove them.
