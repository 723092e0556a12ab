METRA datasheet (first cut)
===========================

METRA is one 25.6 Gb/s NRZ optical receive lane on the ASAP7 predictive FinFET kit, at 0.7 V ±5 %
and 0 to 110 °C junction. It takes photocurrent from a PIN photodiode through a package trace and
delivers 16 bits at 1.6 GHz to the logic. This first cut covers the transistor data path. The
monitor sampler and its delayed clock, the AGC sense, the logic and the fitted model are not built
yet, and the figures below are all from the schematic.

Every figure names the bench and corner that made it. A bench is run with
``signoff sim signoff/metra.toml BENCH --corner CORNER``. Schematic means transistors with the
kit's models, an estimated 0.15 fF wire load on every net of every leaf cell, the corner's resistor
and capacitor spread, and one fixed mismatch draw.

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
   * - ``d0`` .. ``d15``, ``ck1g6``
     - out
     - data word and its 1.6 GHz clock; ``d[4j+k]`` is stream bit ``16m+4j+k``, the earliest in ``d0``
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V ±5 %

The monitor's ports (``thr``, ``mph``, ``mdly``, ``m``), the AGC sense (``dsel``, ``det``) are not
built yet.

Lane
----

The lane bench sends 192 bits of PRBS7 at 100 uApp (zeros at 0 uA, edges of a quarter UI) from
the photodiode through the pad and trace, starting from the pattern's mean so the slow loops start
settled, with 32 UI after the last bit. The bits after the demux are compared in whole 16-bit words
with those sent. Trims and AGC are at code 0, ``cal`` is low, and the four clock phases come from
the bench with 10 ps edges through 50 ohm, placed from the lane's own pulse response.

.. list-table:: Lane bench, whole sign-off run, schematic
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
     - 472
     - 184
     - 490
     - at least 60 (slow)
   * - Eye width at the sampler input (UI)
     - 0.869
     - 0.833
     - 0.854
     - at least 0.55 (slow)
   * - Energy per bit (pJ)
     - 0.260
     - 0.223
     - 0.307
     - at most 0.8 (typical)
   * - Photodiode to sampler input, pulse centre (ps)
     - 112.5
     - 114.0
     - 109.1
     -
   * - Largest slow-loop drift over the sent bits (mV)
     - 0.006
     - 0.003
     - 0.008
     - at most 1 (the bench refuses more)

Supply power at typical is about 6.7 mW (0.260 pJ/bit at 25.6 Gb/s), against the plan's 15.8 mW.
The monitor sampler is present as a load only, and the monitor clock, AGC sense and logic draw
nothing yet.

.. image:: img/lane_eye_typical.png

Blocks
------

.. list-table:: Block benches, whole sign-off run, schematic, worst corner
   :header-rows: 1

   * - Block and figure
     - Value
     - Corner
     - Limit
   * - TIA with S2D, transimpedance (``tia``)
     - 50.06 dBOhm
     - slow
     - at least 48
   * - TIA with S2D, -3 dB bandwidth (``tia``)
     - 20.9 GHz
     - slow
     - at least 16
   * - Same two with the TIA's input and RGC wire loads doubled (``tia``)
     - 50.06 dBOhm, 20.8 GHz
     - slow
     - at least 48, 16
   * - TIA input resistance, dark and 0.5 mA mean (``tia``)
     - 29.3, 29.0 ohm
     - slow
     - 20 to 30
   * - S2D fall for photocurrent with ``cal`` high, 0.5 mA mean (``tia``)
     - 48.6 dB
     - slow
     - at least 48
   * - Cherry-Hooper chain, gain (``amp``)
     - 21.4 dB
     - slow
     - at least 16
   * - Cherry-Hooper chain, -3 dB bandwidth (``amp``)
     - 27.8 GHz
     - slow
     - at least 22
   * - Stage bandwidth with its real load, CH1, CH2, CH3 (``amp``)
     - 46.1, 48.6, 55.6 GHz
     - slow
     - at least 36
   * - Stage peaking (``amp``)
     - 0 dB
     - every corner
     - at most 0.1
   * - Sampler decision at 5 mV (``sampler``)
     - 30.7 ps
     - slow
     - at most 40
   * - Trim range at codes +31 and -32 (``sampler``)
     - 56.7, 57.5 mV
     - slow
     - at least 45
   * - Demux setup and hold slack, every flop (``demux``)
     - 41.1, 23.5 ps
     - slow
     - at least 20

The TIA's input resistance is 20.6 ohm at typical and 18.2 ohm at fast (``tia`` bench run with
``--corner typical,fast``), outside the plan's ±20 % there; the specification's row holds it at
slow only. The mean trim step is 1.8 mV at slow and 2.5 mV at fast (``sampler``), above the plan's
1.5 mV, so that the range holds at slow.

Channel
-------

The trace between 25 ohm terminations (``metra/channel.py``, checked by ``tests/test_channel.py``):
2.00 dB at 12.8 GHz, 4.09 dB at 40 GHz, phase delay 80.0 ps at 12.8 GHz, worst return loss
-24.8 dB to 40 GHz. Its transient pulse response agrees with an inverse FFT of its S21 to 0.4 % of
the peak. The photodiode is 150 fF on a 100 fF pad. Neither carries corner spread.

.. image:: img/channel_loss.png

Not measured yet
----------------

Noise, sensitivity, overload at 1 mApp, offset after trim over mismatch, the monitor delay, and the
model's agreement with the transistors have no run yet. The open list ``signoff/pending`` names
each.
