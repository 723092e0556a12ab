TIA input resistance at fast
============================

The plan asks for 25 ohm ±20 % at every corner, dark and at 0.5 mA mean. The ``tia`` bench
(schematic) now gives 25.4, 21.6 and 17.8 ohm dark at slow, typical and fast (25.3, 21.6 and
17.7 ohm at 0.5 mA mean), so the fast corner is missed.

Attempt 1 (front end, first cut)
  Booster with a current-source load. Spread 9 to 32 ohm, because the load left saturation at slow.
  Replaced by a diode load with a small source: 29.2, 20.5 and 18.2 ohm at slow, typical and fast.

Attempt 2 (sizing sweep)
  Booster source 6 to 24 fins, input device 120 to 300 fins, booster 80 to 160 fins, sink and load
  up to 460 fins, each at the three corners. The slow-to-fast ratio stayed between 1.60 and 1.66,
  against the 1.5 that a 20 to 30 ohm window allows. The input device's transconductance spans
  11.9 to 20.3 mS from slow to fast while the booster gain stays at 1.7 to 2.0.

Attempt 3 (constant-gm bias)
  The sink, load and S2D now mirror ``gm_bias``. The slow-to-fast ratio fell to 1.43 (25.4 and
  17.8 ohm), inside the 1.5 window, but with no room left around 25 ohm. Centring the window
  (about 29 ohm at slow and 20.5 ohm at fast, with a smaller input device) costs about 1 GHz at
  slow in our sweeps, and the bandwidth row (16.7 GHz at slow now) then fails.

What limits it
  The input device runs in weak inversion, so its transconductance goes as its current over the
  thermal voltage. The locked corners pair hot devices with high resistors (slow) and cold devices
  with low resistors (fast). A constant-gm bias holds the current times R, so both effects move the
  input resistance the same way: 0.65 to 0.74 mA in the input device gives 12.7 mS at slow and
  19.0 mS at fast, with the booster gain near 2.2 at all three (operating points of the design
  before its last booster trim, which moved each corner by about 1.5 ohm). Holding 20 to 30 ohm at every
  corner with margin needs a current that rises with temperature but not with R, which the 50 uA
  reference and the kit's resistors cannot give, or a lower input capacitance, so that the slow
  corner keeps 16 GHz at 29 ohm.
