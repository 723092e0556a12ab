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
(``CORNER = WC``) and ABC's speed script to the 1,250 ps word clock. We leave the platform's adder
map out. It maps every adder to the kit's full- and half-adder cells, which ripple, and after the
floorplan's repair the PRBS error count of the first logic missed the slow corner by 1.38 ns.

The cells are the low-threshold (LVT) ones alone. With both LVT and super-low-threshold cells, half
of the cell types after synthesis were SLVT twins of LVT cells, and the router's pin access, which
works on every distinct cell placement, cost twice as much. With the regular (RVT) cells the first
logic missed the word clock at the slow corner by up to 0.27 ns.

The logic is 5,757 cells after synthesis (17,103 for the first logic), and the floorplan adds 345
tie cells for the unused pins of the reset flops.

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
     - input delay 125 ps (max) and 19.7 ps (min) from ``ck1g6``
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

The minimum input delay on ``d`` and ``m`` is the demux bench's smallest delay from the rising
``ck1g6`` edge to a word output change at fast on the schematic (``ck1g6_to_word_min_ps``, 19.74 ps,
``signoff sim signoff/metra.toml demux --corner fast``), rounded down. At slow the same figure is
37.31 ps, well inside the 125 ps maximum.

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

The core is sized by utilisation (30 %, square, 2 um margin), with a placement density of 0.45 and
two sites of padding a side in global placement (one in detailed placement). The padding cut the
router's pin access from 1.7 to 0.2 CPU minutes, and the low density lets the detailed router
finish in four iterations. Timing-driven global placement is off, because it stopped twice on a
failed assertion in OpenSTA's required-time search.

The flow repairs at both Liberty corners in one session (``CORNERS = slow fast``): slow is SS at
0.63 V and 100 °C, fast is FF at 0.77 V and 25 °C, as the platform defines them. The slow corner's
supply is below the specification's 0.665 V. Hold repair works to a 20 ps margin, because the
register port lost about 9 ps from placement to routing, and setup repair to a 30 ps margin on the
worst tenth of failing endpoints (no last-gasp pass).

The timing repair after the clock tree runs in the project's own hook (``flow/post_cts.tcl``,
``SKIP_CTS_REPAIR_TIMING = 1``): it reads the SDC again with the tree built, propagates the clocks,
repairs and legalises. With both corners loaded, the output hold checks at fast take the
``clk_word`` port's latency at slow, about 140 ps wrong, and the resizer stopped on them with 316
endpoints untouched, so the outputs' hold checks are left out of this repair and restored after it.
The hook then buffers any input ``d`` or ``m`` whose hold slack is still under the margin, because
the pair registers' load select is ``clk_word`` itself and the resizer passes over some of those
endpoints; it added no buffer in the run of record. Global routing takes the project's layer
adjustment of 0.30 from its own ``FASTROUTE_TCL`` (the platform's file fixes it at 0.25), and runs no
incremental repair (``SKIP_INCREMENTAL_REPAIR = 1``).

OpenSTA gives the divided word clock the slow corner's latency up to its divider at the fast corner
too when both corners are loaded, so the bench times the routed design again with one corner loaded
at a time (``flow/sta_corner.tcl``): the final database, the SDC that the flow wrote, and the SPEF
that OpenRCX extracted. These runs give the slack figures.

Figures
-------

The bench prints ``route_violations`` from the detailed router's last count, ``setup_slack_ps`` and
``hold_slack_ps`` as the worst of the two corners, and ``derate_pct`` as the smaller of the early
and late margins in the flow's final SDC. It also prints the cells after synthesis
(``synth_cells``), the tie cells, the distinct cell types, the threads (two) and the CPU minutes of
every step and of the whole run, user and system time of every process. Power is OpenSTA's estimate
in the flow's final report, at each corner, with OpenSTA's default activity and no simulated
workload. The cell count of the final netlist excludes tap cells and fill.

Results
-------

The bench runs in CI (``signoff/flow.toml`` is included in ``signoff/metra.toml``) with a 40-minute
time-out. The run of record is ``signoff sim signoff/metra.toml flow --out build/flow_final`` at
commit ce98ed1.

.. list-table:: Flow run ``flow_final``, routed design, each corner timed alone
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Route violations after the detailed router (1,328, 79, 53, then 0)
     - 0
     - 0 (row ``flow_violations``)
   * - Setup slack, slow and fast, 5 % derate
     - +283.4 ps and +447.9 ps
     - at least 0 (row ``flow_setup_slack``)
   * - Hold slack, slow and fast, 5 % derate
     - +19.7 ps and +12.3 ps
     - at least 0 (row ``flow_hold_slack``)
   * - Cells after synthesis
     - 5,757
     - at most 6,000 (row ``flow_cells``)
   * - Cells of the final netlist, tie cells, cell types
     - 6,734, 345, 53
     -
   * - Cell area and utilisation
     - 900 um2, 34 %
     -
   * - Power at 800 MHz, slow and fast
     - 0.453 mW and 0.564 mW
     - a flow estimate
   * - CPU time of the run, two threads
     - 16.3 min (12.5 of it detailed routing, 0.7 the tree and its repair, 0.6 global routing), 9.4 min wall
     - at most 25 (row ``flow_cpu``)

The planted fault ``flow_derate_dropped`` (``tests/cases/fault_flow_derate.patch``) removes the
derate from the constraints. The flow's final SDC then carries none, the bench reads 0 %, and row
``flow_derate`` (at least 5 %) fails. CI runs it on a patched copy, one more flow run.

Earlier runs on the way here are recorded in ``doc/attempts/flow_hold_1.rst``, ``_2.rst`` and
``flow_cost_1.rst`` and ``_2.rst``. The first logic (17,103 cells) ran 42.6 CPU minutes to global
routing, and its detailed router left 4,278 violations after its first pass. Stand-ins of about
5,600 to 8,000 cells routed clean in 18 to 28 CPU minutes, and the 8,157-cell logic of commit
570eef8 in 22.5 (flow run ``run_2``, setup +32.7 ps at slow, hold +15.4 ps at fast).

.. image:: img/logic_layout.png
