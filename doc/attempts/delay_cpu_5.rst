Delay bench run time, attempt 5
===============================

With the sources of attempt 4 the step ceiling sets every time point, so a larger ceiling is the
only lever left on the point count. We read each edge on the cubic through the two time points
either side of its crossing, in place of the straight line through two, and ran the first 6 ns of
the deck (32 settings) at 2, 2.5 and 3 ps ceilings against the same excerpt at 0.5 ps, at typical
and at fast. Every run used the sources, KLU and Newton floors of attempt 4.

Resampling the 0.5 ps typical run onto a 2 ps grid showed how much of the error is in the reading:
the code steps read with straight lines erred by up to 0.042 ps, and by 0.012 ps read on the cubic.

.. list-table:: Largest code-step error against the 0.5 ps run, ps (rms in brackets)
   :header-rows: 1

   * - Deck and ceiling
     - Time points
     - Typical, linear
     - Typical, cubic
     - Fast, linear
     - Fast, cubic
   * - PWL sources, 2 ps (before attempt 4)
     - 3679
     - 0.063 (0.033)
     - 0.047 (0.025)
     - 0.063 (0.033)
     - 0.071 (0.035)
   * - behavioural sources, 2 ps
     - 3009
     - 0.070 (0.033)
     - 0.042 (0.018)
     - 0.067 (0.027)
     - 0.052 (0.025)
   * - behavioural sources, 2.5 ps
     - 2409
     - 0.158 (0.128)
     - 0.156 (0.128)
     - not run
     - not run
   * - behavioural sources, 3 ps
     - 2010
     - 0.075 (0.041)
     - 0.078 (0.032)
     - 0.163 (0.077)
     - 0.126 (0.053)

The typical and fast rows of the PWL deck are separate runs (folders ``pA`` and ``fA``).

At 2.5 ps a 6.4 GHz period is 62.5 steps, so the time grid falls half a step apart on alternate
cycles and the error alternates from one code to the next. At 3 ps the typical excerpt was as good as
the bench before attempt 4, but at fast, where the smallest step is 0.17 ps, the cubic reading still
erred by up to 0.126 ps, twice the error of the bench as it was. The delays themselves moved by up
to 2.1 ps (typical) and 2.8 ps (fast) against the 0.5 ps run, where the 2 ps runs differ from it by
up to 0.9 and 1.2 ps. Not kept.

The cubic reading at 2 ps would cut the step error to 0.04 to 0.05 ps for no CPU. It was not put in,
since it would move the figures once more with nothing saved.

The runs are in ``/tmp/benchcost/exp`` (``pR``, ``qE``, ``q25``, ``q30`` at typical, ``fR``, ``f20``,
``f30`` at fast), read with ``/tmp/benchcost/tools/partial.py`` and ``cubic.py``.
