TIA transimpedance, slow transistors with low passives, attempt 1
=================================================================

With slow transistors at 110 °C and 0.665 V and every resistor and capacitor at 0.85, the ``tia``
bench gives 45.45 dBOhm against 48 (``signoff sim signoff/metra.toml tia --corner slow --at
res_scale=0.85 --at cap_scale=0.85``, schematic). The slow corner gives 49.76 dBOhm and 16.60 GHz
on the same design.

Where the gain goes
-------------------

We split the transimpedance at 100 MHz into the signal half (``sig`` against the photocurrent) and
the S2D (its differential output against ``sig``), from the bench's operating point and an AC point
at each case:

=========================  ==========  ==========  ==========  ==========
Figure                     slow        slow, low   fast        fast, hot,
                                       passives                low supply
=========================  ==========  ==========  ==========  ==========
Feedback resistor          586.5 Ω     433.5 Ω     433.5 Ω     433.5 Ω
Signal half                481.7 Ω     340.3 Ω     382.7 Ω     355.6 Ω
Signal half over RF        0.821       0.785       0.883       0.820
Inverter gm, both devices  29.9 mS     29.9 mS     65.0 mS     48.2 mS
Inverter gain (out/x)      7.60        6.31        10.42       7.58
S2D tail                   665 µA      895 µA      861 µA      944 µA
S2D pair gm (signal side)  4.64 mS     5.43 mS     7.94 mS     6.70 mS
S2D pair gm/I              14.9 /V     12.8 /V     19.7 /V     15.3 /V
S2D gain                   0.639       0.550       0.814       0.680
Constant-gm core, gm·R     0.789       0.625       0.943       0.858
Transimpedance             49.76 dBΩ   45.45 dBΩ   49.86 dBΩ   47.66 dBΩ
=========================  ==========  ==========  ==========  ==========

From the slow corner to this crossing the 4.31 dB splits as follows:

- 2.63 dB is the feedback resistor's absolute value (1.15 against 0.85).
- 0.39 dB is the signal half's loop. The inverter is self-biased through RF, so its gm stays at
  29.9 mS, but the lower RF loads its output harder (2.31 mS against 1.71 mS beside 2.0 mS of its own
  gds) and its gain falls from 7.6 to 6.3.
- 1.29 dB is the S2D. The constant-gm core raises the tail by 1.35 times, as the resistor asks,
  but the pair's gm rises only 1.17 times because its gm/I falls with the current, so gm times the
  load resistor falls from 0.64 to 0.55. The core itself holds gm·R no better (0.789 against 0.625),
  because its devices are short-channel and far from square law.

Out of reach by tracking alone
------------------------------

If every gm followed the resistor exactly, the signal half would keep 0.821 of RF and the S2D 0.639,
and this crossing would give 433.5 × 0.821 × 0.639 = 227 Ω, or 47.1 dBOhm. The feedback resistor's
absolute value therefore takes the row out of reach for any bias that only tracks the passives:
2.63 dB of resistor spread sits on a slow-corner margin of 1.76 dB. The row can be met here only
with more gain at every corner, and the question is which gain costs least of the slow corner's
bandwidth (16.60 GHz against 16). Attempts 2 and 3 answer that.

Attempt 1 (constant-gm core in weak inversion)
----------------------------------------------

The core's NMOS pair was widened eight times (160 and 640 fins, ratio 4), so that it works in weak
inversion where gm·R is ln 4 whatever the current density, and a third PMOS copy feeds the old
20-fin diode for ``ngm``, so every mirror keeps its device. R_gm was set to 300 Ω, which puts the
input resistance at fast back at 17.73 Ω. Run on the ``tia`` deck as signoff wrote it, with
``gm_bias`` replaced, schematic:

================================  =========  =========  =========  =========
Figure                            slow       slow, low  fast       typical
                                             passives
================================  =========  =========  =========  =========
Transimpedance (dBOhm)            50.05      45.42      50.18      50.66
Bandwidth (GHz)                   16.26      19.03      24.15      20.32
Peaking (dB)                      0.26       0.56       0.01       0.16
Input resistance, dark (Ω)        26.81      22.17      17.73      22.19
================================  =========  =========  =========  =========

The crossing does not move (45.42 dBOhm). A weak-inversion core makes its current proportional to
absolute temperature over R, which helps the hot cases against the cold ones, but nothing that the
core can do gives back the 2.63 dB of RF, and the S2D pair stays in moderate inversion. Not kept.
