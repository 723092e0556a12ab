Design failures
===============

Each failure met while designing, with its cause and the fix. Figures are from schematic runs.

Front end
---------

- **Dummy half's current 31 % high, mean-current loop saturated.** The quarter-size dummy had
  one-fin reference devices of its own. Fixed by sharing the mirror rails (``nmir``, ``pmir``)
  between the two halves.
- **±10 mV between the signal and dummy levels ate the offset pair's range.** The 16-fin OTA in
  ``dc_cancel`` had too much mismatch. Fixed with 64-fin OTA devices and a 200 uA offset tail.
- **Input resistance spread of 9 to 32 ohm.** The booster's current-source load left saturation at
  slow. Fixed with a diode load and a small source.
- **No headroom for lvt current sources at slow.** At the reference's density they need about
  0.2 V. Fixed with local slvt diodes at 5 uA a fin.
- **Bandwidth loss at slow from data fed back through the DCOC.** Fixed with an input RC on the DCOC
  and 2 pF on its outputs.
- **Feed-forward shelf to about 10 MHz in the offset loop.** Miller compensation in the DCOC left a
  -7 dB feed-forward floor, and a nulling resistor served one corner only. Fixed with capacitors to
  ground.
- **169 pA/sqrt(Hz) input noise and 16.8 GHz at slow.** The large sink and load gates hung directly
  on small diodes, multiplying the mirror noise and coupling data into the rails. Fixed with RC
  filters on those gates (29 pA/sqrt(Hz), 21 GHz).
- **Input device at 1.38 mA at slow.** Fixed by raising the sink from 340 to 380 fins.
- **AGC steps of 5 to 9 dB.** Fixed by resizing the switches to 12, 16, 20 and 28 fins.
- **No operating point at fast with the offset loop closed around the chain.** The mean-current
  loop's return device (160 fins, in weak inversion) had an unbounded current, so while ngspice
  searched for the operating point it could drive the TIA input to the rail. Fixed with 100 ohm of
  source degeneration on that device and a stacked OTA in ``dc_cancel``, which also cut the loop's
  systematic error from 10.6 mV to 2.6 mV mean at the S2D output (30 draws at fast).

- **Overload eye closed at AGC 1111 at typical and fast.** The dummy half was held at its highest
  gain, so its output sat about 62 mV below its inverter input across the whole feedback resistor.
  The mean-current loop holds the signal half at that level, and at low gain the signal half's
  feedback resistance needed more current for the same drop than its input device carried: at 1111
  the loop cut the input device off (0.64 mA at 0000), and at slow the input resistance rose to
  42.8 ohm. Fixed by giving the dummy the signal half's AGC code, so its quarter-size switches
  shrink its drop with the signal half's. The input device now carries 0.56 mA at 1111 at typical,
  and the overload eye at 1 mApp is 0.78 to 0.83 UI at slow at every code (``overload``,
  ``--agc-code`` runs).

Amplifier chain
---------------

- **Stage gain below 0 dB at slow.** lvt pairs at 10 to 15 uA a fin have too little gm for a 0.2 V
  load drop. Fixed with slvt pairs at about 2 uA a fin.
- **CH1 gain collapse at slow.** A 0.34 V first-stage node put the input pair in triode. Fixed by
  holding the first load's drop near 0.18 V.
- **CH3 saturated at -263 mV in the first bench.** The offset pair was held at a fixed level.
  Fixed by closing the offset loop in the bench.

Samplers
--------

- **No output edge at the decision point.** The SR latch loaded the StrongARM differently in its
  two states. Fixed by driving the bottom device of each NAND stack.
- **+1.7 mV offset at trim code 0 with mismatch off.** The sign bit's single capacitor and the
  magnitude bits had different driver strengths. Fixed with a mirrored six-segment sign bit.
- **43 ps decision at slow.** lvt devices and a slow first latch edge. Fixed with slvt devices, a
  16-fin tail and 4 and 5-fin latch devices (30.7 ps).

