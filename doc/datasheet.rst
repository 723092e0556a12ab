METRA datasheet
===============

METRA is one 25.6 Gb/s NRZ optical receive lane on the ASAP7 predictive FinFET kit, at 0.7 V ±5 %
and 0 to 110 °C junction. It takes photocurrent from a PIN photodiode through a package trace and
delivers 16 bits at 1.6 GHz to the logic. This issue of the datasheet covers the transistor data
path, the monitor's clock delay, and the model fitted from block runs at each corner. The monitor's
threshold DAC and capture, the AGC sense and the logic are not built yet.

Every figure names the bench and corner that made it and says whether it comes from the schematic
or the model. A bench is run with ``signoff sim signoff/metra.toml BENCH --corner CORNER``; the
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
     - TIA feedback switches, all low for the highest gain
   * - ``cal``
     - in
     - steers the S2D to its calibration pair for offset calibration
   * - ``mph0``, ``mph1``
     - in
     - monitor phase select: the buffered ck0, ck90, ck180 or ck270 for codes 0 to 3
   * - ``mdly0`` .. ``mdly6``
     - in
     - monitor delay, binary, about 0.8 ps a code, 99 ps or more over 127 codes
   * - ``d0`` .. ``d15``, ``ck1g6``
     - out
     - data word and its 1.6 GHz clock; ``d[4j+k]`` is stream bit ``16m+4j+k``, the earliest in ``d0``
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V ±5 %

Lane
----

The lane bench first characterises the blocks at its corner and fits the model, then places the
sampling phase at the model's eye centre. It sends 192 bits of PRBS7 at 100 uApp (zeros at 0 uA,
edges of a quarter UI) from the photodiode through the pad and trace, starting from the pattern's
mean so the slow loops start settled, with 32 UI after the last bit. The bits after the demux are
compared in whole 16-bit words with those sent. Trims, AGC and the monitor's codes are at 0, ``cal``
is low, and the four clock phases come from the bench with 10 ps edges through 50 ohm.

.. list-table:: Bench ``lane``, schematic, with the model's figures from the same run
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
   * - Bit errors / bits compared
     - 0 / 176
     - 0 / 176
     - 0 / 176
     - 0 / at least 127
   * - Eye height at the sampler input (mVppd)
     - 426
     - 185
     - 490
     - at least 60 (slow)
   * - Eye width at the sampler input (UI)
     - 0.851
     - 0.877
     - 0.792
     - at least 0.55 (slow)
   * - Model's eye height on the same bits and phase (mVppd)
     - 500
     - 192
     - 553
     -
   * - Model against transistors, eye height (%)
     - 17.3
     - 4.0
     - 12.8
     - at most 20
   * - Sampling phase against the transistor eye's centre (UI)
     - -0.047
     - -0.022
     - -0.068
     -
   * - Energy per bit (pJ)
     - 0.340
     - 0.296
     - 0.451
     - at most 0.8 (typical)
   * - Largest slow-loop drift over the sent bits (mV)
     - 0.010
     - 0.003
     - 0.021
     - at most 1 (the bench refuses more)
   * - Operating point reached through gmin stepping
     - yes
     - yes
     - yes
     -

Supply power at typical is about 8.7 mW (0.340 pJ/bit at 25.6 Gb/s), with the monitor's clock delay
at about 0.17 mW of it. The model's eye is taller than the transistors' by 4 to 17 %: the
transistor lane shows about twice the model's first post-cursor, which the samplers' kickback and
the precharge-only sampler load of the model's ``.ac`` deck would explain.

.. image:: img/model_eye_overlay_typical.png

Model
-----

The model is a Wiener model. Its linear part is the lane's small-signal pulse response from the
photodiode to the sampler input, taken from one ``.ac`` of the whole lane (clocks held low, so the
samplers load the chain in precharge) by inverse FFT at 32 points a UI. Its static part, the
chain's limiting, comes from a DC sweep of the front end and chain with the slow loops held. Noise is the lane's ``.noise`` figure referred to the input over 20 MHz to 19.2 GHz,
and the clock carries 0.5 ps rms of jitter. Each data sampler's offset and trim step come from the
lane's own mismatch draw. The error rate is an estimate from the model at the best phase and the
worst sampler, with that noise and jitter; a transient run proves no low error rate.

