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
registers (the 1:2 pair, the monitor word, the checker's history, the calibration's tallies, waits
and sample counts) and the forced code values have none, because each is written before it is read.
The kit's only asynchronous flop has set and reset pins, so every reset flop also costs a tie cell.
No output is unknown during or after reset (bench ``reset``). ``det`` comes from the lane's
comparator with no clock relation and passes ``sync2`` before any use.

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

The checker generates the expected stream from a seed and compares every received word with it.
The patterns are those of ``metra/prbs.py``:

- PRBS7: bit n is bit n-7 xor bit n-6 (x^7 + x^6 + 1).
- PRBS31: bit n is bit n-31 xor bit n-28 (x^31 + x^28 + 1).

We generate PRBS7 from its polynomial raised to the fourth power, x^28 + x^24 + 1, so bit n is bit
n-28 xor bit n-24. Every PRBS7 stream satisfies this recurrence too, and the two patterns then share
the tap at 28. A word is generated from the 31 bits before it, and only its last eight bits depend
on bits generated in the same word, so no bit needs more than two steps of the recurrence.

While searching, the checker takes any received word that holds both levels as its seed. The
following words must match the words generated from it, and eight clean words in a row give lock. A
mismatch before lock sends the checker back to searching with the other polarity, so an inverted
stream locks on the second seed, with the inversion flag set (``STATUS`` bit 15). A clean true
stream locks on its ninth word, and an inverted one on its eleventh. In the inverted polarity every
generated bit is inverted, which is the same recurrence with the constant term. Any 32 bits of
either stream hold both levels, so a dead input (all zero or all one) never seeds. The seed
condition is on the received word alone, so it also holds for the wrong pattern, but such a seed
misses on the next word.

Once locked, the checker counts every mismatched bit against the expectation of its own polarity.
A word's count is registered and added to the error count one word later, so the popcount stays
out of the control path. Eight words in a row that each miss in eight bits or more mean the
pattern is lost rather than received with errors. The checker then drops lock one word after the
eighth such word and seeds again with a fresh time-out, keeping its counts. Bit errors spread
thinner than eight in a word never drop lock, however long they last.

The error count is 12 bits and the checked-word count 32 bits. Both saturate and clear when
``enable`` rises. ``timed_out`` is set when 2^n words pass after ``enable`` without lock, where n is
``timeout_code``, and it stays set until ``enable`` falls. The inversion flag gives the polarity
of the present seed, so it is meaningful only with lock, and it clears with ``enable`` low.
``abort`` acts as ``enable`` low for one cycle.

Offset calibration
------------------

``offset_cal`` runs with ``cal`` high, which mutes the S2D so that each sampler decides its own
offset and the noise. All five samplers are calibrated together in ten trials. Each trial sets the
trims, waits ``SETTLE_WORDS`` (8) words and then tallies 63 decisions of every sampler. The tallies
take two decisions of each sampler from each word, over 32 words (the last word gives one). A
tally of 32 or more is a majority of ones.

- Trials 0 and 1 set every trim to -32 and to +31. A sampler whose majority is the same at both
  ends is not bracketed by the trim range. It is flagged in ``unbracketed`` and kept at code 0,
  and the calibration ends with ``fail``.
- Trials 2 to 7 are a successive approximation in offset binary, from the MSB down. A bit stays set
  while the majority still reads as it did at -32.
- Trial 8 counts the result and trial 9 the code above it. The code nearer an even split is kept.

One decision step serves the five samplers in turn. After each trial's tallies it takes one cycle
a sampler, and sampler k's trim changes k cycles after sampler 0's. The later samplers settle
longer than ``SETTLE_WORDS``, never shorter. A trial takes 46 cycles and a calibration 460.

Eye scan
--------

The eye scan compares the monitor's decisions with the data samplers' decisions on the same
stream. Offset o pairs monitor bit j with data bit 4j+o of a stream that starts 32 bits before the
monitor word's own position, so the 64 offsets cover every alignment the lane can have. A code is
clean when fewer than one decision in eight mismatches at the best offset. Shifted copies of a PRBS
differ in about half their bits, so only one offset is clean at a time.

The phase selects in ``phase_mask`` are scanned one after another. Each one has two passes:

- The first pass runs every delay code (0 to 127) at zero threshold with the rising capture
  edge. Between two clean codes the best offset steps by one at a data crossing and by about 16
  at a word jump. A rising edge with two crossings and no jump is kept at once. Otherwise the
  falling edge is swept as well, and the edge with no jump, or with the jump farthest from the
  eye, is kept. Its two crossings give the window of one UI and the codes per UI. A phase select
  with fewer than two crossings on both edges is skipped, and the scan ends with ``fail``.
- The second pass steps through the window by ``dly_step``. At each column a search point finds
  the offset at zero threshold, then measure points step the threshold down from 128 and then up
  from 128 by ``thr_step``, each streamed on ``point_valid``.

