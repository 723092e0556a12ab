Monitor capture margin, word clock retimed from ck1g6
=====================================================

The monitor's free-running divide-by-4 is gone. A sync flop on ``lck`` takes ``ck1g6``, a settle flop
passes it on half a monitor period later, and a select cell held at the true clock drives the word
clock ``ckw`` of the four load flops (``spice/monitor_capture.sp``). The word therefore changes a fixed
latency after the first ``lck`` edge that follows the rising edge of ``ck1g6``, which lies within one
monitor period after it at every phase select and code, and there is no divider state left to start
in. Where that ``lck`` edge passes the rising edge of ``ck1g6`` along the delay codes, the word's framing
moves by one monitor decision, so the eye scan's first pass now takes an offset step of 4, alone or
with a crossing (``rtl/eye_scan.sv``).

The arithmetic (``margin_cases`` in ``metra/monitor_capture.py``) places the taking ``lck`` edge from
the delay table, the load edge of ``ck1g6`` and the lag of ``lck`` behind ``ckm``, and adds the sync
latency measured on the chain deck. Where the ``lck`` edge falls within the flop's setup (7.5 ps) or
hold (6 ps) of the rising edge of ``ck1g6``, both edges are taken as possible. Neither capture edge's
word jumps at any phase select in any corner, so every case is a tie for the logic's rule, and the
figure is the worse of the two edges.

Attempt 4, first build
  Settle flop on ``lckb``, capture clock straight from ``Xedge``, typical (``python3 -m
  metra.monitor_capture`` on the environment of a ``signoff sim`` run, folder ``/tmp/capture/dev1``):
  the word changed 158 to 327 ps after the rising edge of ``ck1g6``, which left the rising capture
  edge (19.0 ps) 136.3 ps of margin and the falling one (345.6 ps) 16.5 ps.

Attempt 4, capture edges delayed
  Two more select cells held at the true clock behind ``Xedge`` delay both capture edges by about
  40 ps, which centres the window between them. Worse edge 57.6 ps at typical (``/tmp/capture/dev1``),
  46.0 ps at slow (``/tmp/capture/dev2``) and 62.4 ps at fast (``signoff sim ... monitor --corner fast``,
  ``/tmp/capture/run2_fast``). The settle flop made ``lckb`` later, and at slow the shift flops kept
  20.5 ps of setup slack and the load flops 19.2 ps of hold slack, since ``ckw`` reached them 10.6 ps
  after the next shift edge.

Attempt 4, as built
  The settle flop takes its own inverted monitor clock (``lcks``, a select cell on ``lcki``), so
  ``lckb`` drives four flops again, and at slow the load flops' hold slack rises to 32.5 ps and the
  shift flops' setup slack to 22.9 ps. ``signoff sim signoff/metra.toml monitor --corner CORNER --out
  /tmp/capture/run3_CORNER``:

  ========  ===========  ===========  =============  =====================  ============
  Corner    Worse edge   Other edge   Word change    1:4 setup / hold       Bench CPU
  ========  ===========  ===========  =============  =====================  ============
  typical   63.8 ps      87.9 ps      149 to 318 ps  40.3 / 41.9 ps         204 s
  slow      56.0 ps      98.5 ps      185 to 354 ps  22.9 / 26.2 ps         162 s
  fast      67.3 ps      82.3 ps      128 to 298 ps  50.1 / 50.1 ps         267 s
  ========  ===========  ===========  =============  =====================  ============

  The word change is counted from the rising edge of ``ck1g6`` over every phase select and code, the
  aperture's second outcome included. The capture edges sit 58.5 and 383.8 ps after it at typical,
  82.6 and 413.5 ps at slow and 44.4 and 366.4 ps at fast. The framing steps at one code in three of
  the four phase selects at typical and fast, and in all four at slow. Bench CPU is the whole
  ``monitor`` bench, threshold part included. The row is met at every corner.

A transistor sweep of phase select 3 at typical, at codes 0, 27 (inside the sync flop's aperture)
and 127 on both edges, captured every word correctly and placed each edge within 6.2 ps of the
arithmetic (``doc/monitor_sweep.rst``).

The flop's setup and hold are the demux bench's figures at typical. At slow they are larger, which
widens the aperture by a few ps against margins of 56 ps or more.
