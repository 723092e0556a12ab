Chain gain, slow transistors with low passives, attempt 3
=========================================================

Part of the gain was taken from wider pairs, which work at a lower current density and so a higher
gm/I, and part from the loads, so that the Q rises less than in attempt 2. The change, proposed and
not made:

- ``cells/ch_stage.sch``: ``N1`` and ``N2`` from 36 to 38 fins, ``N4`` and ``N5`` from 48 to 50 fins
  (each times ``scale``), ``R1`` and ``R2`` from 950 to 990, ``R3`` and ``R4`` from 800 to 835 (each
  over ``scale``). Tails and feedback pair are unchanged.
- ``cells/s2d.sch``: the offset pair ``Nop`` and ``Non`` from 40 to 32 fins and its tail ``Notail``
  from 20 to 16. The chain gains 1.8 dB at fast, and with the offset pair unchanged the DCOC's loop
  gain rises with it, so the lane's low-frequency corner at fast went from 0.894 to 0.970 MHz
  against 1 MHz, and the ``loops`` bench then lost its transient operating point at fast. The
  smaller pair restores the loop gain.

Run with ``signoff sim`` on a copy of the tree with the netlists rebuilt, schematic:

=========================  ==========  ==========  ==========  ==========  ===========  ===========
Figure                     typical     slow        fast        slow, low   fast, high   Row
                                                               passives    passives
=========================  ==========  ==========  ==========  ==========  ===========  ===========
Gain (dB)                  25.67       21.99       27.04       **16.42**   28.86        at least 16
Bandwidth (GHz)            34.19       24.91       42.49       26.48       36.62        at least 22
CH1 bandwidth (GHz)        47.52       37.27       57.20       42.42       47.61        at least 36
CH2, CH3 bandwidth (GHz)   48.86,      38.19,      58.89,      43.20,      49.33,       at least 36
                           51.55       40.29       61.91       46.12       50.44
Largest peaking (dB)       0.00        0.00        0.01        0.00        0.08         at most 0.1
Output level (V)           0.483       0.428       0.522       0.446       0.544
=========================  ==========  ==========  ==========  ==========  ===========  ===========

Before the change: 23.81, 19.99, 25.27, 14.03 and 27.34 dB, CH1 at 38.93 GHz at slow, peaking
0.04 dB with fast transistors and high passives. The other crossings stay met (23.12 dB with fast
transistors at 110 °C and 0.665 V, 24.85 dB with slow transistors at 0 °C).

The crossing is met with 0.42 dB to spare, CH1 keeps 1.27 GHz over its row at slow (2.93 GHz
before), and the peaking stays under 0.1 dB at every case run. On the same copy:

- ``tia`` at slow: 49.79 dBOhm and 16.61 GHz, at fast 17.73 Ω of input resistance, unchanged, since
  CH1's wider input adds little to the S2D's load.
- ``loops`` at fast: corner 0.875 MHz, peaking 0.31 dB, settling 3.08 and 4.07 µs, DC shift 0.034 mV.
- ``overload`` at slow, on the logic's AGC code 1111: eye width 0.817 UI, input resistance 26.75 and
  21.43 Ω. The lane's operating point in its characterisation was found by dynamic gmin stepping.

The offset pair's range at the S2D output falls to 0.8 of today's. The ``offset`` bench, the lane and
the model were not run on this change, and the chain's output at slow sits 9 mV lower (0.428 V),
which the samplers see in the lane only.

With the S2D change as well
---------------------------

With the S2D change of ``crossing_tia_low_passives_3.rst`` the offset pair must fall by both factors
(0.7 for the S2D's loads and 0.8 for the chain). At 0.55 of its fins (22 and 11) the ``loops`` bench
lost its transient operating point at fast, and at 0.6 (``Nop`` and ``Non`` 24, ``Notail`` 12) it
ran. The combined change is then ``Rlp_p`` and ``Rlp_n`` 170, ``Rcm`` 80, ``Nop`` and ``Non`` 24,
``Notail`` 12 in ``cells/s2d.sch``, with the ``ch_stage`` change above. On that copy:

=====================================  ==========  ==========  ==========  ==========  ===========
Figure                                 typical     slow        fast        slow, low   fast, hot,
                                                                           passives    low supply
=====================================  ==========  ==========  ==========  ==========  ===========
TIA transimpedance (dBOhm)             53.27       52.78       52.85       **48.47**   **50.69**
TIA bandwidth (GHz)                    20.17       16.41       23.55       19.36       20.89
TIA bandwidth, doubled wires (GHz)     20.16       16.40       23.53       19.34       20.88
TIA peaking (dB)                       0.15        0.28        0.00        0.61        0.00
TIA input resistance, dark (Ω)         21.62       25.39       17.73       20.29       18.90
S2D fall with ``cal`` high (dB)        70.5        53.2        75.6        54.3        49.0
Chain gain (dB)                                    21.87       27.00       **16.33**
CH1 bandwidth (GHz)                                37.21       57.18       42.40
=====================================  ==========  ==========  ==========  ==========  ===========

With fast transistors and high passives the chain's largest peaking is 0.08 dB. The ``loops`` bench
gives, at fast, a corner of 0.871 MHz, 0.31 dB of peaking, settling in 3.23 and 4.35 µs and a DC
shift of 0.050 mV, and at typical 0.538 MHz, 0.30 dB, 4.96 and 6.12 µs and 0.062 mV.
The noise at slow is 4.35 µArms (4.41 before, ``noise`` bench).

The ``overload`` bench at slow did not finish on this copy. The lane's operating point in its
characterisation failed dynamic and true gmin stepping and then source stepping, and ngspice went on
stepping without a result: the first run was stopped by signoff's 15-minute limit, and a second, given
30 minutes in the copy's bench file, was stopped by us after 19 CPU minutes in that operating point.
Each change alone passed the same bench.

With the offset pair at 0.7 of its fins instead (``Nop`` and ``Non`` 28, ``Notail`` 14, the rest the
same) the ``overload`` bench at slow ran (eye width 0.821 UI, input resistance 26.75 and 21.43 Ω), but
the ``loops`` bench at fast gave a corner of 0.941 MHz and 0.37 dB of peaking and then lost its
transient operating point. The lane and model benches start from the same characterisation as the
overload bench, so the combined change is not ready until the operating points of the lane and of
the loops bench converge without this luck (the open item ``operating-point``).