Only the crossings of the last sweep are held. A rising edge that is kept after the falling sweep
is therefore swept again, and the window comes from that sweep (with ``fail`` if it no longer holds
two crossings). The distances of the two jumps from the middle of the falling edge's crossings are
not formed. The rising jump is at least as far out when (rise - fall) * (rise + fall - first -
second) is not negative, in codes. The first factor's sign is the order of the two jumps along the
falling sweep. For the second, a counter gains one at every code for each jump already passed and
loses one for each crossing, so it ends at the factor negated. A step back that undoes a crossing
leaves the codes between in the counter, which moves the middle by half as many codes.

The widest run of columns open at zero threshold gives the centre, the width and the height. Runs
of different phase selects are compared in UI, because their codes per UI differ. A run is wider
when run_width * best_cpu > best_width * run_cpu. The two products are formed together by a
serial signed add and shift, one bit of the codes per UI a cycle from the lowest, in a 9-bit sum.
The bits shifted out of the sum only matter together, so one flop records whether any was set.
The control waits the eight cycles this takes before it moves on.

Offset search
~~~~~~~~~~~~~

A search point counts one offset at a time over min(``words_per_point``, 127) words, the first
after ``SETTLE_WORDS`` (8) words of settling, and stops at the first clean offset. Offset o takes
sampler o mod 4, and its eight decisions are picked from two words of data history by a shift of 0
to 7 decisions. The offsets from 32 up use the monitor word held two words. Those below 32 use the
word held one word against data one word younger, which gives the same pairs a word earlier. The
mismatch count of a word is registered before it is summed, so a later offset of the same point
waits two cycles, with no settling, before it counts fresh words.

Once a clean offset L is known in a sweep, the groups below are tried in order. Within the tracked
group L is tried first, then L+1, L-1 and L+2, so a clean code costs one count.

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
has moved. Only the last clean offset is kept.

Measure points count the mismatches of the last clean offset, saturating at 65,535. A column whose
search finds no clean offset is measured at the clean offset of an earlier column, and it is
closed either way.

Reset and abort
~~~~~~~~~~~~~~~

Only the state machines, ``busy``, ``done``, ``fail``, the monitor codes (``mph``, ``mdly``,
``medge``, ``thr``) and the results have a reset. The history, counts, crossings, window and run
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
is 2^n word-clock cycles, with n held in a register as a code. One counter restarts at each step,
and the step's limit is reached when its bit n rises. A code written during its own step, after the
count has passed 2^n, takes effect the next time bit n rises. The waits default to 2^14 cycles
(20.5 us). That covers the slow loops' settling, 13.3 us at slow in
the ``loops`` bench (about 10,700 cycles), and the 20 us settling limit of the loops.

.. list-table::
   :header-rows: 1

   * - Step
     - Lane codes
     - Ends when
     - Wait or time-out code
     - Fail code on time-out
   * - Settle
     - ``cal`` high, ``agc`` 1111, ``thr`` 128
     - the wait has passed
     - ``WAITS`` 4:0
     -
   * - Calibrate
     - ``cal`` high, ``agc`` 1111, ``thr`` 128
     - ``offset_cal`` is done
     - ``TIMEOUTS`` 4:0
     - 1
   * - Light setup
     - ``agc`` 0000, ``dsel`` 0
     - the wait has passed
     - ``WAITS`` 12:8
     -
   * - Light
     - ``agc`` 0000, ``dsel`` 0
     - ``det`` is high for 16 cycles in a row
     - ``TIMEOUTS`` 9:5
     - 2
   * - Light settle
     - ``agc`` 0000, ``dsel`` 0
     - the wait has passed
     - ``WAITS`` 12:8
     -
   * - AGC
     - from ``agc_loop``
     - ``agc_loop`` is done
     - ``TIMEOUTS`` 14:10, and ``WAITS`` 20:16 after each step
     - 3
   * - PRBS
     - unchanged
     - the checker locks
     - ``TIMEOUTS`` 23:20
     - 4
   * - Scan (optional)
     - monitor codes from ``eye_scan``
     - ``eye_scan`` is done
     - ``TIMEOUTS`` 19:15
     - 5
   * - Ready
     - unchanged
     -
     -
     -

In the AGC step ``agc_loop`` adds a switch (lower gain) while ``det`` is high at ``dsel`` 3, and
takes one off only when ``det`` is low at ``dsel`` 0, the level that also detects light. The levels
are about 3.6 dB apart, so the window between them (about 11 dB) holds an AGC step of 3.3 to 4 dB
with room to spare and the loop cannot hunt.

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
not listed read 0 and ignore writes, and bits outside the fields read 0. Every wait, time-out,
scan step and word count is a power of two held as its exponent n (the value is 2^n), so each
takes 3 to 5 bits. Status is read from the engines' own registers, and nothing the engines hold is
stored again here, except the eye scan's last point.

