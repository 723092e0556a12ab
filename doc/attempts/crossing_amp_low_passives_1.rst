Chain gain, slow transistors with low passives, attempt 1
=========================================================

With slow transistors at 110 °C and 0.665 V and the passives at 0.85, the ``amp`` bench gives
14.03 dB against 16 (``signoff sim signoff/metra.toml amp --corner slow --at res_scale=0.85 --at
cap_scale=0.85``, schematic). The slow corner gives 19.99 dB, 25.56 GHz and 38.93 GHz for CH1.

Where the gain goes
-------------------

Every stage loses the same 2.0 dB (gain 2.155 at slow, 1.714 here). From the bench's operating point
in CH1:

=============================  ==========  ==========  =======
Figure                         slow        slow, low   Ratio
                                           passives
=============================  ==========  ==========  =======
Core current (``gm_bias``)     205 µA      279 µA      1.36
Core gm·R                      0.789       0.625       0.79
Tail (N3)                      347 µA      438 µA      1.26
Tail drain voltage             0.186 V     0.173 V
Input pair gm (N1)             1.888 mS    2.080 mS    1.10
Input pair gm/I                10.8 /V     9.4 /V
Second pair gm (N4)            2.591 mS    2.831 mS    1.09
Feedback pair gm (N7)          0.408 mS    0.452 mS    1.11
gm·R, input pair and R1        2.06        1.68        0.82
gm·R, second pair and R3       2.38        1.93        0.81
=============================  ==========  ==========  =======

The core does raise its current as one over R (1.36 against 1.35), and the tails follow less well
(1.26) because they leave saturation: ``ngm`` rises to 0.476 V while the pair's source sits at
0.173 V. The pairs themselves stay saturated, with 0.28 V across CH1's input pair. The loss is in
the pairs' gm, which rises only 1.10 times for 1.26 times the current. With the stage's gain near
gm1·R1·gm4·R3 / (1 + gmf·R1·gm4·R3), the measured gm values give 2.38 and 1.90, the same 2.0 dB
fall as the bench.

A DC sweep of one 36-fin ``nmos_slvt`` at the slow model and 110 °C, 0.28 V across it, shows that its
gm peaks at 2.39 mS near 455 µA and falls beyond. Holding the slow corner's gm·R at this crossing
would take 2.55 mS, so no bias current can track the resistor here with the pairs at their present
size. The likely cause named with the finding (higher tail currents short of headroom) is therefore
a small part of the loss: had the tails carried the core's full 1.36, the pairs' slope (gm rising as
the current to the power 0.41) would give back about 0.3 dB of the 2.0 dB a stage. The row is not out of reach, because 16 dB needs only
1.85 a stage: gain can be bought at every corner from the slow corner's bandwidth margin (38.93 GHz
against 36 for CH1).

Attempt 1 (core that tracks harder)
-----------------------------------

Two cores were run on the ``amp`` deck as signoff wrote it, with ``gm_bias`` replaced, schematic. In
both the core's NMOS pair is new and a third PMOS copy feeds the old 20-fin diode for ``ngm``, so the
chain's mirrors are unchanged:

- Weak inversion: NMOS pair of 160 and 640 fins (ratio 4), R_gm 250 Ω. Current near one over R,
  and proportional to absolute temperature.
- Stacked: each core device two in series (42 nm of channel, closer to square law), R_gm 245 Ω,
  which aims at a current near one over R squared.

=========================  ============  ============  ============  ============
Figure                     as built      weak          stacked       Row
                                         inversion
=========================  ============  ============  ============  ============
Crossing, gain             14.03 dB      13.97 dB      14.76 dB      at least 16
Slow, gain                 19.99 dB      20.15 dB      20.91 dB      at least 16
Slow, bandwidth            25.56 GHz     25.44 GHz     27.13 GHz     at least 22
Slow, CH1 bandwidth        38.93 GHz     38.96 GHz     40.31 GHz     at least 36
Fast, gain                 25.27 dB      25.78 dB      12.59 dB
Fast, largest peaking      0.00 dB       0.00 dB       0.00 dB       at most 0.1
Typical, chain power       2.45 mW       2.47 mW       3.63 mW
=========================  ============  ============  ============  ============

The weak-inversion core changes nothing at the crossing, as the device curve predicts. The stacked
core gains 0.7 dB there, but at fast its current runs far above the design's (4.95 mW against
2.96 mW) and the gain collapses to 12.59 dB, and it draws 48 % more at typical. Not kept.