Demux and clocks
----------------

- **Hold slack of a plain ck0 shift register equals the flop's clock-to-q,** 19.7 ps at fast,
  under 20 ps. Fixed with interleaved ck180 flops, so each shift step has half a period of setup
  and hold.
- **Divider hold of 22.5 ps at typical.** Both flops of the Johnson counter share one edge. Fixed
  with four inverters of hold delay in each path (42 ps at typical, 32 ps at fast).

- **Lane operating point not found with a 10-transistor flop and a dynamic divider.** Their storage
  nodes float at DC. The slave latch, closed while the clocks start low, was kept static.
- **Demux bench stalled with a 2 ps step ceiling** at the first clock edge (timestep too small, with
  trapezoidal and gear integration). Fixed with a 1 ps ceiling. The bench now runs at 1.5 ps, which ran at
  every corner and moved every slack by at most 0.08 ps.

Lane
----

- **Lane run did not finish in 30 minutes at typical.** The demux's 50 flops, then of 20
  transistors each, set a sub-picosecond time step nearly all the time; a 0.6 ns profile took
  130 s with the demux and 21 s without it. Gear integration with a 1 ps step ceiling and a
  14-transistor flop bring a whole lane run to 9.9 to 12.6 minutes a corner. The 10-minute budget
  is still missed (``lane-cpu-time``).
- **Lane stalled at 1.59 ns with a 2 ps step ceiling** (timestep too small on the reference node).
  Fixed with the 1 ps ceiling.
- **28 bit errors of 176 at typical in the first whole lane run,** with a 471 mV eye at the sampler
  input. All were zeros read as ones or ones as zeros near transitions: the samplers decided about
  0.3 UI after the eye's centre. The phase was placed at the peak of a saturated, flat-topped pulse
  response, which sits late, and the clock's delay was measured from the node behind the source
  resistance, which misses half the source's ramp. Fixed by taking the midpoint of the pulse's
  half-height crossings and the delay from the source's own edge: 0 errors at every corner.
- **A lane started at 0 A was not refused for its drift.** The mean-current and offset loops
  integrate on 300 pF and 40 nF, so their states move under 0.1 mV in a 7.5 ns run even from a cold
  start (``make lane-cold-start``, typical), well inside the 1 mV drift limit. The run still fails,
  with 63 bit errors of 144, because the TIA's mean is not yet returned. The drift check now runs
  before the comparison, over the whole sent pattern; a loop-error figure that catches an
  unsettled start is still to come.

Junction capacitance and the redesign for it
--------------------------------------------

- **No junction capacitance at all in the first lane.** The kit's BSIM-CMG cards carry no junction
  geometry, so without ``asej``, ``adej``, ``psej`` and ``pdej`` on each instance no drain or source
  had any. Fixed in the netlister, from the fin count. Every block then slowed: the TIA with S2D
  fell from 20.9 to 12.5 GHz at slow, the chain from 27.8 to 17.7 GHz, each stage from 46 to
  28 GHz, the sampler's decision rose from 30.7 to 51 ps and its trim range fell to 27.6 mV, and the
  demux's load-flop hold fell to 19.2 ps.
- **TIA at 12.5 GHz at slow.** The RGC's current transfer set the limit, not the shunt stage: the
  booster's output node carried about 29 fF against 1.6 mS, a slow second-order input with the
  250 fF of photodiode and pad. Fixed with a low-density 444-fin input device, fewer sink and load
  fins and a wider inverter (16.7 GHz).
- **S2D rejection with ``cal`` high fell to 47.7 dB.** Leakage of the 200-fin main tail carried
  signal. Fixed with a 100-fin tail at twice the density (53 dB at slow).
- **S2D output level of 0.60 V cut CH1's gain from 6.4 to 3.2 dB**, leaving the chain at
  16.06 dB. Fixed with a common 110 ohm resistor above the loads (0.49 V at slow).
