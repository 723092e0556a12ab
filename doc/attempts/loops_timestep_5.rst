Loops bench time step, attempt 5
================================

``.ic`` on every load sampler's ``q`` (0) and ``qb`` (``vdd``) in the loops deck. It acts on the
transients' operating point only, so the operating points and AC sweeps are unchanged, and no device
or source is added. Runs of ``signoff sim signoff/metra.toml loops``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Corner, MHz
     - Peaking, dB
     - Settling 50.4 uA, us
     - Settling 0.5 mA, us
     - DC shift, mV
     - Run folder
   * - slow
     - 0.224
     - 0.39
     - 9.98
     - 12.34
     - 0.123
     - ``/tmp/loops/run2``
   * - typical
     - 0.546
     - 0.31
     - 4.48
     - 5.75
     - 0.029
     - ``/tmp/loops/run3_typical``
   * - fast
     - 0.894
     - 0.33
     - 2.91
     - 3.66
     - 0.026
     - ``/tmp/loops/run3_fast``

All three corners run to the end. The bench as it was, run again at typical and fast from a copy of
the repository (``/tmp/loops/orig_typical``, ``/tmp/loops/orig_fast``), printed the same five figures
to every digit; only the end errors, all under 0.002 mV, moved. Kept.
