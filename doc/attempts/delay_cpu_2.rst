Delay bench run time, attempt 2
===============================

The code and phase-select lines were driven from behavioural sources (``B`` with ``pwl(time, ...)``)
in place of PWL sources, so that their corners set no breakpoints. Over the first 6 ns of the
typical deck the time points fell from 3679 to 3461 and the Newton iterations from 11994 to 11366,
about 6 %. The monitor clock's rising edges at ``ckd`` moved by 0.024 ps on average and by up to
0.08 ps, against the 0.05 ps to which the bench holds its code steps. Not kept.