- **``gm_bias`` 35 % low with the lane's mismatch draw.** The constant-gm loop amplifies its diode's
  offset. Fixed with devices four times wider at the same density (18 % low).
- **Noise bench read about 7 % low.** A sweep of 20 points a decade stops at 17.8 GHz. Fixed with a
  linear grid that ends at 19.2 GHz.
- **Chain stages at 28 to 31 GHz at slow.** Pairs at 2 uA a fin gave too little gm for their drain
  junctions. Fixed with pairs near 5 uA a fin and stage scales of 1, 1.25 and 1.5 (39 to 41 GHz).
- **Sampler decision of 51 ps and trim range of 27.6 mV at slow.** Fixed with a 64-fin tail,
  smaller latch and precharge devices, 3-fin slvt trim units with 6-fin plate drivers (37.9 ps and
  49 mV). A 1-fin first-stage precharge gave 24 mV of hysteresis, 3 and 4-fin trim units with a
  2-fin precharge showed memory of the last decision, and a larger tail shrinks the trim range.
- **Retime hold of 18.8 ps and load-flop hold of 19.2 ps at slow** once the sampler was faster and
  ``ck1g6`` came late. Fixed with a two-stage clock buffer and a stronger divider output.

Slow loops in 68 pF
-------------------

- **Offset loop peaking of 9 dB with a two-stage Miller integrator.** Its right-half-plane zero
  fell on the crossover. Fixed with a 20 uA second stage and a nulling resistor in ``dc_cancel``,
  and a single-stage ``dcoc``.
- **DCOC railed at slow, sampler DC at -56 mV.** slvt PMOS devices at 110 C carry about 0.1 uA a fin
  with no gate drive. Fixed with lvt devices in the DCOC.
- **Degenerating the first OTA stage gave 21 to 40 mV between the signal and dummy levels.** It
  multiplies the mirror's mismatch. Reverted.
- **A 0.5 mA light step settled in 21.5 us at slow.** The mean-current loop slews while the DCOC
  integrates the saturated error. Fixed with a 0.65 uA DCOC tail (13.3 us).
- **A 30 uA standing sink no longer covered the offset between the TIA halves** after the TIA
  redesign. Fixed with 100 uA.
- **Time step collapsed in the loops bench** with evaluating StrongARMs on static clocks, and at the
  constant-gm rail in slow transients. Fixed with the sampler clocks held low and gear integration.

Monitor clock
-------------

- **A 16-step segment added less than 16 fine steps.** Channel charge of the load capacitors flowed
  through 1-fin enable drivers. Fixed with drivers sized to their load.
- **Clock pulses lost at code 127 at slow.** Nodes loaded with 16-fin pairs could not swing in half
  a period. Fixed by spreading each segment over three nodes.
- **A NAND phase select had 14 ps between its paths.** Replaced by a transmission-gate tree (1 to
  2 ps).
- **17 reversals at fast at segment boundaries.** A segment was worth 16 fine steps at fast but
  17.5 at slow. Fixed with fine line drivers of 2^j fins and 32-fin segments.

Model and lane bench
--------------------

- **No operating point with two StrongARMs evaluating** in the characterisation deck, and a
  fallback transient of about 10 CPU minutes. Fixed by holding every clock low.
- **Each whole-lane operating point cost about 30 CPU s.** Fixed by taking the pulse response from
  one ``.ac`` and an inverse FFT, and the AGC and DC-sweep runs from a front-only level.
- **``.noise`` produced no data** after a ``save`` list. Fixed by dropping the ``save``.
- **Lane and front-only decks drew different mismatch** when a level file changed between the two
  runs. Now caught by reading one device's draw in both.
- **Model eye 4 to 16 % taller than the transistor eye.** The transistor lane shows about twice the
  model's first post-cursor; the samplers' data-dependent kickback and the precharge-only sampler
  load of the AC deck are the likely causes. Inside the 20 % row.

Operating point
---------------

