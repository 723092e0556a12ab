TIA transimpedance, slow transistors with low passives, attempt 3
=================================================================

The S2D's output pole sits well above the signal half's, so its load buys gain at far less cost in
bandwidth than RF does (attempt 2). In ``cells/s2d.sch`` the loads ``Rlp_p`` and ``Rlp_n`` were raised
from 120 to 170 Ω and the common drop ``Rcm`` lowered from 110 to 80 Ω, which keeps the output level
for CH1. The offset pair and its tail were cut to 0.7 of their fins (``Nop`` and ``Non`` 40 to 28,
``Notail`` 20 to 14), so that the DCOC sees the same gain from its drive to the S2D output and the
loops keep their corner. Run with ``signoff sim`` on a copy of the tree with the netlists rebuilt,
schematic:

================================  ==========  ==========  ==========  ==========  ==========
Figure                            typical     slow        fast        slow, low   fast, hot,
                                                                      passives    low supply
================================  ==========  ==========  ==========  ==========  ==========
Transimpedance (dBOhm)            53.26       52.77       52.84       **48.46**   **50.67**
Bandwidth (GHz)                   20.16       16.40       23.53       19.35       20.88
Bandwidth, doubled wires (GHz)    20.15       16.39       23.52       19.34       20.87
Peaking (dB)                      0.15        0.28        0.00        0.61        0.00
Input resistance, dark (Ω)        21.62       25.39       17.73       20.29       18.90
Input resistance, 0.5 mA (Ω)      21.54       25.20       17.70       20.19       18.83
S2D fall with ``cal`` high (dB)   70.5        53.2        75.6        54.3        49.0
================================  ==========  ==========  ==========  ==========  ==========

Before the change the same runs gave 50.27, 49.76, 49.86, 45.45 and 47.66 dBOhm, and 20.45, 16.60,
23.96, 19.50 and 21.18 GHz. The change costs 0.20 GHz at slow (16.40 against 16) and moves no other
locked row of the bench. The input resistance at fast (17.73 Ω) is the open row
``tia_input_resistance`` and is unchanged.

Both TIA crossings are met (this one and fast transistors at 110 °C and 0.665 V). The benches that
the S2D's gain reaches were run on the same copy:

- ``loops`` at fast: corner 0.873 MHz, peaking 0.31 dB, settling 3.15 and 4.18 µs, DC shift
  0.039 mV (0.894 MHz, 0.33 dB, 2.91 and 3.66 µs and 0.026 mV before).
- ``overload`` at slow, on the logic's AGC code 1111: eye width 0.821 UI, input resistance 26.75 and
  21.43 Ω (0.817 UI, 26.8 and 21.4 Ω in the datasheet).

The loops at typical and slow, the noise, offset, lane and model benches were not run on this change.
Note that the S2D then gives 3 dB more signal to CH1, so the chain limits earlier and every lane
figure moves. The change is proposed, not made. Together with the chain's change
(``crossing_amp_low_passives_3.rst``) the offset pair must be cut further, and there the operating
points of the overload and loops benches did not both converge.
