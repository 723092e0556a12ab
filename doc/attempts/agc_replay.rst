AGC trip replay in the modulo form
==================================

The replay drives the detector with one recorded PRBS7 period of the TIA output (508 points, 4.96 ns)
scaled by a slow ramp. It was a PWL source repeated with ``r=0``, which puts a breakpoint on every corner,
one every 9.77 ps over the 490 ns run. We now write the period once as
``pwl(time - P*floor(time/P), ...)`` in a B-source, and the ramp as ``pwl(time, ...)``, so the run has no
breakpoints and the 5 ps ceiling sets the step. The waveform between the points is the same.

Both columns come from ``python3 -m metra.agc_sense`` on the schematic, with the header and netlist of
the bench runs at each corner (record, replay and comparator decks). The CPU time is user and system time
of the whole measurement on the shared machine. The record and comparator decks did not change, and
the record data were identical before and after.

.. list-table:: Replay time points and CPU
   :header-rows: 1

   * - Corner
     - Time points before
     - Time points after
     - CPU before (s)
     - CPU after (s)
   * - typical
     - 252,296
     - 98,010
     - 176.0
     - 57.9
   * - slow
     - 252,296
     - 98,010
     - 128.4
     - 64.3

.. list-table:: Trip swing at the TIA output (mVpp) and hold lag (dB)
   :header-rows: 1

   * - Corner, dsel
     - Trip before
     - Trip after
     - Change (dB)
     - Lag before
     - Lag after
   * - typical, 0
     - 15.994
     - 16.231
     - +0.13
     - 1.44
     - 1.35
   * - typical, 1
     - 24.134
     - 24.382
     - +0.09
     - 1.41
     - 1.37
   * - typical, 2
     - 36.781
     - 36.939
     - +0.04
     - 1.43
     - 1.40
   * - typical, 3
     - 56.759
     - 56.974
     - +0.03
     - 1.44
     - 1.42
   * - slow, 0
     - 25.216
     - 25.497
     - +0.10
     - 2.12
     - 2.07
   * - slow, 1
     - 39.746
     - 39.943
     - +0.04
     - 2.14
     - 2.14
   * - slow, 2
     - 64.204
     - 64.498
     - +0.04
     - 2.16
     - 2.17
   * - slow, 3
     - 105.828
     - 106.284
     - +0.04
     - 2.10
     - 2.11

The trips rise by 0.03 to 0.13 dB. Without breakpoints the time points no longer fall on the record's
corners, and the peaks of a piecewise-linear input are its corners, so the detector sees each peak
slightly low.

To see how this compares with the replay's own time-step error, we ran the modulo form at typical once
more with a 2.5 ps ceiling (196,010 points, 95.4 s). It gave 16.049, 24.242, 36.890 and 57.275 mVpp for
dsel 0 to 3. That is 0.03 to 0.08 dB above the run with breakpoints and 0.01 to 0.10 dB from the modulo
run at 5 ps, which lies above it at dsel 0 to 2 and below it at dsel 3. The change is therefore of the size
of the step error that both forms carry.

We keep the modulo form. The replay is the largest part of the overload bench's characterisation, and
the change is far below the 1.4 to 2.1 dB hold lag that the mean of both ramp directions removes.