- **No plain-Newton operating point in any bench.** The kit's BSIM-CMG model has no voltage
  limiting, so Newton from zero fails even on one diode fed by a current source. Nodesets at the
  clocks-low state fixed the demux bench and all but one operating point of the sampler bench; the
  front end, loops and lane still reach theirs through gmin stepping (``operating-point``).
- **An operating point started from another code set's solution ran away at fast.** Nodesets from
  the code-0 solution, given to the operating point at the lane's codes, sent dynamic gmin stepping
  past 8 CPU minutes at fast, against 53 s from scratch. Fixed by solving from scratch first and
  starting from the code-0 nodesets only when that fails.
- **A behavioural source ran on past its last point.** ngspice's ``pwl()`` in a B-source carries
  its last segment on instead of holding it: a lane test deck's photocurrent went to -17 mA, and the
  offset bench's preset kept ramping past 190 ps so that every search ended at its edge. Fixed by a
  last point far past the run's end at the final level in every such source.
- **An operating point under KLU fell back to source stepping.** The monitor bench's load deck,
  flop-heavy, lost its plain-Newton operating point at fast when KLU replaced the sparse solver.
  Fixed with nodesets and an ``.ic`` on the divider.
- **The lane's coarse delay table lost its clock probes.** Once the delay bench's deck saved only
  the vectors it reads, the probes that the lane adds to its ``wrdata`` line were not saved, and
  ngspice stopped on a missing vector. Fixed by adding the probes to the deck's ``save`` line too.

AGC sense
---------

- **The lowest detector level sat above the 100 uApp swing.** The first detector tripped at 37, 49
  and 26 mVpp at typical, slow and fast for its lowest threshold, while 100 uApp gives 33 to 35 mVpp
  at the TIA output, so bring-up never saw light at typical and slow. The single preamp (gain 3.4)
  left a large rectifier dead zone, and it compared ``sig`` with ``dum``, whose static offset (6 to
  9 mV) was rectified as swing: in the dark, det was already high at typical. Fixed with a second
  preamp stage, AC coupling between the stages, ``sig`` compared with its own 40 ns mean, and a new
  threshold string. The levels are now 16, 24, 37 and 57 mVpp at typical (25 to 106 at slow, 11 to
  35 at fast), so the lowest is under the 100 uApp swing and the highest above it at every corner.
- **The loops bench's light step stops at slow since the detector joined the front end.** The time
  step collapses at ``ngm`` 12.4 us into the run, in the step to 0.5 mA, so the bench gives no value
  at slow. Three deck variants (the lane's tolerances, a 2 ns step ceiling, ``gmin`` alone) each ran
  one corner more and stopped at another. The cause was a load latch left metastable, not the
  detector (see Loops bench below).
- **The lane's operating point failed with the detector in the front end.** With the comparator
  balanced in the dark, dynamic gmin stepping failed at every corner and true gmin stepping ran for
  more than 6 CPU minutes. Fixed with nodesets on the comparator's output stage (det low).

Monitor
-------

- **The monitor slice and its capture stop the lane's operating point converging.** With the
  threshold-DAC slice, or the monitor's 1:4 and capture, in ``metra_lane``, dynamic gmin stepping
  fails at every corner, and true gmin stepping, source stepping and a transient operating point
  each ran for more than 6 CPU minutes without a result; nodesets on the DAC's switch nodes and a
  1 Tohm shunt on every node did not help. The cause was found later in copies outside the
  repository: the kit's BSIM-CMG has no voltage limiting, so the lane reaches its operating point
  only through gmin stepping, which keeps nodesets for its first step only. The threshold DAC's
  leg inverters and the capture's flops whose clock is high at the start (master node held by
  leakage alone) then find no way back. Nodesets on the DAC's legs at their code's levels, and
  nodesets for every other node from an operating point of the present lane at the same codes,
  bring the whole lane to its operating point by plain Newton at every corner in 7 to 11 CPU s.
  In the lane, the capture's four flops on ``ckc`` still stopped dynamic gmin stepping, even with
  ``d`` tied low and 100 Mohm holds on their master nodes. Fixed with a seed: an operating point of
  the lane without its samplers, demux and monitor at the same codes (3 to 6 CPU s, ``lane_seed``),
  whose nodesets every lane deck includes, with per-code nodesets on the DAC's legs, ladder and
  outputs, the monitor's trim plates and the capture edge (``monitor_nodes``). Plain Newton then
  converges in about 4 CPU s at every corner.
