METRA datasheet
===============

METRA is one 25.6 Gb/s NRZ optical receive lane on the ASAP7 predictive FinFET kit, at 0.7 V ±5 %
and 0 to 110 °C junction. It takes photocurrent from a PIN photodiode through a package trace and
delivers 16 bits at 1.6 GHz to the logic, which makes the 32-bit word at 800 MHz. This edition of the
datasheet covers the transistor data path, the monitor's clock delay, threshold DAC and capture,
the AGC sense, the model fitted from block runs at each corner, and the logic, which trains the
lane on that model.

Every figure names the bench and corner that made it and says whether it comes from the schematic
or the model, or for the logic's layout the flow (a layout estimate). A bench is run with ``signoff sim signoff/metra.toml BENCH --corner CORNER``; the
figures here are from one whole ``signoff run signoff/metra.toml`` unless a table says otherwise.
Schematic means transistors with the kit's models, each device's junction area and perimeter from
its fin count, an estimated 0.15 fF wire load on every net of every leaf cell, the corner's
resistor and capacitor spread, and one fixed mismatch draw. Model means the Wiener model that the
``model`` bench fits to the same schematic at the same corner.

Ports of ``metra_lane``
-----------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - ``iin``
     - in
     - photocurrent from the trace (drawn out of the pin)
   * - ``iref``
     - in
     - 50 uA bias reference, into the lane
   * - ``ck0``, ``ck90``, ``ck180``, ``ck270``
     - in
     - 6.4 GHz phases, CMOS levels
   * - ``t0_0`` .. ``t3_5``
     - in
     - data sampler trims, 6-bit two's complement each (``tK_5`` is the sign, code 0 is untrimmed)
   * - ``agc0`` .. ``agc3``
     - in
     - TIA feedback switches, thermometer, all low for the highest gain
   * - ``dsel0``, ``dsel1``
     - in
     - detector threshold select, 0 the lowest level
   * - ``det``
     - out
     - AGC comparator, high when the TIA output swing is above the selected level; not clocked
   * - ``cal``
     - in
     - steers the S2D to its calibration pair for offset calibration
   * - ``mph0``, ``mph1``
     - in
     - monitor phase select: the buffered ck0, ck90, ck180 or ck270 for codes 0 to 3
   * - ``mdly0`` .. ``mdly6``
     - in
     - monitor delay, binary, about 0.8 ps a code, 99 ps or more over 127 codes
   * - ``thr0`` .. ``thr7``
     - in
     - monitor threshold, binary, code 128 is zero, about 2.9 mV a code at the sampler input
   * - ``mtrim0`` .. ``mtrim5``
     - in
     - monitor zero trim, 6-bit two's complement
   * - ``medge``
     - in
     - monitor capture edge, one of the two delayed edges of the monitor's word clock
   * - ``d0`` .. ``d15``, ``ck1g6``
     - out
     - data word and its 1.6 GHz clock; ``d[4j+k]`` is stream bit ``16m+4j+k``, the earliest in ``d0``
   * - ``m0`` .. ``m3``
     - out
     - monitor word, four decisions on the monitor clock, captured into the ``ck1g6`` domain
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V ±5 %

Lane
----

The lane holds the monitor slice (threshold DAC, StrongARM with its zero trim) and the monitor's own
1:4 and capture beside the four data slices. The lane bench first characterises the blocks at its
corner, with the lane's own mismatch draw, fits the model and writes its parameter file, with the
detector's trips, the monitor delay (four fine codes of each segment, the rest interpolated) and the
monitor's offset, zero-trim step, latency and capture instants measured on transistors with the lane's
draw. The logic then brings the lane
up on that model (offset calibration, wait for light, AGC, PRBS lock) and scans its eye with the
monitor. The data samplers start at the pulse's peak, and the bench, in place of the clock path's
phase interpolator, moves them to the scan's eye centre. It sends 160 bits of PRBS7 at 100 uApp (zeros at 0 uA,
edges of a quarter UI) from the photodiode through the pad and trace, starting from the pattern's
mean so the slow loops start settled, with 32 UI after the last bit. The bits after the demux are
compared in whole 16-bit words with those sent, at least 144 of them. The trims, AGC code and monitor
codes are those the logic found, ``cal`` is low, and the four clock phases come from the bench with
10 ps edges through 50 ohm. The clocks and the photocurrent are behavioural sources on ``time``
with the same edges, because a PULSE or PWL source puts a breakpoint on every corner: at typical
this cut the transient's time points from 19,847 to 7,665 and its CPU from 852 to 342 s, with the
sampler input within 2.21 mV and every figure within its stated bound
(``doc/attempts/lane_sources.rst``).

