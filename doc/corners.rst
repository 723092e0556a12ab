Crossed corners
===============

The locked corners pair slow transistors with a hot junction, low supply and high passives, and fast
transistors with a cold junction, high supply and low passives. The specification's ranges allow
other combinations, so each block's shortest bench, the model and the lane were run once at four
crossings, outside CI, with ``make -j4 crossings``:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Junction
     - Supply
     - Passives
   * - ``slow_cold``
     - slow
     - 0 °C
     - 0.665 V
     - +15 %
   * - ``fast_hot_low``
     - fast
     - 110 °C
     - 0.665 V
     - -15 %
   * - ``slow_low_passives``
     - slow
     - 110 °C
     - 0.665 V
     - -15 %
   * - ``fast_high_passives``
     - fast
     - 0 °C
     - 0.735 V
     - +15 %

Every figure is from the schematic, or from the model fitted to it at the same crossing.

Lane
----

The lane carries PRBS7 at 100 uApp without an error at all four crossings, 176 bits compared each.

.. list-table:: Bench ``lane``
   :header-rows: 1

   * - Figure
     - ``slow_cold``
     - ``fast_hot_low``
     - ``slow_low_passives``
     - ``fast_high_passives``
   * - Bit errors / bits compared
     - 0 / 176
     - 0 / 176
     - 0 / 176
     - 0 / 176
   * - Eye height at the sampler input (mVppd)
     - 303
     - 210
     - 62
     - 653
   * - Eye width (UI)
     - 0.809
     - 0.838
     - 0.839
     - 0.864
   * - Model against transistor eye height (%)
     - 13.2
     - 4.5
     - 2.7
     - 7.6
   * - Sampling phase against the eye's centre (UI)
     - -0.051
     - -0.021
     - -0.017
     - -0.144
   * - Energy per bit (pJ)
     - 0.228
     - 0.430
     - 0.344
     - 0.387
   * - Model's log10 error rate at 100 uApp
     - -6.8
     - -8.3
     - -3.5
     - -17.0

Blocks
------

.. list-table:: Block benches at the crossings, schematic
   :header-rows: 1

   * - Figure (bench)
     - ``slow_cold``
     - ``fast_hot_low``
     - ``slow_low_passives``
     - ``fast_high_passives``
   * - TIA with S2D, transimpedance, dBOhm (``tia``)
     - 50.6
     - **47.6**
     - **45.4**
     - 53.7
   * - TIA with S2D, bandwidth, GHz (``tia``)
     - 16.9
     - 21.2
     - 19.5
     - 17.3
   * - Transimpedance peaking, dB (``tia``)
     - 0.89
     - 0.01
     - 0.64
     - 0.00
   * - Input resistance, dark, ohm (``tia``)
     - 26.5
     - **18.9**
     - 20.3
     - 24.4
   * - S2D fall with ``cal`` high, dB (``tia``)
     - 75.3
     - 49.0
     - 54.3
     - 74.1
   * - Input noise to 19.2 GHz, uArms (``noise``)
     - 3.94
     - 4.87
     - 4.73
     - 3.99
   * - Chain gain, dB (``amp``)
     - 23.6
     - 21.7
     - **14.2**
     - 28.7
   * - Chain bandwidth, GHz (``amp``)
     - 28.5
     - 33.8
     - 27.3
     - 35.1
   * - Lane's low-frequency corner, MHz (``loops``)
     - 0.41
     - 0.41
     - 0.22
     - 0.81
   * - Settling after a step to 0.5 mA, us (``loops``)
     - 8.3
     - 6.9
     - 14.7
     - 4.6
   * - Sampler decision at 5 mV, ps (``sampler``)
     - 34.2
     - 26.4
     - 36.1
     - 22.8
   * - Trim range, +31 and -32, mV (``sampler``)
     - 70.4, 70.2
     - 115.6, 116.6
     - 52.9, 52.3
     - 132.4, 134.4
   * - Demux setup and hold slack, ps (``demux``)
     - 31.0, 33.6
     - 43.7, 34.1
     - 31.1, 29.5
     - 46.8, 35.0
   * - Monitor delay span, ps, and largest step, ps (``delay``)
     - 107.0, 1.29
     - 116.2, 1.33
     - 122.8, 1.75
     - 99.5, 1.00

Figures in bold miss a row that holds at the locked corners.

What failed
-----------

Nothing stopped working: every bench ran and found its operating point at every crossing, and the
lane carried PRBS7 without an error at each. These rows are missed:

- TIA transimpedance: 45.4 dBOhm with slow transistors and passives at 0.85, and 47.6 dBOhm with
  fast transistors at 110 °C and 0.665 V, against 48. The transimpedance follows the feedback
  resistor's absolute value, so passives at 0.85 take 1.4 dB off directly; the rest of each loss
  has not been analysed yet. The locked corners cannot reach either case. Listed as ``crossing-tia-low-passives`` and
  ``crossing-tia-hot-low``.
- Chain gain: 14.2 dB with slow transistors and passives at 0.85, against 16 (20.3 dB at the slow
  corner). With its resistor 15 % low the constant-gm core raises every tail's current, which at
  0.665 V likely leaves the pairs short of headroom, so that gm times R no longer holds; this has
  not been confirmed by a run yet. Listed as ``crossing-amp-low-passives``.
- TIA input resistance: 18.9 ohm with fast transistors at 110 °C and 0.665 V, the same cause as at
  the fast corner (listed as ``tia_input_resistance``).
- The model's error rate at 100 uApp: 1e-6.8 at ``slow_cold``, 1e-8.3 at ``fast_hot_low`` and
  1e-3.5 at ``slow_low_passives``, against 1e-12, as at the slow corner (listed as
  ``model_error_rate``). The lane's eye at ``slow_low_passives`` is 62 mVppd, just over the 60 mVppd
  that the slow corner's row asks.

The stretch rows (noise and sensitivity) miss at every crossing, as at the locked corners. The runs
took about 75 minutes of wall time on eight cores shared with a whole sign-off run.

Every row
---------

.. include:: corners_results.rst