- **The clock deck lost its operating point with the seed of other codes.** The clock deck first
  got the seed made at the logic's codes while it ran at the default ones. Fixed by making the
  seed again at the codes each deck runs at.
- **The monitor's trip search ended at its edge at fast.** Trim code 8 moves the monitor's trip by
  about 61 mV at fast (6.95 mV a code), past the search's span. The search now spans 128 mV each
  way.
- **The capture edge chosen by the rule could sit under 20 ps from the word change (-2.5 ps at
  slow).** The monitor's divider started in any of four states against the data divider, and in 10
  of 16 cases a corner neither edge's word jumped over the delay span, so the rule had nothing to
  choose by. Fixed by loading the word on ``ck1g6`` retimed into the monitor clock (a sync flop on
  ``lck``, a settle flop half a period later) in place of the divider, with two select cells that
  delay both capture edges by about 40 ps. The word now changes between the capture edges at every
  setting, with at least 56.0 ps to either edge (slow, bench ``monitor``), and the eye scan's first
  pass takes the one-decision framing step where the sync flop's edge passes ``ck1g6``
  (``doc/attempts/capture_margin_4.rst``).
- **The monitor's chain deck lost its start state with the lane's draw.** Its operating point fell
  back to source stepping, which drops the level's nodesets, so drawn latches settled to a one or
  in between (word line ``w2`` at 0.34 V at typical, resolved only at 81.9 ps), and at slow the
  first measured word changed on three lines only. Fixed by holding the capture's start state with
  ``.ic`` during the operating point; on the deck's own draw every figure is unchanged (latency
  356.46, 408.60 and 326.00 ps, as in the last CI monitor run).
- **The characterisation's monitor delay table was wrong.** It read each delay modulo one clock
  period, while the real delay is 1.3 to 2.6 periods, and it caught code changes in flight: 10
  reversals and 14 ps steps at typical, where the delay bench shows none. The parameter files now
  take their table from the delay bench's own deck, with the buffered phases probed.

Model
-----

- **The model's error rate set noise and eye on different scales.** The eye is in DC-equivalent input
  current, but sigma was the input-referred density integrated to a 19.2 GHz brick wall, which kept
  noise the slow corner's roll-off removes and dropped what fast's chain passes above 19.2 GHz
  (design review finding P1): the row read -5.8 at slow and -15.0 at fast. The rate now takes the
  whole-band noise at the sampler input and the StrongARM's own noise through the DC gain, -8.7 at
  slow and -11.4 at fast; the brick-wall figure stays for the stretch sensitivity row.

- **The model's trim step was a straight line.** It was read between codes -8 and +8 after a 1
  only, so at slow the logic's codes left the transistor samplers 11 to 14 mV from target (design
  review finding P4). The step is now a secant to the code expected to trim each sampler to the level
  calibration sees, searched after a 1 and after a 0 with the offset bench's functions. The lane's
  residual at slow stayed at 13.1 mV, which the lane bench's new trip search shows to be the front
  end's resting level at the sampler input (12.9 mV) rather than the step.

Logic
-----

- **The model stopped on the logic's codes before reset.** The lane model reads ``agc`` at time zero
  and stopped on an unknown code, before the reset edge reaches the logic. The logic bench first
  showed the model 1111 until the logic drove a known code. Fixed in the model: its gain waits for
  a known code at start and holds through an unknown one, and the bench connects ``agc`` directly.
