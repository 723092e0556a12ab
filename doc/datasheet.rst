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

DATASHEET_LANE

Blocks
------

DATASHEET_BLOCKS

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