The waits, time-outs and scan settings (0x10 to 0x12) can be written but read 0. After the flow's
synthesis every readable bit costs about three cells in the read multiplexer, and software knows
what it wrote. Only the lower five address bits are decoded for a read, and any address from 0x20
up reads 0.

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
     - ``PRBS_ERRORS``
     - R
     - 11:0 bit errors since lock, saturating
     -
   * - 0x04
     - ``PRBS_WORDS``
     - R
     - 31:0 words checked since lock, saturating
     -
   * - 0x05
     - ``SCAN_RESULT``
     - R
     - 6:0 codes per UI, 13:7 centre delay code, 15:14 centre phase select, 22:16 eye width in
       delay codes, 30:23 eye height in threshold codes
     -
   * - 0x06
     - ``SCAN_POINT``
     - R
     - last point: 7:0 threshold, 9:8 phase select, 22:16 delay code
     -
   * - 0x07
     - ``SCAN_ERRORS``
     - R
     - 15:0 mismatches of the last point
     -
   * - 0x08
     - ``SCAN_POINTS``
     - R
     - 17:0 points since the scan started (a scan gives at most about 132,000, so it never wraps)
     -
   * - 0x10
     - ``WAITS``
     - W
     - 4:0 settle after reset, 12:8 change wait after calibration and after light, 20:16 wait after
       each AGC step
     - 14, 14, 14
   * - 0x11
     - ``TIMEOUTS``
     - W
     - 4:0 calibration, 9:5 light, 14:10 AGC, 19:15 eye scan, 23:20 PRBS lock in words (for the
       sequencer and the checker)
     - 10, 24, 20, 26, 12
   * - 0x12
     - ``SCAN_SETTINGS``
     - W
     - 3:0 phase selects scanned, 10:8 delay step, 18:16 threshold step, 27:24 words per point
     - 0xF, 0, 0, 6
   * - 0x18
     - ``OVERRIDE``
     - R/W
     - bit k set forces code k, in the order ``t0``, ``t1``, ``t2``, ``t3``, ``mtrim``, ``thr``,
       ``mph``, ``mdly``, ``medge``, ``agc``, ``dsel``, ``cal``
     - 0
   * - 0x19
     - ``TRIMS``
     - R/W
     - 5:0 ``t0``, 11:6 ``t1``, 17:12 ``t2``, 23:18 ``t3``, 29:24 ``mtrim``
     -
   * - 0x1A
     - ``CODES``
     - R/W
     - 7:0 ``thr``, 9:8 ``mph``, 16:10 ``mdly``, 17 ``medge``, 21:18 ``agc``, 23:22 ``dsel``, 24
       ``cal``
     -

The sequencer's counter holds 2^26 cycles, so a code above 26 acts as 26, and ``WAITS`` 20:16
stops at 2^16 in the same way. ``SCAN_SETTINGS`` gives the eye scan 2^n words per point (up to
2^15) and steps of 2^n delay and threshold codes.

A write to ``TRIMS`` or ``CODES`` sets the values to force, and a read returns the codes on the
lane's port. With bit k of ``OVERRIDE`` clear the lane sees the logic's code k. With it set the
lane sees the forced value and the logic runs on unaware, so an override of ``agc`` or ``cal``
during bring-up can make a step fail. The forced values have no reset, so they must be written
before their override bit is set.

The defaults follow the bring-up's needs. A calibration takes 460 cycles, well within its 1,024. The
AGC takes at most five steps of its wait and sampling, which 2^20 cycles cover at the longest wait.
The checker locks about ten words after a clean seed, so 4,096 words give it hundreds of tries. The
light time-out (21 ms) and the eye-scan time-out (84 ms) keep their former ranges. The waits can be
set to four times the 2^14-cycle default.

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
- ``tb/unit/offset_cal_tb.sv`` (run by ``tests/test_rtl_cal.py``): five noisy stand-in samplers
  with a latency of six words, in range, beyond either end of the range and after an abort. Every
  trim must end within half a step and a quarter of the noise of its sampler's offset, and every
  unbracketed sampler must be flagged and left at 0. No word may be tallied for a sampler before
  its present trim has reached the decisions, which a calibration with ``SETTLE_WORDS`` at 1 must
  violate.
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
bring-up on PRBS31, AGC at 1 mApp, the same bring-up with twice each wait (the same codes), a
sampler offset beyond the trim range (fail code 1, that trim left at 0), and all-zero and all-one
input (fail code 4, no lock). Two cases send an inverted PRBS7 and an inverted PRBS31 stream (the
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
``cpu_minutes``, the CPU time of its iverilog and vvp runs over the three corners, which the project
row ``logic_bench_cpu`` in ``signoff/logic.toml`` holds to 4 minutes. It writes the training trace
and the eye scan's points for the plots. The planted fault ``logic_prbs_seed`` lets the checker seed
on dead words, which the dead-input cases catch.

``metra/training.py`` runs the same bench's bring-up and eye scan on one parameter file for the
benches that need the logic's codes: ``lane`` (trims, AGC and the eye centre, from which the data
samplers' phase correction is read off the parameter file's delay table), ``model`` (the trims the
error rate is read at) and ``overload`` (the AGC code at 1 mApp). At typical the lane bench also runs
the ``eye_scan`` case with its points written out, and reads a few of them back on the transistor
monitor fed with the lane's own sampler input (``metra/lane_scan.py``).