- **A restart left the engines running.** A restart reset only the sequencer, so offset
  calibration, the AGC loop, the PRBS checker and the eye scan went on with their old step, and in
  19 of 25 restart instants the new AGC start was dropped while the loop was busy (design review
  finding P8). Fixed with a synchronous abort on every engine, driven by the registers' restart; the
  logic bench's 25 seeded restarts spread over every step and corner now end with the codes of a
  clean start.
- **The PRBS checker never locked to an inverted stream.** It seeded only on a window that follows
  the recurrence, which an inverted PRBS31 misses on every bit, so bring-up ended in a time-out with
  fail code "no pattern" (finding P7). Fixed by also seeding on a window that misses on every bit,
  flagging the inversion in STATUS and counting errors against the inverted expectation.
- **The logic bench's codes hung on the simulator's event order.** Reset was released on a clock
  edge, so whether the word-clock divider started on that edge or the next depended on Icarus's
  order of events, and one trim moved by a code between otherwise equal runs. The bench now
  releases reset between clock edges.
- **The eye scan's tracked offsets from 32 up compared against the wrong monitor word.** In the
  two-word history those offsets were first paired with the raw monitor word instead of the one held
  two words, so nothing on the falling capture edge was clean, the edge choice went wrong and the scan
  took three times its cycles. The unit bench's four-phase case caught it, and those offsets now
  pair with the word held two words.

- **The calibration unit bench stopped catching a short settle.** Once each sampler's majority
  tallied 32 words a trial, a few words counted before the new trim arrived no longer moved it, so
  the case with one settle word passed. The bench now checks that every tallied word was decided
  with the trims on the port, which a short settle breaks about 120 times a case.

Logic flow
----------

- **Hold missed on the lane inputs ``d`` and ``m`` by 28 and 23 ps.** Their minimum input delay was
  0, and ``clk_word`` is the pair registers' load select, so the word clock reaches their D pins as
  data and the resizer passed over some of these endpoints. Fixed with the demux bench's measured
  clock-to-output at fast (19.7 ps) as the minimum input delay, and a post-tree step that buffers
  any lane input still short of the hold margin (it added none in the runs of record).
- **The flow's hold repair stopped early.** With both corners in one session, the output hold checks
  at fast take the ``clk_word`` port's latency at slow, about 140 ps wrong, and the resizer stopped on
  them with 316 endpoints untouched. The repair after the tree now leaves the outputs' hold checks
  out and restores them after it; one corner at a time, output hold on the routed logic holds by at
  least 40 ps.
- **Timing-driven placement crashed.** At 45 % utilisation global placement stopped twice on a failed
  assertion in OpenSTA's required-time search, called from the rebuffering that timing-driven
  placement runs. It is turned off (``GPL_TIMING_DRIVEN = 0``).
- **The flow cost more than CI could carry.** Pin access took 1.7 CPU minutes and was paid twice, and
  two threshold-voltage cell sets doubled the cell types. Low-threshold cells alone and two sites of
  padding a side in global placement (one in detailed placement) cut pin access to 0.2 CPU minutes,
  and a run of the 8,157-cell logic took 22.5 CPU minutes with a clean route in four iterations.

Loops bench
-----------

- **The loops bench's light step stopped at slow on a metastable load latch.** With every clock low,
  the operating point, which is reached through gmin stepping where the slice's nodesets do not
  hold, left the SR latch of load sampler ``xsa1`` at its metastable point (``q1`` 0.32 V, ``qb1``
  0.23 V). The transient, at 5 ns steps, kept it there until it drifted off in the step to 0.5 mA,
  and the time step collapsed (reported at ``ngm``). The detector only moved which latch lands
  there. Fixed in the bench with ``.ic`` on every load latch (``q`` at 0, ``qb`` at ``vdd``), which
  acts on the transients' operating point only. Slow now runs to the end, and typical and fast print
  the same figures as before (``doc/attempts/loops_timestep_4.rst`` and ``_5.rst``).