The whole lane's operating point is solved once for each code set and handed on as nodesets. An
operating point of the lane without its samplers, demux and monitor at the same codes (the seed)
starts it, with per-code nodesets on the threshold DAC, the trims and the capture edge, so the
whole lane converges by plain Newton; the clock deck and the lane's transient then start from its
solution. The bench prints the method that completed for each (0 plain Newton, 1 dynamic gmin
stepping, 2 true gmin stepping, 3 source stepping, 4 transient operating point).

The monitor's latency and capture instants come from the monitor's 1:4 and capture run alone on
clean clocks (the monitor bench's chain deck) with the drawn values of the capture and of the
monitor clock's output buffer read from the lane's operating point. That deck drives ``ck1g6`` from
an ideal source, and the sampler that feeds it keeps the deck's own draw. The model's sync lag
(``SYNC_PS`` in the real-number monitor, -38 ps) is still the monitor bench's figure on its own
draw, where the lane's draw gives 46.3, 62.6 and 36.7 ps at typical, slow and fast. The drawn run
leaves out the monitor bench's check that every word changes within 1 ps of the same instant after
its sync edge, because the lane's draw puts 2 to 4 ps between the load flops' rising and falling
outputs, and the parameter file does not use that instant. With the
measured latency and capture instants in place of the design values, the lane's runs at every corner
(commit efa339c) gave the same codes and the same figures as the table below.

.. list-table:: Bench ``lane``, schematic with the logic's codes and doubled TIA wire loads, and the model's figures from the same run (the clean-clone ``.ci/run`` at commit 61d4eb0, with the logic of the flow work; the ``signoff sim`` runs at 7180d6c and efa339c, on the earlier logic, gave the same figures but at slow, 184.2 mVppd and 3.4 %)
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
   * - Bit errors / bits compared
     - 0 / 144
     - 0 / 144
     - 0 / 144
     - 0 / at least 127
   * - Eye height at the sampler input (mVppd)
     - 425.7
     - 181.4
     - 480.4
     - at least 60 (slow)
   * - Eye width at the sampler input (UI)
     - 0.855
     - 0.877
     - 0.789
     - at least 0.55 (slow)
   * - Model's eye height on the same bits and phase (mVppd)
     - 494.3
     - 190.6
     - 545.1
     -
   * - Model against transistors, eye height (%)
     - 15.9
     - 5.0
     - 13.5
     - at most 20
   * - Trims the logic found (t0, t1, t2, t3; monitor)
     - 5, 3, 4, 4; 1
     - 20, 16, 14, 16; 3
     - 4, 2, 3, 2; 0
     -
   * - AGC code the logic found
     - 0000
     - 0000
     - 0000
     -
   * - Eye scan's codes per UI and centre (phase select, delay code)
     - 49; 0, 41
     - 41; 0, 43
     - 49; 0, 28
     -
   * - Sampling instant after the pulse's start, from the logic's scan (ps), and the model's eye centre
     - 115.6; 116.0
     - 125.1; 124.2
     - 109.5; 110.3
     -
   * - Sampling phase against the transistor eye's centre (UI)
     - -0.061
     - 0.001
     - -0.091
     -
   * - Energy per bit (pJ)
     - 0.354
     - 0.308
     - 0.467
     - at most 0.8 (typical)
   * - Largest slow-loop drift over the sent bits (mV)
     - 0.005
     - 0.008
     - 0.011
     - at most 1 (the bench refuses more)
   * - Monitor offset and zero-trim step, lane's draw (mV; mV a code)
     - 3.00; 5.28
     - 2.38; 3.88
     - 2.38; 6.95
     -
   * - Monitor latency, sampling clock to the word at the capture flop, lane's draw (ps)
     - 354.7
     - 406.1
     - 324.8
     - 249.4 before (design value, 6 UI and 15 ps)
   * - Monitor capture edges after the rising edge of ``ck1g6``, ``medge`` 0 and 1, lane's draw (ps)
     - 58.5; 384.3
     - 82.5; 414.1
     - 44.4; 366.8
     - 0 and 312.5 before (design values)
   * - Operating point: seed; whole lane at its codes; transient (method)
     - 1; 0; 0
     - 1; 0; 0
     - 1; 0; 0
     - no source stepping
   * - Transient time points; bench CPU (minutes, 8 cores busy; typical with the scan's read-back)
     - 7,665; 15.5
     - 7,665; 13.0
     - 7,665; 13.9
     - at most 25 CPU minutes

The lane on a second mismatch draw at slow (``make lane-second-draw``, seed 7102) is given in the
review table (finding P11).

Supply power at typical is about 9.1 mW (0.354 pJ/bit at 25.6 Gb/s), with the monitor slice and
capture now in it (0.345 pJ/bit before), the monitor's clock delay at about 0.17 mW and the AGC
sense at about 0.09 mW; the logic's power comes with its flow.
The model's eye is taller than the transistors' by 4 to 16 %: the
transistor lane shows about twice the model's first post-cursor, which the samplers' kickback and
the precharge-only sampler load of the model's ``.ac`` deck would explain.

.. image:: img/model_eye_overlay_typical.png

The lane saves one data slice's path (review finding P13): SA0's buffered clock, its StrongARM
outputs, its SR latch and the demux's retime, shift and output flops up to ``d0``. The plot below is
drawn by ``doc/plots/slice_waveforms.py`` from the typical lane run named above. The StrongARM's
fallen output is back at the supply before the next evaluation, and ``qb0`` rises about 0.1 V above
the supply at a 0-to-1 decision through the latch's coupling; both are looked at again at slow in
the margin work.

.. image:: img/slice_waveforms_typical.png

At typical the bench also reads the logic's eye scan back on transistors. The logic bench's
``eye_scan`` case runs on the corner's model with its points written out, every eighth threshold code
(about 18 mV). At the phase select the logic kept, the scan's eye height is read at the delay codes
where both edges are found, and its width from the open delay codes and the codes per UI. The
parameter file carries the threshold transfer measured on transistors, so the scan's millivolts are
the DAC's. Twelve scan points are then read back: three delay codes at a quarter, half and three
quarters of the open span, each with the last open and the first closed code at the top and bottom.
A deck holds the monitor clock and four monitor slices with the lane's own draw of the slice, fed
with the lane's own sampler input from its PRBS run, one delay code a deck. Each decision (12 a
point) is compared with the model monitor's, the lane's input at the monitor's sampling instant
against the threshold; a point agrees when every decision does. The capture is left out of these
decks, and the monitor clock and its buffers carry the default draw.

.. list-table:: Eye scan read back at typical (bench ``lane`` in the clean-clone ``.ci/run`` at commit 61d4eb0)
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Scanned eye height, against the transistor eye (mVppd)
     - 433.7 against 425.7 (1.9 %)
     - at most 20 %
   * - Scanned eye width, against the transistor eye (UI)
     - 0.917 against 0.855 (0.062 UI)
     - at most 0.1 UI
   * - Scan points whose transistor decisions all agree with the model monitor's
     - 12 of 12 (100 %), 144 decisions
     - at least 75 %
   * - Transistor monitor's edge against the model's sampling instant (ps)
     - -2.0
     -

A checked threshold sits one scan step from an edge that the scan found with the model's noise, and
a point is judged on 12 decisions, so the row allows three of the twelve points to disagree. With
the design threshold transfer in the parameter file (about 20 % smaller than the transistor DAC's)
only 5 of 12 agreed.

Model
-----

The model is a Wiener model. Its linear part is the lane's small-signal pulse response from the
photodiode to the sampler input, taken from one ``.ac`` of the whole lane (clocks held low, so the
samplers load the chain in precharge) by inverse FFT at 32 points a UI. Its static part, the
chain's limiting, comes from a DC sweep of the front end and chain with the slow loops held. The
clock carries 0.5 ps rms of jitter. Each data sampler's offset and trim step come from the lane's
own mismatch draw.

The noise of the error rate is the noise the samplers see: the whole-band noise at the sampler
input (1 MHz to 100 GHz, the lane's ``.noise``) and each StrongARM's own input-referred noise, added
in power and referred to the input through the DC gain, on the same scale as the eye. The
StrongARM's noise comes from a ``.noise`` of its evaluation phase with the integrating nodes held at
their precharge, weighted by sinc squared over the integration window (clock edge to the output
common mode falling 10 % of the supply, 6 to 12 ps) and divided by the same deck's
transconductance. It is 1.5 to 1.6 mVrms and moves the rate by under 0.05 decade. The input-referred
figure to 19.2 GHz is kept for the stretch sensitivity row alone, as the specification defines it,
and the bench prints the sensitivity on both figures. The real-number models' parameter files still
carry the 19.2 GHz figure. The error rate is an estimate from the model at the best phase and the
worst sampler, with that noise and jitter; a transient run proves no low error rate.

.. list-table:: The model fitted to the schematic, read at the trims the logic found (eye, swing, gain, offsets and steps from the ``lane`` runs of the lane table, model part; noise, error rate and sensitivity from ``signoff sim`` runs of bench ``model`` at commit 5eb4a0d, which makes the same fit)
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
   * - Eye height, noise-free PRBS7 at 100 uApp (mVppd)
     - 494.3
     - 190.7
     - 545.1
     - at least 60
   * - Eye width (UI)
     - 0.879
     - 0.884
     - 0.828
     - at least 0.55
   * - Swing at the sampler input (mVpp)
     - 393
     - 361
     - 393
     -
   * - Noise of the error rate, input-referred through the DC gain (uArms)
     - 5.06
     - 5.38
     - 5.56
     -
   * - Whole-band noise at the sampler input (mVrms); the StrongARM's own (mVrms)
     - 27.7; 1.49
     - 17.8; 1.59
     - 33.5; 1.51
     -
   * - log10 error rate at 100 uApp
     - -14.4
     - -8.7
     - -11.4
     - at most -12 (row ``model_error_rate``)
   * - Input-referred noise to 19.2 GHz, for the sensitivity row (uArms)
     - 5.18
     - 7.25
     - 4.72
     -
   * - Sensitivity at 1e-12 (uApp), on the 19.2 GHz figure; on the error rate's noise
     - 91; 89
     - 168; 125
     - 88; 103
     - at most 60 (stretch)
   * - Transimpedance to the sampler input at DC (kOhm)
     - 5.49
     - 3.31
     - 6.03
     -
   * - Data sampler offsets at trim 0, lane's draw (mV)
     - -9.5, -2.8, -4.5, -3.3
     - -9.5, -2.3, -3.5, -1.4
     - -9.8, -3.1, -5.3, -4.4
     -
   * - Trim step (mV a code), secant to the expected code after a 1 and after a 0 (lane runs at 91d9bdd)
     - 4.25
     - 2.1 to 2.4
     - 6.1 to 6.4
     -

The offsets are trip points at code 0 after a 1, against 0 V at the sampler input. Each trim step
is a secant from code 0 to the code expected to trim the sampler to the level calibration sees,
through the mean of the trips after a 1 and after a 0, as the offset bench reads it. After the logic
has found its codes, the lane bench searches each transistor data sampler's trip at those codes
(row ``lane_trim_residual``): 7.75, 13.13 and 9.38 mV from 0 V at typical, slow and fast, and 1.54,
2.90 and 3.49 mV from the resting level that calibration trims to (6.21, 12.90 and 5.88 mV).
Calibration runs with ``cal`` high, so
the logic trims each sampler to the level the sampler input rests at with no signal (5.9 mV at fast,
for example), and the error rate is read at those trims.

At slow the model's error rate at 100 uApp is 1e-8.7, and at fast 1e-11.4, both short of 1e-12.
At slow the front end and chain's noise is too high for the slow eye, and at fast the chain passes
noise above 19.2 GHz that the earlier brick-wall figure left out. Earlier attempts at the slow noise
are recorded in ``doc/attempts``. The bathtub below is drawn at trim 0 on the 19.2 GHz figure, with
the offsets in its legend (lane run at slow, model part).

.. image:: img/model_bathtub_slow.png

The transimpedance from the photodiode to the TIA output at AGC codes 0, 1, 3, 7 and 15 is 50.8,
46.8, 43.3, 39.9 and 36.4 dBOhm at typical (``lane``, model part), steps of 4.0, 3.5, 3.4 and 3.5 dB.

Front end
---------

.. list-table:: Benches ``tia`` and ``noise``, schematic with doubled TIA wire loads (clean-clone CI run at commit b05c49c)
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
   * - TIA with S2D, transimpedance (dBOhm)
     - 50.26
     - 49.76
     - 49.86
     - at least 48 (slow)
   * - TIA with S2D, -3 dB bandwidth (GHz)
     - 20.43
     - 16.58
     - 23.94
     - at least 16 (slow)
   * - Same with the TIA's wire loads as drawn (dBOhm, GHz; ``make single-loads`` at the same commit)
     - 50.26, 20.45
     - 49.76, 16.60
     - 49.86, 23.96
     -
   * - Transimpedance peaking (dB)
     - 0.19
     - 0.31
     - 0.02
     - at most 1
   * - Input resistance, dark and 0.5 mA mean (ohm)
     - 21.6, 21.5
     - 25.4, 25.2
     - 17.7, 17.7
     - 20 to 30
   * - S2D fall for photocurrent with ``cal`` high, 0.5 mA mean (dB)
     - 70.6
     - 53.2
     - 75.6
     - at least 48
   * - Supply current, both TIA halves, loops and S2D (mA)
     - 8.32
     - 7.35
     - 11.00
     -
   * - Input-referred noise, 20 MHz to 19.2 GHz (uArms)
     - 4.02
     - 4.41
     - 4.18
     - at most 3.5 (stretch)
   * - Noise density at 1 and 10 GHz (pA/sqrt(Hz))
     - 26.5, 28.1
     - 27.4, 29.5
     - 28.6, 29.7
     -

The input resistance at fast misses the 20 to 30 ohm window. The input device runs in weak
inversion, and the locked corners pair hot devices with high resistors (slow) and cold devices with
low resistors (fast), so both move the input resistance the same way, and centring the window costs
about 1 GHz at slow. Three attempts are recorded in ``doc/attempts``.

The ten largest noise sources at slow (``noise``), as shares of the output noise power, are the
input sink (15.6 %), the shunt stage's load (11.8 %), the booster (10.5 %), the input device
(8.7 %), the mean-current loop's reference diode (6.8 %) and nulling resistor (5.8 %), the booster's
diode (5.2 %), the feedback resistor (5.2 %), and the loop's driver (3.8 %) and standing sink (3.7 %).
The two bias sources on the signal path carry the input device's current through about 0.19 V and
0.27 V of headroom, which sets a floor their size cannot lower.

Slow loops
----------

The mean-current loop (``dc_cancel``, a two-stage Miller integrator on 27 pF) returns the light's
mean into the input, and the offset loop (``dcoc``, a single-stage integrator on 30 pF) drives the
S2D's offset pair from CH3's output. The IP's capacitors total 71.6 pF for one lane
(``tests/test_capacitors.py``), wire loads excluded.

.. list-table:: Bench ``loops``, schematic, ``signoff sim`` runs after the load latches' start was fixed (``doc/attempts/loops_timestep_5.rst``)
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
   * - Low-frequency -3 dB corner, photodiode to sampler input (MHz)
     - 0.546
     - 0.224
     - 0.894
     - at most 1
   * - Peaking near it (dB)
     - 0.31
     - 0.39
     - 0.33
     - at most 1
   * - Settled to 1 mV after a light step from dark to 50.4 uA (us)
     - 4.48
     - 9.98
     - 2.91
     - at most 20
   * - Same from dark to 0.5 mA (us)
     - 5.75
     - 12.34
     - 3.66
     - at most 20
   * - Sampler-input DC, dark (mV), and its shift to 0.5 mA mean (mV)
     - -2.95, 0.029
     - 0.16, 0.123
     - -3.18, 0.026
     - shift at most 1

The bench starts every load sampler's latch resolved (``.ic``), because the operating point, reached
through gmin stepping, can leave one latch metastable, and its later drift once collapsed the time
step at slow (``doc/failures.rst``).

Amplifier chain
---------------

.. list-table:: Bench ``amp``, schematic, S2D as source, five samplers and the DCOC as load
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
   * - Chain gain (dB)
     - 24.5
     - 20.3
     - 26.1
     - at least 16 (slow)
   * - Chain -3 dB bandwidth (GHz)
     - 33.7
     - 25.2
     - 41.5
     - at least 22 (slow)
   * - Stage bandwidth CH1, CH2, CH3 (GHz)
     - 48.0, 49.8, 52.0
     - 38.4, 39.5, 41.3
     - 57.2, 59.7, 62.1
     - at least 36 (slow)
   * - Stage peaking (dB)
     - 0
     - 0
     - 0
     - at most 0.1
   * - Chain power (mW)
     - 2.45
     - 2.22
     - 2.98
     -

Samplers and demux
------------------

.. list-table:: Benches ``sampler`` and ``demux``, schematic
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
   * - Decision at 5 mV, clock to SR output (ps)
     - 27.8
     - 37.9
     - 22.0
     - at most 40
   * - Trim range at codes +31 and -32 (mV)
     - 100.7, 101.6
     - 49.7, 49.0
     - 135.0, 137.2
     - at least 45
   * - Mean trim step (mV)
     - 3.2
     - 1.6
     - 4.3
     -
   * - Input capacitance (fF)
     - 0.82
     - 0.73
     - 0.95
     -
   * - Demux setup and hold slack, every flop (ps)
     - 40.9, 35.5
     - 27.4, 28.6
     - 48.6, 34.7
     - at least 20

The trim step is 3.2 mV at typical and 4.3 mV at fast, twice the plan's 1.5 mV, so that the range
holds 45 mV at slow; half a step still fits under the 10 mV residual-offset row.

Monitor clock
-------------

The selected phase passes a 4:1 transmission-gate select, a fine cell of 15 binary steps and seven
segments of 16 steps, which the three high code bits enable in thermometer order, then a clock
buffer into the monitor's StrongARM.

.. list-table:: Bench ``delay``, schematic, every phase select and code
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
   * - Span, smallest over the four phase selects (ps)
     - 103.9
     - 122.8
     - 99.3
     - at least 39.06, and 78.125 (project row)
   * - Steps that go backwards
     - 0
     - 0
     - 0
     - none
   * - Largest step (ps)
     - 1.17
     - 1.71
     - 1.01
     - at most 3 (slow)
   * - Codes per UI
     - 47.7
     - 40.4
     - 50.0
     -
   * - Largest delay of one segment (ps)
     - 13.7
     - 16.1
     - 13.1
     - at most 20 a node (slow)
   * - Clock edge at the StrongARM, 20 to 80 % (ps)
     - 6.7
     - 9.3
     - 5.5
     - at most 10
   * - Supply current (uA)
     - 248
     - 226
     - 287
     -

Monitor threshold and capture
-----------------------------

The monitor slice (``spice/monitor_slice.sp``) is a StrongARM with a second input pair
(``strongarm_ref``) fed by the threshold DAC (``thr_dac``): two complementary 8-bit R-2R ladders of
80 kohm legs, each leg driven by an inverter, so the slice trips where the input's difference
equals the ladders' difference. Code 128 gives exactly zero. The monitor's own 6-bit zero trim is a
``trim_dac`` on the first stage, as in the data samplers.

.. list-table:: Bench ``monitor``, schematic (``signoff sim`` runs at each corner before this datasheet)
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
   * - Threshold below zero, code 0 (mV)
     - 368.0
     - 378.9
     - 379.2
     - at least 300
   * - Threshold above zero, code 255 (mV)
     - 359.8
     - 369.0
     - 370.4
     - at least 300
   * - Largest step over 256 codes (mV)
     - 2.89
     - 2.98
     - 3.20
     - at most 4
   * - Steps that go backwards
     - 0
     - 0
     - 0
     - none
   * - Monitor offset at code 128, the bench's own draw (mV)
     - -19.9
     - -20.8
     - -19.9
     -
   * - Zero-trim step (mV a code)
     - 5.16
     - 3.72
     - 6.84
     -

The threshold is measured as the DAC's DC output at all 256 codes on transistors, tied to the
sampler input by the slice's trip at codes 0, 128 and 255. The decision at 5 mV takes 39.5 ps at slow
at code 128 (37.6 ps for a data sampler).

The monitor's own 1:4 (``spice/monitor_capture.sp``) retimes each decision half a monitor clock
after the sampler and shifts it through half steps. It loads the 4-bit word on ``ck1g6`` retimed
into the monitor clock (a sync flop on the monitor clock, a settle flop half a period later), so the
word changes a fixed latency after the first monitor edge that follows the rising edge of ``ck1g6``.
One of two edges of ``ck1g6`` half a period apart, each delayed about 40 ps by two select cells,
captures it (``medge``, through ``clk_sel``). Where the sync flop's edge passes ``ck1g6`` along the
delay codes, the word's framing moves by one decision, and the eye scan's first pass takes that step.
The margin from a word change to either capture edge is computed at every phase select and code from
the monitor's delay and latency measured on transistors, with both outcomes counted where the sync
flop's edge falls inside its setup and hold.

.. list-table:: Bench ``monitor``, capture part, schematic and arithmetic (``signoff sim`` runs at each corner after the retimed word load)
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
   * - Capture margin of the chosen edge (ps)
     - 63.8
     - 56.0
     - 67.3
     - at least 20
   * - Margin of the other edge (ps)
     - 87.9
     - 98.5
     - 82.3
     -
   * - 1:4 flop setup / hold slack (ps)
     - 40.3 / 41.9
     - 22.9 / 26.2
     - 50.1 / 50.1
     -
   * - Monitor latency, sampling clock to the word at the capture flop (ps)
     - 356.9
     - 408.8
     - 326.5
     -

Neither edge's word jumps over the delay span at any phase select, so every case is a tie for the
logic's rule and the row takes the worse edge. A transistor run of the capture at typical (phase
select 3, codes 0, 27 and 127, both edges) captured every word correctly, each edge within 6.2 ps of
the arithmetic. The monitor slice and the capture are in ``metra_lane``, after every front instance, and the lane
reaches its operating point from a seed with per-code nodesets on the threshold DAC, the monitor's
trim and the capture edge (``doc/failures.rst``). The logic's eye scan is not yet read back on the
transistor monitor (``lane-eye-scan``).

AGC sense and overload
----------------------

The detector (``amp_det``) amplifies the signal TIA output against its own 40 ns mean in two AC
coupled stages (gain about 13), rectifies it with a pair of followers onto a 2.2 pF hold capacitor,
and drops the held peak by a resistor string fed from the reference mirror. The comparator
(``agc_comp``) picks a tap by ``dsel`` and compares it with a replica level; ``det`` is not clocked.
The dummy TIA half takes the signal half's AGC code, so the mean-current loop needs no extra
current at low gain.

.. list-table:: Detector trip levels at the TIA output, mVpp, schematic (``metra.agc_sense`` runs before this datasheet)
   :header-rows: 1

   * - ``dsel``
     - Typical
     - Slow
     - Fast
   * - 0 (light, and the AGC's lower level)
     - 16.0
     - 25.2
     - 11.3
   * - 1
     - 24.1
     - 39.7
     - 16.6
   * - 2
     - 36.8
     - 64.2
     - 24.4
   * - 3 (the AGC's upper level)
     - 56.8
     - 105.8
     - 35.4
   * - Swing at 100 uApp, AGC 0000
     - 34.7
     - 32.8
     - 32.1

The ``overload`` bench sends PRBS7 at 1 mApp (zeros at 0 mA) through the photodiode, pad and trace
into the front end with CH1 as its load, after fitting the slow model, writing its parameter file
and running the logic's bring-up on it for the AGC code. The eye is read at the S2D output over 160
bits, and the input resistance by ``.ac`` at 0 and 1 mA mean.

.. list-table:: Bench ``overload``, slow, schematic with the logic's AGC code (``signoff sim`` run before this datasheet)
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - AGC code the logic found at 1 mApp
     - 1111
     -
   * - S2D output eye width (UI)
     - 0.817
     - at least 0.6
   * - S2D output eye height (mVppd)
     - 36.7
     -
   * - TIA output swing (mVpp)
     - 119.5
     -
   * - Input resistance, dark / 1 mA mean (ohm)
     - 26.8 / 21.4
     - 20 to 30

At 1 mA mean the mean-current loop's control sits at 3 mV: its return device tops out near 0.92 mA
at slow, short of the 1.12 mA needed, and the input device carries the rest
(``mean-current-range``). With ``--agc-code`` the eye at slow is 0.78 to 0.83 UI at every code, and
0.82 and 0.86 UI at typical and fast at 1111.

Offset over mismatch
--------------------

The ``offset`` bench draws 30 named mismatch sets of the four data samplers and the monitor slice
at typical, characterises each sampler's trip point and trim step on transistors, runs the logic's
``offset_cal`` in Icarus on those characterised samplers, and measures each trip point again on
transistors at the codes the logic found.

.. list-table:: Bench ``offset``, typical, schematic with the logic's codes (the clean-clone ``.ci/run`` at commit 61d4eb0, whose calibration shares one step between the five samplers)
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Samplers in the run
     - 150
     - at least 150
   * - Worst residual offset after trim (mV)
     - 4.55 (a data sampler; 4.5 for the monitor)
     - at most 10
   * - Samplers the extremes did not bracket
     - 0
     -
   * - Untrimmed offset, mean / sigma (mV)
     - 0.92 / 9.56
     -
   * - Residual sigma (mV)
     - 1.40
     -

The decisions in the Icarus run carry 4.3 mV rms of noise: the model's 23.0 mV at the sampler input
at typical scaled by the transimpedance ratio of AGC 1111 to 0000, because calibration runs at the
lowest gain. With the full 23 mV the worst residual is 19.25 mV: an early successive-approximation
step decides wrongly and the search cannot recover. The noise at the samplers with ``cal`` high has
not been measured (``offset-noise``). The monitor is the threshold-DAC slice at code 128. The trim
DAC also shows up to 9 mV of decision memory at negative codes. The run takes about 25 CPU minutes
on a loaded machine.

Logic
-----

The logic (``rtl/``, described in ``doc/logic.rst``) deserialises the word, checks PRBS7 and
PRBS31 in either polarity, calibrates the five samplers' offsets, runs the AGC, scans the eye with
the monitor and sequences the bring-up, each step with a time-out and a fail code. A restart aborts
every running step. It closes its loops around real-number models of the lane (``rnm/``) that read
each corner's parameter file, written by the model bench's fit (``make model-params``).

.. list-table:: Bench ``logic``, one RTL around the model of each corner (``python3 -m metra.logic_bench`` at commit ce98ed1, on the parameter files of ``make model-params``)
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
   * - Failed checks and assertions, all 58 cases (444 checks, 25 seeded restarts over the three)
     - 0
     - 0
     - 0
     - none (row ``logic_failures``)
   * - Trims found at 100 uApp (t0, t1, t2, t3, monitor)
     - 5, 3, 3, 3, 2
     - 21, 14, 15, 15, 12
     - 3, 2, 3, 2, 1
     -
   * - AGC code at 100 uApp
     - 0000
     - 0000
     - 0000
     -
   * - Codes per UI measured by the eye scan
     - 48
     - 41
     - 49
     -
   * - Eye centre (phase select, delay code) and the data samplers' correction (ps)
     - 0, 42; -0.88
     - 0, 43; 0.50
     - 0, 30; -1.26
     -
   * - Eye width (codes) and height (threshold codes)
     - 32, 192
     - 24, 64
     - 40, 192
     -

Every wait of the logic and the models' loop lag are scaled by 1/256 in this bench to fit CI; the
case ``double_wait`` checks that twice each wait gives the same codes. Inverted PRBS7 and PRBS31
streams with 24 injected single-bit errors lock with the inversion flag set and count exactly 24 at
every corner. Restarts at 25 seeded instants, spread over every step of the bring-up and the three
corners, each end with the codes of a clean start. The bench took 2.61 CPU minutes for the three
corners (row ``logic_bench_cpu``, at most 4).

.. image:: img/logic_training_trace_typical.png

.. image:: img/logic_eye_scan_typical.png

Channel
-------

The trace between 25 ohm terminations (``metra/channel.py``, checked by ``tests/test_channel.py``):
2.00 dB at 12.8 GHz, 4.09 dB at 40 GHz, phase delay 80.0 ps at 12.8 GHz, worst return loss
-24.8 dB to 40 GHz. Its transient pulse response agrees with an inverse FFT of its S21 to 0.4 % of
the peak. The photodiode is 150 fF on a 100 fF pad. Neither carries corner spread.

.. image:: img/channel_loss.png

TIA wire loads
--------------

Nothing analog is drawn on this kit, so the TIA's parasitics are bounded by doubling every wire load
on its input and RGC nodes (``tia_wire=2``, 0.3 fF a node in place of 0.15 fF, times the corner's
capacitor spread). The sign-off runs every deck that holds the TIA so (``spice/params.spice``): the
``tia``, ``noise``, ``loops``, ``model``, ``overload`` and ``lane`` benches, so every row holds with
the doubled loads at every corner. ``make single-loads`` runs a copy of the tree with the loads as
drawn (``tia``, ``noise``, ``loops`` and ``model`` at each corner, the lane at slow), and ``make
wire-loads`` tabulates those runs against a whole sign-off run.

The table below compares ``make single-loads`` at commit b05c49c with the clean-clone CI run at
the same commit, schematic or the model fitted to it. No figure moves by more than 0.2 %. The
largest moves are the TIA's bandwidth (10 to 20 MHz lower at each corner), the model's sensitivity at
slow (0.2 uApp higher) and the eye at slow (0.1 mV lower, model and transistors alike). The three
doubled nodes add about 0.5 fF to a TIA half against some 330 fF of photodiode, pad and devices on its
input, so the margins are set by the devices and the photodiode, not by the TIA's wiring.

.. include:: wire_loads.rst

Crossings
---------

Each block's shortest bench, the model and the lane were run once at the crossings of the
specification's ranges (``make crossings``), and ``doc/corners.rst`` gives every result. The lane
is error-free at all four. The TIA's transimpedance misses 48 dBOhm with slow transistors and
passives at 0.85 (45.4) and with fast transistors at 110 °C and 0.665 V (47.6), and the chain's
gain misses 16 dB with slow transistors and passives at 0.85 (14.2). These are listed in
``signoff/pending``. With passives at 0.85 the feedback resistor alone takes 2.6 dB of the TIA's
gain, so a bias that only tracks the passives cannot hold 48 dBOhm there, and the chain's pairs at
slow and 110 °C cannot reach the gm that holding gm times R needs. Larger S2D loads (48.5 and
50.7 dBOhm at the two TIA crossings) and wider chain pairs with 4 % higher loads (16.4 dB) met the
crossings on their own benches but were not adopted: together they broke the overload or loops
operating point, and every lane-level figure would need a rerun. The analyses and attempts are in
``doc/attempts``.

Logic layout
------------

The logic goes through the kit's stock OpenROAD flow by one script (``make flow``, bench ``flow`` in
CI, ``doc/flow.rst``): constraints in ps with a 5 % derate, the slow and fast Liberty corners
repaired in one session with the repair after the tree in the project's own hook, and the routed
design timed at each corner alone. In the run of record (``signoff sim signoff/metra.toml flow`` at
commit ce98ed1) the logic is 5,757 cells after synthesis, routes with no violation, and holds setup
by 283.4 ps at slow and hold by 12.3 ps at fast, in 16.3 CPU minutes on two threads. Its power at
800 MHz is 0.564 mW at fast and 0.453 mW at slow, OpenSTA's estimate with its default activity (a
flow estimate), or 0.022 pJ/bit at 25.6 Gb/s. Added to the lane's 0.354 pJ/bit at typical
(schematic, bench ``lane`` at 7180d6c), the receiver takes about 0.38 pJ/bit, against 0.8.

.. image:: img/logic_layout.png

Not measured yet
----------------

The open list ``signoff/pending`` names every row still unmet and every part not built, with its
best figure.
