Monitor capture sweep
=====================

The capture margin that the ``monitor`` bench reports is computed from the delay, the latency of the
monitor's 1:4 and the capture instants, each measured on transistors at a few settings
(``metra/monitor_capture.py``, ``capture_figures``). The sweep reads the captured word itself at every
phase select, delay code and capture edge, with the monitor clock, the 1:4, the capture and the demux
that makes ``ck1g6`` all on transistors, and times each capture edge against the word changes on either
side of it. It runs as ``python3 -m metra.monitor_capture --sweep`` in a ``signoff sim`` environment,
and ``--phases`` and ``--codes`` split it into parts.

Cost
----

A setting holds 14 monitor clock periods, of which the first 820 ps let the edges in flight at the code
change leave the delay line. With the demux in the deck a setting costs about 2.3 CPU minutes at typical,
so the whole sweep (4 phase selects, 128 codes, 2 edges) is about 39 CPU hours a corner. It has not been
run in full.

What ran
--------

Word clock retimed from ``ck1g6``
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the word loaded on ``ck1g6`` retimed into the monitor clock (``doc/attempts/capture_margin_4.rst``),
one part ran at typical: ``python3 -m metra.monitor_capture --sweep --phases 3 --codes 0,27,127``,
both edges, 1111 CPU seconds. Phase select 3 holds the smallest margin by arithmetic at typical
(63.8 ps), and at code 27 its sync flop's ``lck`` edge comes 4.8 ps after the rising edge of ``ck1g6``,
inside the flop's setup. All nine captured words equalled the word at the capture flops' input.

======  =====  ========================  ======================  ========================
Code    Edge   Edge after word change    Edge before next        Arithmetic, edge after
======  =====  ========================  ======================  ========================
0       rise   396.6 ps                  227.2 ps                394.0 ps
27      rise   378.3 ps                  248.1 ps                372.1 ps (later edge)
127     rise   449.7 ps                  172.8 ps                447.5 ps
0       fall   95.8 ps                   527.5 ps                94.2 ps
27      fall   74.9 ps                   549.1 ps                72.4 ps (later edge)
127     fall   151.2 ps                  474.5 ps                147.8 ps
======  =====  ========================  ======================  ========================

At code 27 the sync flop took the later ``lck`` edge, the second of the two outcomes that the
arithmetic keeps there. Each edge is within 6.2 ps of the arithmetic, the most at code 27, where
the delay of phase select 3 is taken linearly between its ends.

Divider-based load
~~~~~~~~~~~~~~~~~~

The parts below ran on the earlier 1:4, which loaded its word on a free-running divide-by-4.

Two parts ran at typical, both at phase select 1, which holds the smallest margin by arithmetic at
typical (16.6 ps, ``doc/attempts/capture_margin_1.rst``):

* ``python3 -m metra.monitor_capture --sweep --phases 1 --codes 0,64,127``, both edges, 823 CPU seconds.
* Code 32, both edges, read from the waveforms of a first run of 12 periods a setting (982 CPU seconds
  for codes 0, 32, 64, 96 and 127), with the window of the current script. Its window for clean word
  changes was too short for codes 96 and 127, which is why the settings were lengthened.

Every captured word equalled the word at the capture flops' input. In both runs the monitor's divider
came up in the state that the arithmetic calls divider phase 3.

======  =====  ========================  ======================  ========================
Code    Edge   Edge after word change    Edge before next        Arithmetic, edge after
======  =====  ========================  ======================  ========================
0       rise   593.6 ps                  27.7 ps                 593.8 ps
32      rise   572.1 ps                  52.5 ps                 567.9 ps
64      rise   546.1 ps                  78.5 ps                 542.0 ps
127     rise   494.0 ps                  131.9 ps                491.0 ps
0       fall   295.7 ps                  328.2 ps                294.3 ps
32      fall   271.7 ps                  353.7 ps                268.4 ps
64      fall   245.7 ps                  379.7 ps                242.5 ps
127     fall   193.2 ps                  432.9 ps                191.5 ps
======  =====  ========================  ======================  ========================

The arithmetic places each edge within 4.5 ps of the transistor sweep. About 1.6 ps of that is the word
lines' skew (the sweep times the first line to change, the arithmetic the middle of the lines), and the
rest in mid-span comes from taking the delay of phase select 1 linearly between its ends.

Neither edge's word jumps over the span in this divider phase, so it is a tie for the logic's rule. The
rising edge comes within 27.7 ps of a word change at code 0 and the falling edge within 193.2 ps at code
127. The arithmetic's 16.6 ps at this phase select is at divider phase 1, which these runs did not start
in.
