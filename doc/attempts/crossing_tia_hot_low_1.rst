TIA transimpedance, fast transistors hot at low supply, attempt 1
=================================================================

With fast transistors at 110 °C and 0.665 V and the passives at 0.85, the ``tia`` bench gives
47.66 dBOhm against 48 and an input resistance of 18.90 Ω against 20 to 30 (``signoff sim
signoff/metra.toml tia --corner fast --at temp=110 --at vdd=0.665``, schematic). The fast corner, with
the same resistors, gives 49.86 dBOhm and 17.73 Ω.

Where the gain goes
-------------------

The resistors are the same as at the fast corner, so the 2.20 dB is all in the transistors (figures
in the table of ``crossing_tia_low_passives_1.rst``):

- 0.64 dB is the signal half. The inverter's gm falls from 65.0 to 48.2 mS with the heat and the
  lower supply, and its gain from 10.4 to 7.6, so the signal half keeps 0.820 of RF instead of 0.883.
- 1.56 dB is the S2D. Its pair sits near weak inversion, where gm/I goes as one over the absolute
  temperature: gm/I falls from 19.7 to 15.3 per volt. The core raises the tail only from 861 to
  944 µA, so the pair's gm falls from 7.94 to 6.70 mS and the S2D's gain from 0.81 to 0.68.

The core's own gm·R falls from 0.943 to 0.858. Unlike the low-passives crossing, nothing here is
fixed by the resistor's value, so the row is within reach: a bias current that rises with
temperature, or more S2D gain at every corner, gives the 0.34 dB. The input resistance has the cause
that ``tia_input_resistance_fast.rst`` records for the fast corner (the input device's gm over the
booster's gain), and none of the attempts below moves it inside 20 Ω.

Attempt 1 (constant-gm core in weak inversion)
----------------------------------------------

The core of ``crossing_tia_low_passives_1.rst`` attempt 1 (NMOS pair of 160 and 640 fins, R_gm
300 Ω, a third PMOS copy into the old ``ngm`` diode), whose current is proportional to absolute
temperature over R. Run on the ``tia`` deck as signoff wrote it, with ``gm_bias`` replaced,
schematic:

================================  =========  =========  =========  ===========
Figure                            slow       fast       typical    fast, hot,
                                                                   low supply
================================  =========  =========  =========  ===========
Transimpedance (dBOhm)            50.05      50.18      50.66      **48.12**
Bandwidth (GHz)                   16.26      24.15      20.32      21.12
Peaking (dB)                      0.26       0.01       0.16       0.00
Input resistance, dark (Ω)        26.81      17.73      22.19      19.24
================================  =========  =========  =========  ===========

The crossing is met by 0.12 dB and its input resistance rises to 19.24 Ω. At slow, though, the
bandwidth falls from 16.60 to 16.26 GHz, which halves the margin of the locked bandwidth row (we did
not split that loss by device). The core also
biases the chain, which loses 0.9 dB at slow (19.08 against 19.99 dB on the ``amp`` deck), and it
would move every mirror of the lane. Not kept, because attempt 2 meets the row at lower cost.
