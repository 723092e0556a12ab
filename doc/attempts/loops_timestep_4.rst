Loops bench time step, attempt 4
================================

We first looked at the transient that stops. Run alone (only the step to 0.5 mA, from a fresh
netlist) the slow deck ran to the end, while the whole bench, with its operating points, AC sweeps and
the 50.4 uA step before it, stopped at 12.4 us as under signoff. Both start from the same operating point to
within 0.1 mV on every node. At 12.4 us the two runs differ mainly in one place: the SR latch of load sampler
``xsa1`` sits at ``q1`` = 0.32 V and ``qb1`` = 0.23 V, and from about 10 us it drifts apart (0.35 and
0.20 V at 12.4 us). The singular-matrix warnings just before the stop name the trim DACs of ``xsa2``
and ``xsa3``. In the fresh run the latch stays at the same point to the end.

So the operating point leaves ``xsa1``'s latch at its metastable point (and ``xsa2``'s holding a one),
although ``sampler_slice`` gives ``q`` and ``qb`` nodesets. We tried top-level nodesets on every
sampler's ``q`` and ``qb`` (operating point alone, slow): the result did not change in any digit, since
the bench reaches its operating point through gmin stepping. Not kept.

With the detector and comparator taken out of a copy of the slow deck, the operating point leaves
``xsa0``'s latch at its metastable point instead, and ``xsa1``'s holds a zero. Which latch lands there
moves with any change to the netlist, so the detector could bring the stop to slow without acting
on the loops at all.
