Flow hold slack, port delays
============================

Runs ``/tmp/flow/run4`` and ``/tmp/flow/sim_clean`` (LVT cells with SLVT for repair), timed with one
corner loaded at a time (OpenSTA, placement parasitics).

Attempt 2 (register port delays from the ideal word clock)
  With the register port's input delays counted from the word clock's ideal edge, the flow's
  mixed-corner session found 412 hold misses after the clock tree (worst -156 ps, on the register
  port), and could not repair them (-113 ps left on ``reg_rdata`` in its own view).

  The port's delays and every output's now count from the ``clk_word`` port (``-reference_pin``),
  where the host takes its clock. In run ``sim_clean`` the per-corner timing after global routing
  has positive setup slack (+105 ps slow, +362 ps fast) and hold misses only on ``d`` and ``m``:
  -27.9 ps at slow and -23.3 ps at fast. The flow's hold repair still stops on register-port misses
  that only its mixed-corner session sees (-119 ps in its view), and leaves the lane inputs as they
  are. Still to try: a minimum input delay on ``d`` and ``m`` from the demux's measured clock to
  output in place of 0, or a hold repair after the clock tree with the fast corner alone.
