Lane logic
==========

The logic takes the lane's 16 bits at 1.6 GHz, builds 32-bit words at 800 MHz, and brings the lane
up: it calibrates the sampler offsets, waits for light, sets the TIA gain, locks a PRBS checker and
can scan the eye with the monitor sampler. It is synthesisable SystemVerilog in ``rtl/``, one
module a file, with ``metra_logic`` as the top. Every lane code it drives can be read and
overridden through a 32-bit register port.

Modules
-------

.. list-table::
   :header-rows: 1

   * - Module
     - Function
   * - ``metra_logic``
     - top, code selection between the sequencer's steps
   * - ``reset_sync``
     - reset that asserts asynchronously and releases on the second clock edge
   * - ``sync2``
     - two-flop synchroniser for ``det``
   * - ``rx_deser``
     - 16 to 32 bits, word clock divided from ``ck1g6``, monitor word of 8 bits beside the data
   * - ``prbs_check``
     - PRBS7 or PRBS31 checker, self-seeding, with lock detect, time-out and saturating counts
   * - ``offset_cal``
     - trim search of the four data samplers and the monitor, with ``cal`` high
   * - ``agc_loop``
     - steps the TIA feedback switches on ``det`` between two detector thresholds
   * - ``eye_scan``
     - monitor scan over phase select, delay and threshold, with the codes per UI measured on the
       lane
   * - ``bringup_seq``
     - bring-up steps with their waits, time-outs and fail codes
   * - ``regs``
     - register map, code overrides, status and counts

Clocks and reset
----------------

Everything runs on the 800 MHz word clock ``clk_word`` except the 1:2 in ``rx_deser``, which runs on
``ck1g6``. ``clk_word`` is a flop in ``rx_deser`` toggling on every rising edge of ``ck1g6``. The
pair of 16-bit words is loaded when ``clk_word`` falls, so it is stable for a whole ``ck1g6`` period
before and after the rising edge that captures it. The flow must treat ``clk_word`` as a generated
clock of ``ck1g6`` divided by 2.

``rst_n`` is released through two synchronisers in series: first in the ``ck1g6`` domain, which
starts the divider, then in the ``clk_word`` domain. Only state that must be known after reset has
an asynchronous reset: the state machines, the codes sent to the lane, the status flags, the
register fields with a reset value, the counts that can be read, and the synchronisers. Data-path
registers (the 1:2 pair, the checker's history, the calibration's tallies, waits and sample counts)
have none, because each is written before it is read. The kit's only asynchronous flop has set and
reset pins, so every reset flop also costs a tie cell. No output is unknown during or after reset
(bench ``reset``). ``det`` comes from the lane's comparator with no clock relation and passes
``sync2`` before any use.

Data path
---------

Bit ``d[4j+k]`` of a 1.6 GHz word is sampler k's decision on stream bit 16n+4j+k. ``rx_deser``
places the earlier 16-bit word in bits 15:0 of ``word`` and the later one in bits 31:16, so the
earliest bit is bit 0 and ``word[i]`` is stream bit 32n+i+p. The pairing p (0 or 16) depends on
where the divider starts after reset. No block needs a fixed pairing because the checker, the
calibration and the eye scan each work at any bit offset. The monitor's four bits go the same way
into ``mword``, from the same two ``ck1g6`` cycles.

The monitor loads its word on ``ck1g6`` retimed into its own clock, so the word never changes near
either capture edge and neither edge's offset jumps by a word over the delay span. Where the
retiming edge passes the rising edge of ``ck1g6`` along the delay codes, the word's framing moves by
one monitor decision and the best offset steps by 4. The eye scan's first pass ignores that step,
and takes a step of 5 or -3 between two clean codes as a crossing (-5 or 3 as a step back), since
a crossing can fall between the same two codes.

PRBS checker
------------

The checker follows the stream's own recurrence:

