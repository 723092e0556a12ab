Delay bench run time, attempt 3
===============================

Gear integration in place of trapezoidal, with the same 2 ps ceiling and ``reltol=2e-3``. Over the
first 6 ns of the typical deck the time points stayed at 3679 and the Newton iterations rose from
11994 to 12186, since the ceiling, not the integration error, sets the step. Not kept.
