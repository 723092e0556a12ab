Model error rate at 100 uApp, slow corner
=========================================

The project's row holds the model's estimated error rate at 100 uApp to 1e-12 or better at every corner
(best phase, worst data sampler, with the .noise figure and 0.5 ps rms clock jitter). Typical and fast
meet it. At slow the front end's noise is too high for the eye the chain delivers, and the model itself
is not what limits the figure. The figures below are from one run of ``signoff sim signoff/metra.toml
model --corner slow`` on the schematic, with the front end mid-way through its noise redesign.

Attempt 1 (input-referred noise to 19 GHz, the .noise figure)
  log10 BER of -5.45, with 7.24 uArms of input noise and an inner eye of 57.1 uA (in input current, at
  the best phase, out of 100 uApp). The model needs 4.1 uArms for 1e-12 at this eye.

Attempt 2 (the samplers' own noise)
  The input-referred figure to a 19 GHz brick wall counts noise that the lane's own roll-off removes,
  because the slow corner's bandwidth is well below 19 GHz. The bench also prints the rate with the
  noise that the samplers see (the output's whole band to 100 GHz, 17.9 mVrms, referred back through
  the DC gain of 3.34 kOhm, about 5.35 uArms). That gives a log10 BER of -8.16, still short of -12. The
  row keeps the .noise figure, which is what the specification's sensitivity row assumes.

What limits it
  The noise of the TIA input stage (7.24 uArms at slow against the plan's 2.5), and an inner eye of
  0.57 of the swing in input current where the plan asks for 0.6. The front end is being redesigned
  for noise; the row is rerun on each new front end.