- PRBS7: bit n is bit n-7 xor bit n-6 (x^7 + x^6 + 1), as ``metra/prbs.py`` generates it.
- PRBS31: bit n is bit n-31 xor bit n-28 (x^31 + x^28 + 1).

While searching, each received word is predicted from itself and the word before. A word whose 32
bits all match the prediction, in a 64-bit window holding both levels, seeds the generator. An
inverted stream fails the recurrence on every bit, so a window whose 32 predictions all miss seeds
too, with the inversion flag set. A dead input (all zero or all one) never seeds in either polarity.
After a seed the checker compares the received words, inverted where the flag is set, with the
generated ones. Eight clean words in a row give lock, and any mismatch before lock sends it back to
searching. Once locked it counts every mismatched bit against the expectation of its own polarity.
Eight words in a row that each miss in eight bits or more mean the pattern is lost rather than
received with errors, so the checker drops lock and seeds again with a fresh time-out, keeping its
counts. Bit errors spread thinner than eight in a word never drop lock, however long they last.

The error count is 16 bits and the checked-word count 32 bits. Both saturate and clear when
``enable`` rises. ``timed_out`` is set when ``timeout_words`` words pass after ``enable`` without
lock, and it stays set until ``enable`` falls. The inversion flag (``STATUS`` bit 15) gives the
polarity of the present seed and clears with ``enable`` low. ``abort`` acts as ``enable`` low for
one cycle.

Eye scan
--------

The eye scan compares the monitor's decisions with the data samplers' decisions on the same
stream. Offset o pairs monitor bit j with data bit 4j+o of a stream that starts 32 bits before the
monitor word's own position, so the 64 offsets cover every alignment the lane can have. A code is
clean when fewer than one decision in eight mismatches at the best offset. Shifted copies of a PRBS
differ in about half their bits, so only one offset is clean at a time.

The phase selects in ``phase_mask`` are scanned one after another. Each one has two passes:

- The first pass runs every delay code (0 to 127) at zero threshold, with the rising capture edge
  and then the falling one. Between two clean codes the best offset steps by one at a data
  crossing and by about 16 at a word jump. The edge with no jump, or with the jump farthest from
  the eye, is kept, and its two crossings give the window of one UI and the codes per UI. A phase
  select with fewer than two crossings on both edges is skipped, and the scan ends with ``fail``.
- The second pass steps through the window by ``dly_step``. At each column a search point finds
  the offset at zero threshold, then measure points step the threshold down from 128 and then up
  from 128 by ``thr_step``, each streamed on ``point_valid``.

The widest run of columns open at zero threshold gives the centre, the width and the height. Runs
of different phase selects are compared in UI, because their codes per UI differ. A run is wider
when run_width * best_cpu > best_width * run_cpu. The two products are formed together by a
serial signed shift-and-add, one bit of the codes per UI a cycle, and the control waits the eight
cycles this takes before it moves on.

Offset search
~~~~~~~~~~~~~

A search point tallies four neighbouring offsets at a time, which hold each sampler once, over
min(``words_per_point``, 127) words after ``SETTLE_WORDS`` (8) words of settling. Each sampler's
eight decisions are picked from two words of data history by a shift of 0 to 8 decisions. The
offsets from 32 up use the monitor word held two words. Those below 32 use the word held one word
against data one word younger, which gives the same pairs a word earlier.

Once a clean offset L is known in a sweep, the groups below are tried in order, and the point stops
at the first clean offset. Later groups of a point count fresh words with no settling.

.. list-table::
   :header-rows: 1

   * - Group
     - Offsets
     - Tried when
   * - Tracked
     - L-1 to L+2
     - at every search point, which covers a crossing and a step back
   * - Framing
     - L-5 to L-2, then L+3 to L+6
     - every offset of the tracked group misses in more than a quarter of the decisions
   * - Word jump
     - L-17 to L-14, then L+15 to L+18
     - the framing groups found nothing clean
   * - Full
     - 0 to 3, 4 to 7, up to 60 to 63
     - at the first point of a sweep, and at the next point after the groups around L found
       nothing clean