.. list-table:: Bench ``model``, model fitted to the schematic
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
   * - Eye height, noise-free PRBS7 at 100 uApp (mVppd)
     - 501
     - 192
     - 553
     - at least 60
   * - Eye width (UI)
     - 0.878
     - 0.884
     - 0.828
     - at least 0.55
   * - Swing at the sampler input (mVpp)
     - 387
     - 361
     - 386
     -
   * - Input-referred noise assumed, to 19.2 GHz (uArms)
     - 5.18
     - 7.24
     - 4.72
     -
   * - log10 error rate at 100 uApp
     - -12.8
     - -5.3
     - -13.7
     - at most -12 (project row)
   * - Sensitivity at 1e-12 (uApp)
     - 96
     - 175
     - 92
     - at most 60 (stretch)
   * - Transimpedance to the sampler input at DC (kOhm)
     - 5.59
     - 3.34
     - 6.16
     -
   * - Data sampler offsets, lane's draw (mV)
     - -5.8, 5.3, 11.0, -5.0
     - -6.5, 3.9, 11.0, -4.4
     - -5.4, 6.4, 11.3, -5.9
     -
   * - Trim step (mV a code)
     - 2.9
     - 1.0 to 1.1
     - 4.5
     -

At slow the model's error rate at 100 uApp is 1e-5.3, far from 1e-12. The whole lane's noise
referred to the input is 7.24 uArms there, well above the 4.42 uArms of the front end alone
(``noise``), because the chain's noise counts too and because a brick wall at 19.2 GHz keeps noise
that the slow corner's own roll-off removes. With the noise the samplers themselves see, over the
whole band and referred back through the DC gain, the estimate is 1e-7.8. The slow eye would need
about 4.1 uArms for 1e-12. Its attempts are recorded in ``doc/attempts``.

.. image:: img/model_bathtub_slow.png

The transimpedance from the photodiode to the TIA output at AGC codes 0, 1, 3, 7 and 15 is 50.8,
46.8, 43.2, 39.8 and 36.2 dBOhm at typical (``model``), steps of 4.1, 3.6, 3.4 and 3.5 dB.

Front end
---------

.. list-table:: Benches ``tia`` and ``noise``, schematic
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
   * - TIA with S2D, transimpedance (dBOhm)
     - 50.26
     - 49.71
     - 49.86
     - at least 48 (slow)
   * - TIA with S2D, -3 dB bandwidth (GHz)
     - 20.49
     - 16.63
     - 24.00
     - at least 16 (slow)
   * - Same with the TIA's input and RGC wire loads doubled (dBOhm, GHz)
     - 50.26, 20.48
     - 49.71, 16.62
     - 49.86, 23.99
     - at least 48, 16 (slow)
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
     - 8.18
     - 7.20
     - 10.84
     -
   * - Input-referred noise, 20 MHz to 19.2 GHz (uArms)
     - 4.03
     - 4.42
     - 4.18
     - at most 3.5 (stretch)
   * - Noise density at 1 and 10 GHz (pA/sqrt(Hz))
     - 26.7, 28.2
     - 27.5, 29.5
     - 28.7, 29.7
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
S2D's offset pair from CH3's output. The IP's capacitors total 68.3 pF for one lane
(``tests/test_capacitors.py``), wire loads excluded.

.. list-table:: Bench ``loops``, schematic, ``signoff sim`` runs after the reference-pin fix
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
   * - Low-frequency -3 dB corner, photodiode to sampler input (MHz)
     - 0.52
     - 0.22
     - 0.85
     - at most 1
   * - Peaking near it (dB)
     - 0.28
     - 0.37
     - 0.29
     - at most 1
   * - Settled to 1 mV after a light step from dark to 50.4 uA (us)
     - 4.8
     - 10.7
     - 3.1
     - at most 20
   * - Same from dark to 0.5 mA (us)
     - 6.1
     - 13.3
     - 4.0
     - at most 20
   * - Sampler-input DC, dark (mV), and its shift to 0.5 mA mean (mV)
     - -1.32, 0.03
     - 2.73, 0.10
     - -1.65, 0.02
     - shift at most 1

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

Channel
-------

The trace between 25 ohm terminations (``metra/channel.py``, checked by ``tests/test_channel.py``):
2.00 dB at 12.8 GHz, 4.09 dB at 40 GHz, phase delay 80.0 ps at 12.8 GHz, worst return loss
-24.8 dB to 40 GHz. Its transient pulse response agrees with an inverse FFT of its S21 to 0.4 % of
the peak. The photodiode is 150 fF on a 100 fF pad. Neither carries corner spread.

.. image:: img/channel_loss.png

Crossings
---------

Each block's shortest bench, the model and the lane were run once at the crossings of the
specification's ranges (``make crossings``), and ``doc/corners.rst`` gives every result. The lane
is error-free at all four. The TIA's transimpedance misses 48 dBOhm with slow transistors and
passives at 0.85 (45.4) and with fast transistors at 110 °C and 0.665 V (47.6), and the chain's
gain misses 16 dB with slow transistors and passives at 0.85 (14.2). These are listed in
``signoff/pending``.

Not measured yet
----------------

Overload at 1 mApp, offset after trim over mismatch, the monitor's threshold and capture, the AGC
sense and the logic have no run yet, and the noise, loops, model and lane have not been run with the
TIA's wire loads doubled. The open list ``signoff/pending`` names each.
