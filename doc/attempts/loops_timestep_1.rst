Loops bench time step, attempt 1
================================

The lane's operating-point tolerances (``vntol=1e-5``, ``abstol=1e-11``, ``gmin=1e-10``) in
``benches/loops.sp``. Slow and fast then ran to the end (slow: corner 0.22 MHz, settling 10.0 and
12.3 us, DC shift 0.12 mV), but typical stopped on a collapsed time step at ``xamp.xch3.midn``,
15.7 us into the run. Not kept.