A code in a crossing misses in at most about a quarter of its decisions at L or L+1, so the
tracked group alone decides it is not clean, and the wider groups are only paid for where the data
has moved.
Measure points count the mismatches of one offset, the search's best, saturating at 65,535.

Reset and abort
~~~~~~~~~~~~~~~

Only the state machines, ``busy``, ``done``, ``fail``, the monitor codes (``mph``, ``mdly``,
``medge``, ``thr``) and the results have a reset. The history, tallies, crossings, window and run
registers have none, and every scan writes them before it reads them. ``point_thr``,
``point_mph``, ``point_mdly`` and ``point_errors`` are the present codes and count, and they are
valid only while ``point_valid`` is high, which is when ``regs`` latches them. ``window_low`` keeps
each phase select's first column for the testbenches, and synthesis removes it.

``abort`` is the registers' restart pulse. It returns the scan to idle at once, with ``busy``,
``done`` and ``fail`` low, the monitor codes and results at their reset values, and it wins over
``start``.

Unit testbench
~~~~~~~~~~~~~~

``tests/test_eye_scan.py`` runs ``tb/unit/eye_scan_tb.sv`` with Icarus on a behavioural monitor:
a PRBS7 eye of 60 threshold codes with uniform noise of 12 codes, a linear crossing and a
configurable delay stretch, word jump and framing step per phase select. Its cases are:

- four phase selects with jumps on one edge, both edges or neither, and two delay codes that sample
  past the next crossing,
- tracking, where the best offset moves by one bit at each crossing and by a word at a jump on
  both edges. Every first-pass code away from a crossing and a jump must be clean, at the
  behavioural monitor's bit index plus one offset common to the sweep,
- an abort in the first pass and one at the first streamed point of the second pass, after which
  the scan must stay idle with its codes at their reset values,
- framing steps on the crossings, in the eye and after it,
- coarse steps on one phase select, a dead monitor, no phase select, a frozen delay line, and two
  phase selects whose codes per UI differ by a factor of two.

Bring-up sequence
-----------------

The sequencer starts on release of reset and goes through the steps below. Every wait and time-out
is a register in word-clock cycles, compared with one counter that restarts at each step. The
waits default to 16,384 cycles (20.5 us). That covers the slow loops' settling, 13.3 us at slow in
the ``loops`` bench (about 10,700 cycles), and the 20 us settling limit of the loops.

.. list-table::
   :header-rows: 1

   * - Step
     - Lane codes
     - Ends when
     - Wait or time-out register
     - Fail code on time-out
   * - Settle
     - ``cal`` high, ``agc`` 1111, ``thr`` 128
     - the wait has passed
     - ``SETTLE_CYCLES``
     -
   * - Calibrate
     - ``cal`` high, ``agc`` 1111, ``thr`` 128
     - ``offset_cal`` is done
     - ``CAL_TIMEOUT``
     - 1
   * - Light setup
     - ``agc`` 0000, ``dsel`` 0
     - the wait has passed
     - ``CHANGE_WAIT``
     -
   * - Light
     - ``agc`` 0000, ``dsel`` 0
     - ``det`` is high for 16 cycles in a row
     - ``LIGHT_TIMEOUT``
     - 2
   * - Light settle
     - ``agc`` 0000, ``dsel`` 0
     - the wait has passed
     - ``CHANGE_WAIT``
     -
   * - AGC
     - from ``agc_loop``
     - ``agc_loop`` is done
     - ``AGC_TIMEOUT``, and ``AGC_WAIT`` after each step
     - 3
   * - PRBS
     - unchanged
     - the checker locks
     - ``PRBS_TIMEOUT``
     - 4
   * - Scan (optional)
     - monitor codes from ``eye_scan``
     - ``eye_scan`` is done
     - ``SCAN_TIMEOUT``
     - 5
   * - Ready
     - unchanged
     -
     -
     -

