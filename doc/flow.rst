Logic through the stock flow
============================

The logic (``rtl/``, top ``metra_logic``) goes through the stock OpenROAD flow (ORFS) of the asap7
platform by one script, ``flow/run.sh``. It copies ``flow/config.mk``, ``flow/constraint.sdc`` and
the RTL into a run folder outside the repository, or under ``build/``, and runs ORFS there with two
threads and ``TMPDIR=/tmp``. Bench ``flow`` (``metra/flow_bench.py``, ``signoff/flow.toml``) runs
the script in its own folder, times the routed design again at each corner and prints the figures.
``make flow`` does the same into ``build/flow`` and redraws the layout plot.

Synthesis and cells
-------------------

ORFS reads the SystemVerilog with its slang front end and synthesises flat, with the slow Liberty
(``CORNER = WC``). We leave the platform's adder map out. It maps every adder to the kit's full-
and half-adder cells, which ripple, and after the floorplan's repair the PRBS error count missed
the slow corner by 1.38 ns. ABC's own mapping of the same RTL missed it by 0.28 ns.

The cells are the low-threshold (LVT) ones, and timing repair may swap in super-low-threshold
(SLVT) cells. With the regular (RVT) cells the PRBS error count and the eye scan's window
arithmetic missed the word clock at the slow corner by up to 0.27 ns after the clock tree was
built, and with LVT cells the floorplan's timing had 30 ps to spare. The cost is leakage, which
the power figure includes.

Constraints
-----------

``flow/constraint.sdc`` is in ps and fF, as the asap7 Liberty is.

.. list-table::
   :header-rows: 1

   * - Clock or port
     - Constraint
   * - ``ck1g6``
     - 625 ps at the port
   * - ``clk_word``
     - generated, ``ck1g6`` divided by 2, on the gate that drives the ``clk_word`` net
   * - ``d``, ``m``
     - input delay 125 ps (max) and 0 (min) from ``ck1g6``
   * - ``reg_addr``, ``reg_write``, ``reg_wdata``
     - input delay 250 ps (max) and 0 (min) from ``clk_word`` at its port
   * - every output but ``clk_word``
     - output delay 250 ps (max) and 0 (min) from ``clk_word`` at its port, 2 fF load
   * - ``rst_n``, ``det``
     - false path
   * - every cell and net delay
     - derate 0.95 early, 1.05 late

The word clock is declared on the gate after the divider flop, not on the flop's output. The flop's
output also feeds its own D, and a generated clock there stops the tree builder. The gate is found
from the ``clk_word`` net, because synthesis names it freely. Outputs are left without port
buffers (``BUFFER_PORTS_ARGS = -inputs``). A buffer on the ``clk_word`` port makes the tree builder
take the whole word-clock net as already buffered, and it then skips the net's 2,000 flops.

The register port and the word are read by a host on the ``clk_word`` it receives, so their port
delays count from that port (``-reference_pin``). The lane's codes drive DACs and switches with no
clock, and we hold them to the same output budget so that each settles within a word period.

``rst_n`` asserts every flop at once and is released through ``reset_sync``. ``det`` is the
lane's comparator with no clock relation and is read only through ``sync2``. Both are cut from
timing. There is one multicycle exception, on hold only. The pair registers in ``rx_deser`` load
on the ``ck1g6`` edge where ``clk_word`` falls, so a pair holds for a whole ``ck1g6`` period after
the ``clk_word`` edge that captures it. The word clock's reset synchroniser is released a ``ck1g6``
period before the divider's first edge. The hold checks from these registers into ``clk_word`` are
therefore moved one ``ck1g6`` edge on. Without the exception OpenSTA checks them at the same edge,
and the word clock's tree latency makes them fail by 0.26 ns at the fast corner.

Floorplan and corners
---------------------

The core is sized by utilisation (45 %, square, 2 um margin), with a placement density of 0.60.
The flow repairs at both Liberty corners in one session (``CORNERS = slow fast``): slow is SS at
0.63 V and 100 °C, fast is FF at 0.77 V and 25 °C, as the platform defines them. The slow corner's
supply is below the specification's 0.665 V. Hold repair works to a 10 ps margin, and setup
repair to the worst tenth of failing endpoints (``TNS_END_PERCENT = 10``, no last-gasp pass) to
hold the run's time.

