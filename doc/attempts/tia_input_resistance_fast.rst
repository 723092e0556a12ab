TIA input resistance at fast
============================

The plan asks for 25 ohm ±20 % at every corner. The specification's row holds it at slow only,
where it is met (29.3 ohm dark, 29.0 ohm at 0.5 mA mean, ``tia`` bench, schematic). At typical it is
20.6 ohm and at fast 18.2 ohm (-27 %), from the same bench.

Attempt 1 (front end, first cut)
  Booster with a current-source load. Spread 9 to 32 ohm, because the load left saturation at slow.
  Replaced by a diode load with a small source: 29.2, 20.5 and 18.2 ohm at slow, typical and fast.

Attempt 2 (sizing sweep)
  Booster source 6 to 24 fins, input device 120 to 300 fins, booster 80 to 160 fins, sink and load
  up to 460 fins, each at the three corners. The slow-to-fast ratio stayed between 1.60 and 1.66,
  against the 1.5 that a 20 to 30 ohm window allows. The input device's transconductance spans
  11.9 to 20.3 mS from slow to fast while the booster gain stays at 1.7 to 2.0.

Next step
  An input bias whose current rises with temperature and slow process (a constant-gm reference for
  the ``nmir`` rail) would hold the transconductance. This changes the bias architecture and is
  not tried yet.