In the AGC step ``agc_loop`` adds a switch (lower gain) while ``det`` is high at ``dsel`` 3, and
takes one off only when ``det`` is low at ``dsel`` 0, the level that also detects light. The levels
are about 3.6 dB apart, so the window between them (about 11 dB) holds an AGC step of 3.3 to 4 dB with
room to spare and the loop cannot hunt.

``STATUS`` bits 11:8 give the step in the order of the table, from 0 (Settle) to 8 (Ready), and 9
after a fail.

The scan step runs in bring-up only when ``CONTROL`` bit 8 is set. From Ready, a write of
``CONTROL`` bit 1 runs it again. The checker stays enabled in Scan and Ready, so the error count
keeps running.

A fail stops the sequencer with ``fail`` high and ``fail_code`` held, until reset or a write of
``CONTROL`` bit 0, which starts again from Settle. The codes are:

.. list-table::
   :header-rows: 1

   * - Code
     - Meaning
   * - 0
     - none
   * - 1
     - calibration: a sampler not bracketed by trims -32 and +31, or no result in time
   * - 2
     - no light
   * - 3
     - AGC did not settle
   * - 4
     - PRBS lock time-out
   * - 5
     - eye scan failed or timed out

A restart aborts every running step. The same pulse drives the ``abort`` input of ``offset_cal``,
``agc_loop``, ``prbs_check`` and ``eye_scan``, and each goes back to idle on the next clock edge
with its reset codes: trims 0 and no unbracketed flags, AGC 0000 at the lower detector level, the
checker unlocked with no inversion flag, and the monitor codes at their reset values. The
bring-up that follows is the same as one from reset.

An unbracketed sampler keeps trim 0, and its bit is set in ``STATUS`` bits 20:16 (bit 20 is the
monitor). A step's done is taken only from the second cycle after its start, so a done held from
an earlier run is not mistaken for the present one.

Register map
------------

