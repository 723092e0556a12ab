TIA transimpedance, fast transistors hot at low supply, attempt 2
=================================================================

The S2D change of ``crossing_tia_low_passives_3.rst`` (loads ``Rlp_p`` and ``Rlp_n`` 120 to 170 Ω,
``Rcm`` 110 to 80 Ω, offset pair and tail at 0.7 of their fins). Run with ``signoff sim`` on a copy of
the tree with the netlists rebuilt, schematic:

================================  ==========  ==========  ==========  ===========
Figure                            typical     slow        fast        fast, hot,
                                                                      low supply
================================  ==========  ==========  ==========  ===========
Transimpedance (dBOhm)            53.26       52.77       52.84       **50.67**
Bandwidth (GHz)                   20.16       16.40       23.53       20.88
Peaking (dB)                      0.15        0.28        0.00        0.00
Input resistance, dark (Ω)        21.62       25.39       17.73       18.90
S2D fall with ``cal`` high (dB)   70.5        53.2        75.6        49.0
================================  ==========  ==========  ==========  ===========

The transimpedance at this crossing is met with 2.67 dB to spare, at a cost of 0.20 GHz at slow.
The input resistance stays at 18.90 Ω, which the S2D cannot move. It is the same miss as the open
row ``tia_input_resistance`` at the fast corner (17.73 Ω), and we leave it with that row. The same
change with the chain's (``crossing_amp_low_passives_3.rst``) gives 50.69 dBOhm here.
