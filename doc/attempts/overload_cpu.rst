Overload bench run time
=======================

The overload bench fits the corner's model, which characterises the lane's blocks and replays the
detector, then lets the logic choose the AGC code and runs the front end at 1 mApp. We made two changes:

- the AGC trip replay in the modulo form (see the note on the AGC trip replay),
- the PRBS7 photocurrent as ``pwl(time, ...)`` in a B-source current in place of a PWL current source,
  with the same points and the same source impedance.

Both runs are ``signoff sim signoff/metra.toml overload --corner slow`` on the schematic, on the shared
machine with other benches beside them (load average about 7 on 8 cores). CPU is user and system time
from ``/usr/bin/time``. The wall time of each deck is read from its files.

.. list-table:: CPU and time points at slow
   :header-rows: 1

   * - Item
     - Before
     - After
   * - Whole bench, CPU (s)
     - 343.8
     - 271.2
   * - Small-signal deck, wall (s)
     - 85
     - 88
   * - Front deck, wall (s)
     - 7
     - 10
   * - Sampler deck, wall (s)
     - 38
     - 49
   * - AGC record, replay and comparator, wall (s)
     - 167
     - 65
   * - Overload deck, wall (s)
     - 57
     - 55
   * - Overload transient, time points
     - 8,877
     - 8,290

.. list-table:: Figures at slow
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - ``agc_code``
     - 15
     - 15
   * - ``eye_width_ui``
     - 0.81741
     - 0.81648
   * - ``eye_height_mv``
     - 36.715
     - 36.702
   * - ``eye_delay_ui``
     - 2.4844
     - 2.4844
   * - ``input_resistance_0ma_ohm``
     - 26.752
     - 26.752
   * - ``input_resistance_1ma_ohm``
     - 21.429
     - 21.429
   * - ``mean_loop_vctrl_0ma_v``
     - 0.38721
     - 0.38721
   * - ``mean_loop_vctrl_1ma_v``
     - 0.0034523
     - 0.0034523
   * - ``tia_swing_mvpp``
     - 119.55
     - 119.53
   * - ``output_swing_mvppd``
     - 80.475
     - 80.466
   * - ``drift_mean_current_mv``
     - 0.046704
     - 0.046701
   * - ``drift_dcoc_mv``
     - 0.00019949
     - 0.00020021

The eye moved by 0.001 UI and 0.013 mV, and the operating-point figures did not move. A second run
after the change gave the same figures in 228.5 s of CPU. The photocurrent's
breakpoints cost little here, because the 1 ps ceiling already sets the step. A profile of the overload
deck after the change gave 1.8 s for the first operating point, 2.9 s for the second with its AC point,
and 40 s for the transient (22,073 Newton iterations for 8,290 points).

What is left is mostly the characterisation (small-signal, front and sampler decks, about 150 s of wall
time), which lives with the lane's characterisation and was not changed here. Its sampler deck uses
PULSE clock and preset sources with the first clock edge at 100 ps. We ran a copy of the slow sampler
deck with the offset bench's sources and the first edge at 60 ps (360 ps a transient in place of 400).
It gave the same 16 trip points, 22,327 Newton iterations against 27,611 and 32.8 s of CPU against
43.5 s.