The register port runs on ``clk_word``. A write takes ``reg_wdata`` when ``reg_write`` is high at a
rising edge, and ``reg_rdata`` shows the register at ``reg_addr`` with no extra cycle. Addresses
not listed read 0 and ignore writes. Each field is only as wide as its limit needs. Bits above a
field are not stored and read 0. ``SETTLE_CYCLES``, ``CHANGE_WAIT`` and the five time-outs are kept
in steps of 64 cycles (80 ns), so their bits 5:0 are not stored either and read 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Fields
     - Reset
   * - 0x00
     - ``ID``
     - R
     - 0x4D545241
     -
   * - 0x01
     - ``CONTROL``
     - R/W
     - 0 restart, 1 run the eye scan, 2 clear the PRBS counts (each a one-cycle pulse, read as
       0); 8 eye scan in bring-up; 9 PRBS31 (0 is PRBS7)
     - 0
   * - 0x02
     - ``STATUS``
     - R
     - 0 ready, 1 fail, 7:4 fail code, 11:8 sequencer step, 12 ``det`` synchronised, 13 PRBS
       locked, 14 PRBS timed out, 15 PRBS inverted, 20:16 unbracketed samplers, 21 to 23
       calibration busy, done, fail, 24 and 25 AGC busy, done, 26 to 28 eye scan busy, done, fail
     -
   * - 0x03
     - ``FAIL_CODE``
     - R
     - 3:0 fail code
     -
   * - 0x04
     - ``PRBS_ERRORS``
     - R
     - 15:0 bit errors since lock, saturating
     -
   * - 0x05
     - ``PRBS_WORDS``
     - R
     - 31:0 words checked since lock, saturating
     -
   * - 0x06
     - ``SCAN_RESULT``
     - R
     - 6:0 codes per UI, 9:8 centre phase select, 22:16 centre delay code
     -
   * - 0x07
     - ``SCAN_POINT``
     - R
     - last point: 7:0 threshold, 9:8 phase select, 22:16 delay code
     -
   * - 0x08
     - ``SCAN_ERRORS``
     - R
     - 15:0 mismatches of the last point
     -
   * - 0x09
     - ``SCAN_POINTS``
     - R
     - 17:0 points since the scan started, saturating
     -
   * - 0x0A
     - ``SCAN_EYE``
     - R
     - 6:0 eye width in delay codes, 23:16 eye height in threshold codes
     -
   * - 0x10
     - ``SETTLE_CYCLES``
     - R/W
     - 15:6 wait after reset
     - 16,384
   * - 0x11
     - ``CHANGE_WAIT``
     - R/W
     - 15:6 wait after calibration and after light
     - 16,384
   * - 0x12
     - ``AGC_WAIT``
     - R/W
     - 15:0 wait after each AGC step
     - 16,384
   * - 0x13
     - ``CAL_TIMEOUT``
     - R/W
     - 9:6 cycles
     - 960
   * - 0x14
     - ``LIGHT_TIMEOUT``
     - R/W
     - 23:6 cycles
     - 0xFFFFC0
   * - 0x15
     - ``AGC_TIMEOUT``
     - R/W
     - 19:6 cycles
     - 0xFFFC0
   * - 0x16
     - ``PRBS_TIMEOUT``
     - R/W
     - 11:6 words, for the sequencer and the checker
     - 4,032
   * - 0x17
     - ``SCAN_TIMEOUT``
     - R/W
     - 25:6 cycles
     - 0x3FFFFC0
   * - 0x18
     - ``SCAN_WORDS``
     - R/W
     - 15:0 words per scan point
     - 64
   * - 0x19
     - ``SCAN_SETTINGS``
     - R/W
     - 3:0 phase selects scanned, 14:8 delay step, 23:16 threshold step
     - 0x0001010F
   * - 0x20 to 0x2B
     - code registers
     - R/W
     - 31 override, value to force from bit 16 up, code on the lane's port from bit 0 up (read
       only)
     - 0, threshold value 128

The widths follow the bring-up's needs. A calibration takes 10 trials of 18 cycles, so
``CAL_TIMEOUT`` holds five times that. The AGC takes at most five steps of ``AGC_WAIT`` and its
sampling, so ``AGC_TIMEOUT`` covers them at the longest wait. The checker locks about ten words
after a clean seed, so ``PRBS_TIMEOUT`` gives it hundreds of tries. ``LIGHT_TIMEOUT`` (21 ms) and
``SCAN_TIMEOUT`` (84 ms) keep their former ranges. The waits hold four times the 16,384-cycle
default.

The code registers are, in address order: ``t0``, ``t1``, ``t2``, ``t3``, ``mtrim``, ``thr``,
``mph``, ``mdly``, ``medge``, ``agc``, ``dsel`` and ``cal``. With bit 31 clear the lane sees the
logic's code. With it set the lane sees the forced value and the logic runs on unaware, so an
override of ``agc`` or ``cal`` during bring-up can make a step fail.

Testbenches
-----------

``tests/test_rtl.py`` runs each of these with Icarus (``iverilog -g2012``) and fails on any FAIL
line or a missing PASS line:

- ``tb/unit/prbs_check_tb.sv``: lock on PRBS7 and PRBS31 at 64 bit offsets each, errors counted
  exactly for flipped bits, no lock and a time-out on all-zero and all-one words in both modes, no
  lock in the wrong mode, saturation of both counts, and loss of lock after eight bad words but not
  seven, then lock again with the counts kept. Inverted PRBS7 and PRBS31 streams lock with the flag
  set at eight offsets each and count every flipped bit, the flag clears on a true stream, and an
  abort drops lock and flag at once. The PRBS7 stream is written by ``metra/prbs.py``, and the
  time-reversed stream must fail.
