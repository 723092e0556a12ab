Delay bench run time, attempt 1
===============================

A 2.5 ps step ceiling in place of 2 ps, run at each corner on the netlists of the last whole
sign-off run and compared with that run. The time points fell from 54934 to 45704 (17 %), and no
reversal appeared. The span moved by -0.12, -0.10 and -0.22 ps (typical, slow, fast) and the largest
step by -0.06, -0.01 and +0.11 ps. Single code steps moved by up to 0.12 ps at typical and slow and
0.23 ps at fast (0.08 ps rms), where the smallest step is 0.17 ps, so the reversal count would lose
most of its guard. Not kept.
