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
       corner: worst 27.4 ps setup and 28.6 ps hold, at slow. Lane PRBS7 error-free at every corner.
   * - R2
     - Monitor bits retimed at a fixed phase capture the neighbouring cycle at some settings.
     - serious
     - Monitor 1:4 on its own delayed clock and divider.
     - The monitor's clock is measured by ``delay``. Its own 1:4, divider and two capture edges
       (``spice/monitor_capture.sp``) are measured by ``monitor`` (latency, 1:4 setup and hold of
       at least 22.8 ps at slow), and a partial transistor sweep at typical (phase select 1, codes
       0, 32, 64 and 127, both edges) captured every word correctly. The eye scan compares the
       monitor with the data bit at its best offset (``eye_scan``; logic bench). The slice and the
       capture are in the lane (ports ``thr``, ``mtrim``, ``medge`` and ``m``), and the lane runs
       error-free with them at every corner. At typical the lane bench reads 12 of the scan's points
       back on the transistor monitor slice fed with the lane's own sampler input (12 of 12 agree in the
       clean-clone run at 61d4eb0,
       project row ``scan_agreement``); the capture is not in those decks.
   * - R3
     - The lane transient starts with the slow loops at the operating point of the first bit, far
       from the pattern mean.
     - blocking
     - The photocurrent starts at its pattern mean (50.4 uA), 160 bits are sent with 32 UI after
       the last, and at least 144 are compared in whole words. The bench prints each loop's drift
       and refuses a run over 1 mV.
     - ``lane`` bench at every corner (pattern starting on a 0): 0 errors, largest drift
       0.021 mV. On the first lane, ``make lane-patterns`` (starting on a 1) at typical: 0 errors
       in 176 bits.
       ``make lane-cold-start`` applies a planted cold start to a copy: at typical the lane refuses
       the run, but through the bit comparison (63 errors of 144 bits), not its drift figure, which
       stayed under 0.1 mV because those loops integrated on very large capacitors. Both runs are
       still to be repeated with the new loops and at slow and fast (``lane-patterns``).
   * - R4
     - A type-0 offset loop leaves the light's mean at the samplers.
     - serious
     - Mean-current loop (``dc_cancel``) into ``iin`` and an integrating DCOC on the S2D offset
       pair.
     - ``loops`` bench at every corner, both loops closed, five samplers as load: the sampler-input
       DC moves at most 0.10 mV between dark and 0.5 mA mean (row ``loops_dc_shift``). The lane's
       loop drift is under 0.03 mV at every corner.
   * - R5
     - Offset calibration reads the data when light is on at power-up.
     - serious
     - ``cal`` mutes the S2D; ``offset_cal`` tries both trim extremes first. See also S2.
     - Logic bench, case ``prbs7_bringup`` (light on through calibration): trims within 10 mV of the
       dark trims at every corner model; case ``unbracketed_offset``: fail code 1 and that
       sampler's trim left at 0. The logic bench (``signoff sim`` run) gives 0 failed checks of 192 in 27 cases.
   * - R6
     - The PRBS checker seeds with zeros on a dead input and locks.
     - serious
     - Seed only from a window with transitions; lock time-out in the sequencer.
     - Logic bench, cases ``all_zero`` and ``all_one`` at every corner model: lock time-out with
       fail code 4 and no lock. The planted fault ``logic_prbs_seed`` (seeding on all-zero words)
       is caught by these cases.
   * - R7
     - A 50 ohm input with 250 fF cannot reach 16 GHz from the photodiode.
     - serious
     - TIA input 25 ohm, trace 25 ohm; ``tia`` bench fed by the photodiode and pad on ``iin``,
       loaded by CH1.
     - ``tia`` bench at slow, with junctions: 49.71 dBOhm and 16.63 GHz, input resistance 25.4 ohm
       dark and 25.2 ohm at 0.5 mA mean, and 16.62 GHz with the TIA wire loads doubled. With the
       wire loads doubled, the noise, loops and model at every corner and the lane at slow move by
       at most 0.2 % (datasheet, TIA wire loads doubled); CI holds the lane at slow with them.
   * - R8
     - The RGC input device carries the photocurrent at 1 mApp.
     - serious
     - Input device biased at 1.5 mA or more; the mean-current loop returns the mean.
     - ``tia`` bench row ``tia_input_resistance_1mapp`` at slow. ``overload`` at slow through the
       trace, PRBS7 at 1 mApp with the AGC code the logic finds on the slow model: AGC code 1111, S2D output eye
       0.817 UI wide (row ``overload_eye_width``, at least 0.6), input resistance 26.8 ohm dark and
       21.4 ohm at 1 mA mean (rows ``overload_input_resistance_0ma`` and ``_1ma``). The dummy half
       now follows the AGC code (``doc/failures.rst``).
   * - R9
     - Three flat stages at 32 GHz chain to about 21 GHz with CH3's real load.
     - serious
     - Each stage at least 36 GHz at slow with its real load, Q 0.65 to 0.707.
     - ``amp`` bench, S2D as source, CH3 loaded by five samplers and the DCOC sense, with
       junctions: chain 20.3 dB and 25.2 GHz at slow, stages 38.4 to 41.3 GHz, no peaking at any
       corner.
   * - R10
     - A 5-bit monitor delay cannot meet both step and span.
     - blocking
     - 7-bit delay (M2): a fine cell of 15 binary steps and seven 16-step segments in thermometer
       order, no node adding more than 20 ps at slow.
     - ``delay`` at every corner over every phase select and code: span 99.3 ps at least (fast),
       no reversal, largest step 1.71 ps at slow.
   * - R11
     - No noise target; the stretch rows are out of reach as planned.
     - serious (stretch)
     - Noise budget by source; dummy half low-passed.
     - ``noise`` at every corner with the ten largest sources: 4.42 uArms at slow, over the 2 uArms
       budget and the stretch row's 3.5 (see L6 and M5).
   * - R12
     - The loops are not waited for after a change.
     - minor
     - The sequencer and AGC loop wait a register-set number of cycles after each change (default
       16,384 word cycles, 20.5 us, over the loops bench's 13.3 us at slow).
     - Logic bench, case ``double_wait``: the same codes with twice each wait, on the models with
       their loop lag (run with every wait and the loops' time scaled by 1/256 to fit CI).
   * - S1
     - Retiming each sampler three UI after its own clock and loading all on one ``ck1g6`` edge
       leaves all four registers holding one group for only 39 ps, less than 20 ps setup plus
       20 ps hold.
     - blocking
     - SA0 and SA1 are retimed a second time (on ck90 and ck180), all four are captured on ck0,
       and the shift, divide and load all run from ck0.
     - ``demux`` bench rows ``demux_setup`` and ``demux_hold`` at every corner (27.4 ps and
       28.6 ps at slow).
   * - S2
     - The ``cal`` mute ties the S2D's main inputs, but with light present the TIA still drives
       them, leaving about 62 mV at the samplers against a 45 mV trim range.
     - serious
     - With ``cal`` high the S2D's tail current is steered to a matched pair whose gates both sit
       on the dummy level, so the signal pair carries no current.
     - ``tia`` bench row ``tia_cal_rejection`` at every corner, with 0.5 mA mean light: the S2D
       output falls 53.2 dB at slow (70.6 dB typical), against the 48 dB that leaves 5 mV at 1 mApp.
       The sequencer holds the AGC at 1111 and the threshold at zero through calibration. The
       ``offset`` bench measures the samplers alone with zero input, not with 1 mApp light.
   * - S3
     - Monitor bits reach ``ck1g6`` with no defined phase or bit alignment, so the eye scan can
       compare with the wrong bit.
     - serious
     - Two monitor capture edges half a ``ck1g6`` period apart; after each phase or delay change
       the logic picks the edge and bit offset with the fewest mismatches at zero threshold.
     - Built (``monitor_capture``, ``eye_scan``). The edge rule of M3 replaces fewest mismatches.
       The capture margin of the chosen edge misses 20 ps (M3).
   * - S4
     - The eye scan takes its codes per UI from a delay table fitted at one corner, but the logic
       cannot know its die's corner.
     - serious
     - The logic measures the codes per UI on the running lane, from the codes at which
       neighbouring phase selects find the same data crossing; one netlist is tested against all
       three corner models.
     - ``eye_scan`` measures the codes per UI from the two crossings that one phase select's span
       holds. Logic bench, case ``eye_scan``, one RTL on the typical, slow and fast models: codes
       per UI within 3 codes of each model's delay table, the scan spanning at least one UI.

Review of the first lane
------------------------

The first lane as landed was read again with its logs, and its noise, loop settling and capacitors
were measured in short runs. The findings and what was done about them:

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, or state
   * - L1
     - The loops integrate on about 80 nF (2 x 40 nF in the DCOC, 300 pF in the mean-current loop,
       five 10 pF bias filters), which no die holds.
     - blocking
     - Both loops redrawn as low-gm integrators (27 pF and 30 pF), bias filters 2 pF behind 50 kOhm.
     - ``tests/test_capacitors.py`` sums every IP capacitor of one lane at its instance scales and
       fails above 100 pF: 68.3 pF. Bench ``loops`` at every corner: corner 0.22 to 0.85 MHz, peaking at most 0.37 dB, settled to 1 mV in 3.1 to 10.7 us after a step to 50.4 uA and 4.0 to 13.3 us after a step to 0.5 mA, and 0.10 mV of DC shift at most (``signoff sim`` runs).
   * - L2
     - The netlister wrote no junction area or perimeter, so no drain or source had junction
       capacitance (about 40 fF missing on the TIA input alone).
     - serious
     - ``metra/netlist.py`` writes ``asej``, ``adej``, ``psej`` and ``pdej`` on every transistor from
       its fin count, one fin pitch by one gate pitch less the gate length (ASAP7 Design Rule Manual,
       Tables 3.3.1 and 3.4.1).
     - ``tests/test_netlists.py`` checks every transistor of every built netlist. Every bench was
       re-run: the TIA fell from 20.9 to 12.5 GHz at slow, the chain from 27.8 to 17.7 GHz, the
       sampler's decision rose from 30.7 to 51 ps, before the redesigns below.
   * - L3
     - Peaking and input resistance were held at slow only, and every gain followed the absolute
       resistor value.
     - serious
     - ``gm_bias``, a constant-gm core on a resistor that follows ``res_scale``, biases the TIA
       halves, the S2D and the chain. Rows at every corner for peaking and input resistance.
     - ``tia`` at every corner: peaking at most 0.31 dB. Input resistance is 25.4, 21.6 and 17.7 ohm at slow, typical and fast, so the fast
       corner is missed and listed (``tia_input_resistance``, three attempts recorded). Chain gain
       24.0, 20.1 and 25.5 dB at typical, slow and fast (``amp``).
   * - L4
     - Crossed corners were never run.
     - serious
     - ``make crossings`` runs each block's shortest bench, the model and the lane at the four
       crossings.
     - ``make crossings`` ran once, and ``doc/corners.rst`` records every result, failures too.
       Every bench ran and the lane was error-free at all four. Missed there and listed: the TIA's
       transimpedance with slow devices and passives at 0.85 (45.4 dBOhm) and with fast devices at
       110 C and 0.665 V (47.6 dBOhm), the chain's gain with slow devices and passives at 0.85
       (14.2 dB), and the model's error rate wherever it misses at the slow corner too.
   * - L5
     - The sampling phase sat about 0.1 UI late.
     - moderate
     - The lane places its phase at the model's eye centre.
     - ``lane`` prints ``phase_error_ui``: -0.047, -0.022 and -0.068 UI at typical, slow and fast, where the first lane sat about 0.1 UI late.
   * - L6
     - Input noise 5.9 uArms at typical and 6.8 at slow; the error rate at 100 uApp near 3e-4 at
       slow.
     - serious
     - TIA input redesigned for noise (three attempts recorded); the model states the error rate at
       every corner.
     - Bench ``noise`` at every corner with the ten largest sources: 4.03, 4.42 and 4.18 uArms to 19.2 GHz at typical, slow and fast, where the first lane had 5.9 and 6.8 at typical and slow; at slow the TIA's sink, load, booster and input device take 47 % and the mean-current loop's devices about 20 %. The model's row
       ``model_error_rate`` is met at typical and fast and missed at slow (listed).
   * - L7
     - A lane run takes 10 to 12.6 CPU minutes, so CI passes 30 minutes unless the long runs start
       first.
     - moderate
     - One ngspice a corner, the model's characterisation in about 3 CPU minutes.
     - ``.ci/run`` prints its own CPU and wall time: the last clean-clone run took 72.8 CPU minutes and 14.6 minutes of wall time on eight cores (finding P10). A lane with its model takes 13.0 to 15.5 CPU minutes a corner in ``signoff sim`` runs at commit 7180d6c.
   * - L8
     - Every leaf was drawn as a grid of labelled devices.
     - minor
     - Every leaf redrawn with supplies at the top and bottom, signal left to right, devices in
       their topology and each size's reason beside it.
     - Each redrawn cell was netlisted against its old netlist and rendered in xschem.
   * - L9
     - ``benches/demux.sp`` was about 2,000 lines of typed-out stimulus and unrolled measurement.
     - minor
     - A command bench (``metra/demux_bench.py``) drives real StrongARM and SR outputs at 5 mV and 150 mV from the project's PRBS code and measures every flop's setup and hold slack in product code.
     - ``tests/test_demux_bench.py``. On the same netlists the new bench reads 41.11 and 28.35 ps at typical against the old deck's 41.13 and 28.36, and 48.83 and 29.14 ps at fast against 48.83 and 29.15. At slow its hold is 18.30 ps against 19.17, because the old deck read one ``ck1g6`` edge and added whole periods where the new bench reads each edge. The old deck also printed a failed word check at slow that no row read.
   * - L10
     - Every lane reached its operating point only through gmin stepping, with singular-matrix
       warnings at the trim DAC's MOS capacitors.
     - serious
     - The trim DAC's plates and the flops' and latches' storage nodes have nodesets at the clocks-low state. The kit's BSIM-CMG has no voltage limiting, so plain Newton from zero fails even on one diode fed by a current source: what the solver lacks there is a starting point, not a DC path.
     - The ``demux`` bench reaches its operating point without stepping at every corner and crossing, the ``sampler`` bench at 75 of its 76. The lane's own operating points now converge by plain Newton from a seed of the lane without its back end (finding P11), and the lane prints ``op_method`` (0 at every corner) with the seed's method (1, dynamic gmin stepping). The front-end benches still go through gmin stepping. Open (``operating-point``).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, or state
   * - M1
     - A 7-bit threshold DAC with the zero trim inside it cannot reach the eye it scans.
     - serious
     - 8-bit threshold of at least 300 mV each side and a separate 6-bit zero trim.
     - ``thr_dac`` (two complementary 8-bit R-2R ladders) into a reference pair of
       ``strongarm_ref``, beside its own ``trim_dac``. ``monitor`` at every corner: at least 368.0 mV
       below and 359.8 mV above zero, largest step 3.20 mV (fast), no reversal.
   * - M2
     - With a 1 UI span the codes per UI cannot be measured at fast.
     - serious
     - 7-bit delay spanning at least 2 UI at every corner.
     - ``delay`` at every corner, project row ``delay_span_two_ui``: 99.3 ps at fast, 103.9 at typical and 122.8 at slow, with 40 to 50 codes a UI.
   * - M3
     - Picking the capture edge by fewest mismatches can keep an edge with under 20 ps of margin.
     - serious
     - Per phase select, the edge whose best bit offset does not jump in the span is used.
     - Built in ``eye_scan``. The monitor's divider started in any of four states, so in 10 of 16
       cases neither edge jumped and the margin fell to -2.5 ps at slow (three attempts recorded).
       The word is now loaded on ``ck1g6`` retimed into the monitor clock, with both capture edges
       delayed about 40 ps: ``monitor`` computes at least 56.0 ps at slow, 63.8 at typical and
       67.3 at fast (row ``capture_margin``, met), and a transistor run at typical captured every
       word at three codes of phase select 3. ``tb/unit/eye_scan_tb.sv`` covers the first pass's
       framing step.
   * - M4
     - A full transistor sweep of the monitor does not fit CI.
     - serious
     - Capture margin by arithmetic from the bench's own delay table and a few measured latencies;
       the full sweep as a make target.
     - ``monitor`` computes the margins by arithmetic (about 2 to 3 CPU minutes a corner). The full
       sweep is ``make monitor-sweep`` (about 39 CPU hours a corner); only part of it ran
       (``doc/monitor_sweep.rst``).
   * - M5
     - A 3.5 uArms front end leaves the sensitivity near 105 uApp and the error rate near 1e-11.
     - serious (stretch)
     - Targets of 2.5 uArms at slow and an eye of 0.6 of the swing; error rate held at 1e-12 at
       every corner.
     - Not reached, three attempts recorded. ``noise`` at slow: 4.42 uArms for the front end into CH1; the model: 7.24 uArms for the whole lane to the sampler input, and an eye of 0.53 of the swing (192 of 361 mVpp). The model's error rate at 100 uApp is 1e-12.8 at typical, 1e-13.7 at fast and 1e-5.3 at slow (``model_error_rate``, listed).

Review of the model, the logic and the sign-off's cost
------------------------------------------------------

The landed lane, its model, logic and first flow runs were read again with their logs, a clean clone
was run with CI's own command, and short runs measured the whole-lane noise, the front end with its
trace, the samplers' trips at the logic's codes and the cost of each bench. The findings go into the
issues that build the parts; the rows below say which are closed and which are still open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, or state
   * - P1
     - The model's error rate sets the eye in DC-equivalent input current against an input-referred
       noise integrated to a 19 GHz brick wall, so it counts noise the chain removes at slow and drops
       what fast's chain passes above 19 GHz.
     - serious
     - The error rate's sigma from the whole-band sampler-input noise and the StrongARM's own noise,
       referred through the DC gain; the brick-wall figure for the stretch row only.
     - Built in the model. ``ber_log10_100uapp`` reads the whole-band sampler-input noise and the
       StrongARM's own noise (a ``.noise`` of its evaluation phase over its integration window)
       through the DC gain: -14.40, -8.68 and -11.44 at typical, slow and fast (``signoff sim`` runs of
       ``model`` at 5eb4a0d). The brick-wall figure is printed as
       ``ber_log10_100uapp_input_referred`` and serves the stretch sensitivity row alone. Row
       ``model_error_rate`` misses at slow and fast (listed) until the front end is redesigned.
   * - P2
     - The S2D attenuates (gain 0.64) ahead of CH1, so at slow CH1 adds as much noise power as the
       TIA, and the ``noise`` bench stops before it.
     - serious
     - S2D gain of at least 1.5 with the chain's gain reduced to match, a filtered return gate on the
       mean-current loop, and the whole-lane noise at the sampler input with each block's share.
     - Open, in the margin work. ``noise`` still stops at the S2D output.
   * - P3
     - The front end is judged without its trace: with it the front end and CH1 fall from 16.6 to
       8.8 GHz at slow, and the round trip returns 17 % of the main cursor at fast.
     - serious
     - Bandwidth and reflection against 25 ohm with the trace as project rows, beside the
       specification's photodiode-only rows.
     - Open, in the margin work.
   * - P4
     - The trim step is read as a straight line between codes -8 and +8 after a 1, which leaves the
       slow samplers 11 to 14 mV above target at the logic's codes, and the trim DAC holds 10 to
       14 mV of decision memory at negative codes.
     - serious
     - Characterise the trims as the offset bench does; print each transistor sampler's trip at the
       logic's codes at every corner; mend the trim DAC's decision memory.
     - In part. The model's trim step is a secant to the code expected to trim each sampler, searched
       after a 1 and after a 0 (the offset bench's own functions), and the lane bench searches each
       transistor data sampler's trip at the logic's codes at every corner (row
       ``lane_trim_residual``: 7.75, 13.13 and 9.38 mV at typical, slow and fast, at 91d9bdd). Slow
       misses because calibration trims to the front end's 12.9 mV resting level; from that level the
       worst is 2.9 mV. The sampler bench prints the trim DAC's decision memory (row
       ``sampler_trim_memory``, 4.49, 4.00 and 3.56 mV at typical, slow and fast in the clean-clone run
       at c318f17); its plate drivers are not mended yet. Both listed.
   * - P5
     - The logic is about 15,000 cells, three times its job.
     - serious
     - Few offsets a scan pass, no multipliers, resets only where needed, counters to their limits,
       at most 6,000 cells.
     - Built. The eye scan counts one bit offset at a time, tracking the last clean one, and weighs
       widths by shift and add; data-path registers have no reset; waits and time-outs are powers of
       two, counts are sized to their limits, PRBS7 shares PRBS31's tap through its fourth-power
       recurrence, and one calibration step serves the five samplers in turn. The flow bench prints
       5,757 cells after synthesis and 345 tie cells (row ``flow_cells``, at most 6,000; 17,103 and
       2,114 before). Every earlier logic bench case passes.
   * - P6
     - The flow's settings fight the design (the platform's layer adjustment, incremental repair,
       hold left on ``d`` and ``m``).
     - serious
     - The closing recipe, the project's own ``FASTROUTE_TCL``, no incremental repair, a measured
       minimum input delay.
     - Built. The flow bench runs in CI: no route violation, setup +283.4 ps at slow and hold
       +12.3 ps at fast with the 5 % derate, each corner timed alone on the routed design, in 16.3 CPU
       minutes on two threads (``signoff sim`` at ce98ed1). The minimum input delay on ``d`` and
       ``m`` is the demux bench's 19.7 ps at fast. The planted derate fault runs in CI.
   * - P7
     - The PRBS checker cannot lock to an inverted stream.
     - moderate
     - Seed on a window that mismatches on every bit too, flag it, count against the inverse.
     - Built. The logic bench's inverted PRBS7 and PRBS31 cases lock with the flag set at every
       corner and count exactly the 24 single-bit errors injected into each.
   * - P8
     - A restart does not abort a running step, so in 19 of 25 restart instants the new AGC start
       was dropped.
     - moderate
     - A restart aborts every engine and clears its state.
     - Built. Every engine has a synchronous abort driven by the restart; the logic bench's 25 seeded
       restarts (each step of the bring-up at each corner) all end with the codes of a clean start.
       Without the eye scan's abort the three restarts during the scan failed.
   * - P9
     - CI fails on a wall-clock time-out (the offset bench used 27 of its 30 minutes on a loaded
       machine).
     - serious
     - Cut each bench's cost, and give each a time-out of at least 1.5 times its CPU time on a
       loaded machine.
     - Every bench's time-out (signoff's ``minutes``) is at least 1.5 times the CPU time it took in
       ``signoff sim`` runs with seven or eight other simulations beside it: lane 13.0 to 15.5 CPU
       minutes against 60, offset 11 against 30, overload 3.9 against 15, model 2.9 against 20, delay
       3.6 to 4.4 against 30, demux 2.5 to 3.0 against 20, monitor 1.6 to 1.8 against 15, sampler 1.1
       to 1.6 against 10 (the delay, demux, monitor and sampler figures from the runs recorded in
       ``doc/attempts/delay_cpu_4.rst`` and ``bench_sources.rst``). ``.ci/run`` prints its own CPU
       and wall time at the end.
   * - P10
     - The sign-off costs more than CI can carry (308 CPU minutes idle, 349 loaded, without the
       flow).
     - blocking
     - Breakpoint-free sources, the modulo AGC replay, one operating point seeding the others, doubled
       wire loads as the default in place of a fourth lane, 160 bits sent.
     - Built: the lane's clocks and photocurrent, and the delay, demux, monitor, offset and overload
       benches' stimuli, are behavioural sources on ``time`` (the lane's transient fell from 19,847 to
       7,665 time points and from 852 to 342 CPU s at typical, ``doc/attempts/lane_sources.rst``); the
       AGC replay is one period in the modulo form (252,296 to 98,010 points); each whole-lane operating
       point is solved once and handed on as nodesets; the TIA's wire loads are doubled in every deck,
       so the fourth lane and the tia and noise benches' second passes are gone; 160 bits are sent.
       The clean-clone ``.ci/run`` at commit 82052fd printed 72.8 CPU minutes and 14.6 minutes of
       wall time on eight cores with one lane run beside it (90.5 and 18.0 at 0d6a505, 105.4 and 20.7
       at b05c49c, with more simulations beside them, which raise the CPU time each process takes). In
       ``signoff sim`` runs the lane took 13.0 to 15.5 CPU minutes a corner (commit 7180d6c, the
       typical one with the eye scan's read-back) and the model 2.9 at typical. The flow and its fault are not in it yet
       (``flow-cpu-time``).
   * - P11
     - The lane's ``op_gmin_stepping`` was set whenever the words appeared, failed or not, and another
       draw at slow needed source stepping.
     - serious
     - Report the method that completed, seed the lane from the clock deck's operating point at the
       same codes, remove the nodes that break stepping.
     - The lane prints the method that completed for each operating point, read from ngspice's own
       completion messages (0 plain Newton to 4 transient operating point); a log in which none can
       be read fails the bench. Each operating point is solved once and handed on as nodesets, from a
       seed of the lane without its samplers, demux and monitor at the same codes. The small-signal
       deck's, the clock deck's and the transient's operating points converge by plain Newton at
       every corner (``signoff sim`` runs of ``lane`` at commit f4c2764), and on the second draw at
       slow; only the small seed deck uses dynamic gmin stepping. The MOS capacitors whose internal
       nodes showed singular-matrix warnings in failed stepping (``dly_cell``, ``trim_dac``) are not
       changed, and the front-end benches still use gmin stepping (``operating-point``).
   * - P12
     - A second draw at slow gives 14 % less eye and 1.3 dB less transimpedance, so the slow figures
       are one draw's.
     - serious
     - Bias cells sized for matching and a bench over five draws of the front end.
     - Open, in the margin work. ``lane_second_draw`` (``make lane-second-draw``) runs the lane on
       another draw: 0 errors in 144 bits, eye 192.7 mVppd and 0.878 UI, model against
       transistors 3.2 %, every operating point of the whole lane by plain Newton (``signoff sim``
       at commit f4c2764, 12.5 CPU minutes). The bias cells and the five-draw front-end bench are
       not built yet.
   * - P13
     - At slow the StrongARM's fallen output needs 53 to 65 ps of about 75 to precharge, and the SR
       latch pushes ``qb`` 80 to 100 mV above the supply at each 0-to-1 decision.
     - minor
     - Looked at in the margin work, from saved waveforms.
     - The lane saves SA0's clock, StrongARM and SR outputs and its demux path to ``d0``, and the
       datasheet plots them at typical (``doc/img/slice_waveforms_typical.png``). The precharge and
       latch coupling are not changed yet (margin work).