With both corners loaded in one session, OpenSTA gives the divided word clock the slow corner's
latency up to its divider at the fast corner too, so the flow reports hold misses on the register
port that do not exist at either corner alone. The bench therefore times the routed design again
with one corner loaded at a time (``flow/sta_corner.tcl``): the final database, the SDC that the
flow wrote, and the SPEF that OpenRCX extracted. These runs give the slack figures.

Figures
-------

The bench prints ``route_violations`` from the detailed router's last count, ``setup_slack_ps`` and
``hold_slack_ps`` as the worst of the two corners, and ``derate_pct`` as the smaller of the early
and late margins in the flow's final SDC. Power is OpenSTA's estimate in the flow's final report, at
each corner, with OpenSTA's default activity and no simulated workload. The cell count
excludes tap cells and fill.

Results so far
--------------

The run of record is ``signoff sim signoff/metra.toml flow --out /tmp/flow/sim_clean``, started
with the configuration above. Its detailed router's first pass took 47 CPU minutes (24 minutes on
two threads) and left 4,278 violations, and the run was stopped in the second pass at 3,222, so the
table gives what its earlier steps reported, and the per-corner timing that we ran on its
global-route database (``5_1_grt.odb`` with placement parasitics, one corner loaded at a time, the
same commands as ``flow/sta_corner.tcl``). None of these figures is the sign-off figure, which
needs the routed design and its SPEF.

.. list-table:: Flow run ``sim_clean``, up to global routing, layout estimate
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - Cells after synthesis
     - 17,103 instances, 2,360 um2
     - Yosys and the floorplan log
   * - Cells after global routing
     - 17,346 logic and 2,114 tie cells (20,263 with taps), 2,555 um2, 49 % of the core
     - ``report_cell_usage``
   * - Setup slack, slow and fast
     - +105 ps and +362 ps
     - OpenSTA, placement parasitics
   * - Hold slack, slow and fast
     - -27.9 ps and -23.3 ps, on ``d`` and ``m`` into ``rx_deser``
     - OpenSTA, placement parasitics
   * - Power at 800 MHz, slow and fast
     - 0.73 mW and 0.71 mW (leakage 0.30 mW at slow)
     - OpenSTA estimate in the flow's global-route report
   * - CPU time up to global routing
     - 42.6 min (global placement 4.1, clock tree 10.2, global route 20.1)
     - ORFS step logs

The remaining hold misses are the lane's inputs ``d`` and ``m``, which reach the ``ck1g6`` flops
before the clock tree does (0 ps minimum input delay). The flow's hold repair stopped on the
register port's misses that only the mixed-corner session sees, and left these unrepaired.

The run takes far more than the 15 CPU minutes planned. The design has about 17,000 cells, and
every flop with an asynchronous reset uses the kit's set-and-reset flop, whose set pin takes its
own tie cell (2,114 of them), which adds to placement and pin access.

Earlier runs on the way here (all at the slow corner, the flow's own reports unless noted):

.. list-table::
   :header-rows: 1

   * - Change
     - Worst setup slack
   * - RVT cells, the platform's adder map
     - -1,376 ps after the floorplan's repair (PRBS error count)
   * - RVT cells, ABC's adders
     - -284 ps after the floorplan's repair, -274 ps after the clock tree (per-corner OpenSTA)
   * - LVT cells, ABC's adders
     - +30 ps after the floorplan's repair

The planted fault ``flow_derate_dropped`` (``tests/cases/fault_flow_derate.patch``) removes the
derate from the constraints. The flow's final SDC then carries none, the bench reads 0 %, and row
``flow_derate`` (at least 5 %) must fail. Its run on a patched copy of the project
(``signoff sim signoff/metra.toml flow --out /tmp/flow/sim_fault``) was stopped in detailed routing,
so the fault is not shown caught yet.

Because one run takes well over an hour, ``signoff/flow.toml`` is not yet included in
``signoff/metra.toml``: CI does not run the flow, and the four flow rows, the layout fault and the
flow's time stand in the open list.
