Input-referred noise
====================

The design targets are 2.5 uArms at slow (the specification's stretch row is 3.5 uArms) and an
eye at the sampler input of at least 0.6 of the swing. Figures are from the ``noise`` bench
(schematic, photodiode and pad through the front end into CH1). The first versions of the bench
swept 20 points a decade, whose last point below 19.2 GHz is 17.8 GHz, and so read about 7 % low.
The figures of attempts 1 and 2, and the first of attempt 3, are from that band. The bench now
integrates on a linear grid from 20 MHz to exactly 19.2 GHz.

Attempt 1 (bandwidth first)
  The design that first met 16 GHz at slow with the junctions: sink 292 fins, input device 316,
  booster 180, load 340, RF 270 ohm. 5.8 uArms at slow, with the sink (17 %), booster (16 %),
  load (12 %) and booster diode (10 %) the largest shares.

Attempt 2 (noise-weighted sizing)
  Sizes swept at slow for the least noise with 16.7 GHz, 48.9 dBOhm and at most 0.7 dB of peaking
  held. RF went to 390 ohm and the S2D gain down, the inverter wider. 4.49 uArms at slow,
  4.02 at typical, 4.23 at fast. Sink 22 % and load 17 %.

Attempt 3 (smaller sink and load, larger booster)
  The sink drops to 140 fins and the load to 164, so the input device carries 0.65 to 0.74 mA.
  The booster grows to 740 fins in weak inversion (0.9 to 1.4 mA), and RF goes to 510 ohm with
  the S2D gain lowered to match. 3.76 uArms at slow, 3.30 at typical, 3.39 at fast. A last trim
  of the booster's diode and source (224 and 32 fins) brought the peaking at slow and 0 C under
  1 dB and the input resistance up by about 1.5 ohm. On the full band to 19.2 GHz, and with the
  mean-current loop as it now stands, this gives 4.14 uArms at slow, 3.65 at typical and 3.73 at
  fast (24.2, 23.0 and 24.7 pA/sqrt(Hz) at 1 GHz). The bandwidth at slow is 16.7 GHz.

What limits it
  The two bias current sources that touch the signal (the sink on the input, 18 % at slow, and the
  load on the shunt stage's input, 14 %) carry the input device's current through about 0.19 V
  and 0.27 V of headroom at 0.665 V. Their noise current is at least about 4kT times the current
  over that headroom, whatever their size, and the current cannot fall further because the input
  device must still give 20 to 30 ohm with the booster gain near 2.2. Less current means a higher
  input resistance, which costs bandwidth at slow. The booster (12 %) and the input device (10 %)
  follow, and their share rises above 10 GHz with the input's capacitance (250 fF of photodiode
  and pad and about 80 fF of devices). RF at 510 ohm is 6 %, and the mean-current loop's devices
  on the input about 10 %. Reaching 2.5 uArms needs a higher supply for the RGC or a topology
  without a bias source on the input node.
