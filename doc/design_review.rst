Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, working concrete
cases by hand from the requirements and the plan alone. A second reading of the plan later added four
cases (S1 to S4). Each finding below is kept with its failing case, its severity, the fix taken and
the test or run that covers it. Where the part is not built yet, the rule is written into the part's
row of the open list (``signoff/pending``) and the case stays open.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, or state
   * - R1
     - One retime phase for all four samplers: one sampler is always retimed about a UI after its
       own clock, so setup is negative at slow.
     - blocking
     - Each sampler is retimed on the phase three UI after its own. S1 then replaces the common
       ``ck1g6`` load with a capture on ck0.
     - ``demux`` bench (setup and hold slack at every flop, SR outputs at 5 mV and 150 mV) at every
       corner: worst 41.1 ps setup and 23.5 ps hold, at slow. Lane PRBS7 error-free at every corner.
   * - R2
     - Monitor bits retimed at a fixed phase capture the neighbouring cycle at some settings.
     - serious
     - Monitor 1:4 on its own delayed clock and divider.
     - Open: the monitor sampler and its clock are not built (``monitor-sampler``,
       ``monitor-clock``).
   * - R3
     - The lane transient starts with the slow loops at the operating point of the first bit, far
       from the pattern mean.
     - blocking
     - The photocurrent starts at its pattern mean (50.4 uA), 224 bits are sent with 32 UI after
       the last, and at least 127 are compared in whole words. The bench prints each loop's drift
       and refuses a run over 1 mV.
     - ``lane`` bench at every corner (pattern starting on a 0): 0 errors, largest drift
       0.008 mV. ``make lane-patterns`` (starting on a 1) at typical: 0 errors in 176 bits.
       ``make lane-cold-start`` applies a planted cold start to a copy: at typical the lane refuses
       the run, but through the bit comparison (63 errors of 144 bits), not its drift figure, which
       stays under 0.1 mV because the loops integrate on very large capacitors. Still open
       (``lane-patterns``).
   * - R4
     - A type-0 offset loop leaves the light's mean at the samplers.
     - serious
     - Mean-current loop (``dc_cancel``) into ``iin`` and an integrating DCOC on the S2D offset
       pair.
     - Front-end scratch runs at 0 and 504 uA mean (CH1 output moves under 0.2 mV). A bench row is
       still open (``bench-offset``). The lane's loop drift is under 0.01 mV at every corner.
   * - R5
     - Offset calibration reads the data when light is on at power-up.
     - serious
     - ``cal`` mutes the S2D; ``offset_cal`` tries both trim extremes first. See also S2.
     - Open: the logic is not built (``logic-rtl``, ``logic-bench``).
   * - R6
     - The PRBS checker seeds with zeros on a dead input and locks.
     - serious
     - Seed only from a window with transitions; lock time-out in the sequencer.
     - Open: the logic is not built.
   * - R7
     - A 50 ohm input with 250 fF cannot reach 16 GHz from the photodiode.
     - serious
     - TIA input 25 ohm, trace 25 ohm; ``tia`` bench fed by the photodiode and pad on ``iin``,
       loaded by CH1.
     - ``tia`` bench at slow: 50.06 dBOhm and 20.9 GHz, input resistance 29.3 ohm dark and
       29.0 ohm at 0.5 mA mean, and 20.8 GHz with the TIA wire loads doubled.
   * - R8
     - The RGC input device carries the photocurrent at 1 mApp.
     - serious
     - Input device biased at 1.5 mA or more; the mean-current loop returns the mean.
     - ``tia`` bench row ``tia_input_resistance_1mapp`` at slow. The ``overload`` bench is open.
   * - R9
     - Three flat stages at 32 GHz chain to about 21 GHz with CH3's real load.
     - serious
     - Each stage at least 36 GHz at slow with its real load, Q 0.65 to 0.707.
     - ``amp`` bench, S2D as source, CH3 loaded by five samplers and the DCOC sense: chain 21.4 dB
       and 27.8 GHz at slow, stages 46.1 to 55.6 GHz, no peaking at any corner.
   * - R10
     - A 5-bit monitor delay cannot meet both step and span.
     - blocking
     - 6-bit delay over several stages.
     - Open: the monitor clock is not built (``monitor-clock``, ``bench-delay``).
   * - R11
     - No noise target; the stretch rows are out of reach as planned.
     - serious (stretch)
     - Noise budget by source; dummy half low-passed.
     - Open: ``bench-noise``. The front end's first cut is about 3.5 times over its noise budget
       (scratch runs).
   * - R12
     - The loops are not waited for after a change.
     - minor
     - The sequencer and AGC loop wait a stated number of cycles.
     - Open: the logic is not built.
   * - S1
     - Retiming each sampler three UI after its own clock and loading all on one ``ck1g6`` edge
       leaves all four registers holding one group for only 39 ps, less than 20 ps setup plus
       20 ps hold.
     - blocking
     - SA0 and SA1 are retimed a second time (on ck90 and ck180), all four are captured on ck0,
       and the shift, divide and load all run from ck0.
     - ``demux`` bench rows ``demux_setup`` and ``demux_hold`` at every corner (41.1 ps and
       23.5 ps at slow).
   * - S2
     - The ``cal`` mute ties the S2D's main inputs, but with light present the TIA still drives
       them, leaving about 62 mV at the samplers against a 45 mV trim range.
     - serious
     - With ``cal`` high the S2D's tail current is steered to a matched pair whose gates both sit
       on the dummy level, so the signal pair carries no current.
     - ``tia`` bench row ``tia_cal_rejection`` at every corner, with 0.5 mA mean light: the S2D
       output falls 48.6 dB at slow (66.3 dB typical), against the 48 dB that leaves 5 mV at 1 mApp.
       The offset bench with 1 mApp light is open (``bench-offset``); the AGC hold during
       calibration belongs to the logic (``logic-rtl``).
   * - S3
     - Monitor bits reach ``ck1g6`` with no defined phase or bit alignment, so the eye scan can
       compare with the wrong bit.
     - serious
     - Two monitor capture edges half a ``ck1g6`` period apart; after each phase or delay change
       the logic picks the edge and bit offset with the fewest mismatches at zero threshold.
     - Open: the monitor and the logic are not built. The rule is in the ``monitor-sampler`` row.
   * - S4
     - The eye scan takes its codes per UI from a delay table fitted at one corner, but the logic
       cannot know its die's corner.
     - serious
     - The logic measures the codes per UI on the running lane, from the codes at which
       neighbouring phase selects find the same data crossing; one netlist is tested against all
       three corner models.
     - Open: the monitor and the logic are not built. The rule is in the ``logic-rtl`` row.
