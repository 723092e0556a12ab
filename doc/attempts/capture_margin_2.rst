Monitor capture margin, extra delay on the capture clock
========================================================

A fixed delay on the capture clock moves both capture edges against the word change by the same
time, so it can move a tie's nearer edge away. It was tried by arithmetic on the timing measured at
each corner in attempt 1, adding 0 to 155 ps in 5 ps steps to both capture instants.

Attempt 2
  Best figure over the delays tried: 18.2 ps at typical (115 ps added), 13.5 ps at slow (135 ps)
  and 22.0 ps at fast (120 ps). No delay reaches 20 ps at typical or at slow, and the figure falls to
  about 0 ps within 5 to 10 ps of each best delay, since a delay that clears one phase select's tie
  moves another's onto an edge. No delay was added to the circuit.