- ``tb/unit/rx_deser_tb.sv``: every data and monitor word holds consecutive stream bits with the
  earliest in bit 0, and the word clock is ``ck1g6`` divided by 2.
- ``tb/unit/metra_logic_tb.sv``: the whole top on a noise-free behavioural lane (trims, detector
  thresholds and AGC gains as integers). It reaches Ready with every trim within one step of its
  sampler's offset and the expected AGC code, and each of fail codes 1 to 5 is provoked once.
  Overrides and read-back are checked too.

The same test lints ``rtl/`` with ``verilator --lint-only -Wall`` and synthesises it with Yosys
(``read_slang``, ``synth``), failing on an error or an inferred latch.

Bench ``reset`` (``signoff/logic.toml``) runs ``tb/reset_tb.sv`` through ``metra/reset_bench.py``.
The top is held in reset from time zero, released between clock edges, read at every register
address, reset again asynchronously and released again. All 126 output bits are read at 278
instants, and the bench prints ``unknown_outputs``, the count of bits that were x or z.

Bench ``logic`` (``signoff/logic.toml``) compiles ``tb/logic_tb.sv`` once, with the unchanged
``rtl/`` around the lane model ``rnm/lane_model.sv``, and runs it on each corner's parameter file in
``rnm/params``. Every wait of the logic and the models' loop lag are scaled by 1/256 to fit CI, and
assertions on every word clock check for unknown outputs, a thermometer AGC code, ready and fail
never together, ``cal`` only in settle and calibration, no lock on a dead input and ready only with
lock. The cases are: calibration in the dark (and fail code 2 with no light), bring-up to lock on
PRBS7 with light on throughout (trims within 10 mV of the dark ones), the eye scan from Ready (codes
per UI within 3 of the parameter file's delay table, at least one UI covered, one contiguous eye),
bring-up on PRBS31, AGC at 1 mApp, the same bring-up with twice each wait (the same codes), a sampler
offset beyond the trim range (fail code 1, that trim left at 0), and all-zero and all-one input
(fail code 4, no lock). Two cases send an inverted PRBS7 and an inverted PRBS31 stream (the
decisions are inverted while ``cal`` is low) and inject 24 single-bit errors, one every three words,
once the lane is Ready. They must lock with the inversion flag set and count exactly 24 errors.

The restart cases take 25 instants from a fixed seed (``metra/logic_bench.py``). Instant j falls in
sequencer step j mod 8 (settle to scan) at a drawn fraction of that step's length in the clean
bring-up of the same corner, and runs at corner j mod 3, so every corner sees every step. A
restart in the scan comes from a bring-up that includes it. Four cycles after the restart no step
may be busy and the checker must be unlocked. The bring-up that follows leaves the scan out and
must reach Ready with the clean bring-up's AGC and dsel codes, its trims within 3 codes (two
bring-ups' noise), and the monitor codes at reset.

The bench prints ``failures``, ``cases``, ``checks``, ``restarts``, ``restart_failures`` and
``cpu_minutes``, the CPU time of its iverilog and vvp runs over the three corners, which the
project row ``logic_bench_cpu`` in ``signoff/logic.toml`` holds to 4 minutes. It writes the training trace and the eye scan's points
for the plots. The planted fault ``logic_prbs_seed`` lets the checker seed on dead words, which the
dead-input cases catch.

``metra/training.py`` runs the same bench's bring-up and eye scan on one parameter file for the
benches that need the logic's codes: ``lane`` (trims, AGC and the eye centre, from which the data
samplers' phase correction is read off the parameter file's delay table), ``model`` (the trims the
error rate is read at) and ``overload`` (the AGC code at 1 mApp). At typical the lane bench also runs
the ``eye_scan`` case with its points written out, and reads a few of them back on the transistor
monitor fed with the lane's own sampler input (``metra/lane_scan.py``).
