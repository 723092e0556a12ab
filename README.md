# METRA

METRA is one 25.6 Gb/s NRZ optical receive lane for the electrical side of a 25G optical module, designed at transistor level on the ASAP7 predictive FinFET kit at 0.7 V ±5 % and 0 to 110 °C junction. Photocurrent from a PIN photodiode arrives over an organic-package trace at a regulated-cascode shunt-feedback TIA. Three active-feedback Cherry-Hooper stages with no peaking give just enough gain for four quarter-rate StrongARM samplers to do the large-signal work, and a transistor 1:4 demux hands 16 bits at 1.6 GHz to the logic. A constant-gm bias holds every gain stage's gm times R over the resistor spread, and a fifth StrongARM on a phase-selected, 7-bit delayed clock is the eye monitor. A Wiener model fitted from block runs at each corner states the eye, the error rate and the sensitivity, and real-number SystemVerilog models read its parameters, so that the logic (PRBS checker, offset calibration, AGC, eye scan and bring-up sequencer) trains the lane on the model of its corner before the transistor lane runs on the codes it found.

```
 photodiode  pad   trace 25 ohm       TIA halves           S2D               Cherry-Hooper x3        samplers           demux
 1 A/W ──┬── 100 fF ══════════════► signal RGC-SF ─────► main pair ─┐                             ┌► SA0 + SR ┐
 150 fF  │        2 dB @ 12.8 GHz ▲ dummy RGC-SF ─ LP ─►  cal pair  ├─► CH1 ─► CH2 ─► CH3 ──┬──┼► SA1 + SR ├─ 1:4 ─► d<15:0>, ck1g6
                                  │                       offset pair ◄── DCOC ◄────────────┘  ├► SA2 + SR │   @ 1.6 GHz
        mean-current loop ────────┘                                                            ├► SA3 + SR ┘
   constant-gm bias ─► TIA, S2D, chain                                                         └► monitor SA ◄─ phase select ◄─ 7-bit delay ◄─ mph, mdly
   signal TIA ─► detector ─► comparator ─► det                  logic: 1:2 ─► 32b @ 800 MHz, PRBS7/31, offset_cal, agc_loop, eye_scan, bringup_seq, regs
```

## Results

Every figure below comes from the schematic (transistors with junctions and estimated wire loads, the TIA's input and RGC wire loads doubled as the stand-in for layout) or from the model fitted to it, and names its bench and the corner of its worst value. The lane, offset, logic and flow rows come from the clean-clone `.ci/run` at commit 61d4eb0, after the last change to the design and the logic; the datasheet names each run, and the others come from the runs it names. CI repeats every one of them, and that run printed its own CPU and wall time, given in the last row.

| Figure | Limit | Worst | Corner | Bench | Source |
|---|---|---|---|---|---|
| PRBS7 bit errors at 100 uApp, through pad and trace, on the logic's trims, AGC code and phase | 0 | 0 of 144 bits at each corner (160 sent) | typical, slow, fast | `lane` | schematic |
| Eye height at the sampler input | at least 60 mVppd | 181.4 mVppd (425.7 at typical) | slow | `lane` | schematic |
| Eye width at the sampler input | at least 0.55 UI | 0.789 UI (0.855 at typical) | fast | `lane` | schematic |
| Energy per bit, every supply and the reference, monitor included | at most 0.8 pJ/bit | 0.354 pJ/bit (0.467 at fast) | typical | `lane` | schematic |
| Model against transistor eye height, same bits and phase | at most 20 % | 15.9 % (5.0 at slow, 13.5 at fast) | typical | `lane` | model and schematic |
| Sampling phase from the logic's eye scan, against the transistor eye's centre | | -0.091 UI (-0.061 typical, -0.046 slow) | fast | `lane` | schematic |
| Lane's operating point: the method that completed for the whole lane at its codes and for its transient (0 is plain Newton) | no source stepping | 0 at each corner, and on a second draw at slow; the seed without back end by dynamic gmin stepping | typical, slow, fast | `lane` | schematic |
| Monitor offset, zero-trim step, latency and capture edges for the model, from the lane's own draw | | 2.4 to 3.0 mV, 3.9 to 7.0 mV a code; 324.8 to 406.1 ps; edges 44.4 to 82.5 ps and 366.8 to 414.1 ps after `ck1g6` | typical, slow, fast | `lane` | schematic |
| The logic's eye scan on the model against the transistor lane: eye height, eye width, and 12 scan points read back on the transistor monitor fed with the lane's own sampler input | at most 20 %, at most 0.1 UI, at least 75 % of points agree | 1.9 % (433.7 against 425.7 mVppd), 0.062 UI, 100 % (12 of 12) | typical | `lane` | model and schematic |
| Slow-loop drift over the sent bits | at most 1 mV | 0.013 mV | fast | `lane` | schematic |
| Model eye at the sampler input, noise-free PRBS7 at 100 uApp | at least 60 mVppd and 0.55 UI | 190.7 mVppd, 0.828 UI | slow (height), fast (width) | `model` | model |
| Model error rate at 100 uApp, best phase, worst sampler at the logic's trim, on the noise the samplers see (whole-band sampler-input noise and the StrongARM's own, through the DC gain) | at most 1e-12 | 1e-8.7 at slow and 1e-11.4 at fast, missed (1e-14.4 typical) | slow | `model` at 5eb4a0d, and CI at c318f17 | model, 5.06 to 5.56 uArms and 0.5 ps rms |
| Model sensitivity at 1e-12 (stretch), on the input-referred noise to 19.2 GHz as the specification defines it | at most 60 uApp | 168 uApp (91 at typical; 125 at slow on the error rate's noise) | slow | `lane` (its model part) | model, 7.25 uArms and 0.5 ps rms |
| Input-referred noise to 19.2 GHz, front end into CH1 (stretch) | at most 3.5 uArms | 4.41 uArms (4.03 at typical) | slow | `noise` | schematic |
| TIA with S2D, transimpedance | at least 48 dBOhm | 49.76 dBOhm | slow | `tia` | schematic |
| TIA with S2D, -3 dB bandwidth | at least 16 GHz | 16.58 GHz | slow | `tia` | schematic |
| TIA transimpedance peaking | at most 1 dB | 0.31 dB | slow | `tia` | schematic |
| TIA input resistance, dark and at 0.5 mA mean | 20 to 30 ohm | 17.7 ohm, missed (25.4 at slow, 21.6 at typical) | fast | `tia` | schematic |
| S2D fall for photocurrent with `cal` high, 0.5 mA mean light | at least 48 dB | 53.2 dB | slow | `tia` | schematic |
| Lane's low-frequency corner and its peaking, both loops closed | at most 1 MHz and 1 dB | 0.89 MHz (fast), 0.39 dB (slow) | fast, slow | `loops` | schematic |
| Sampler-input DC settled to 1 mV after a light step from dark to 50.4 uA and to 0.5 mA | at most 20 us | 9.98 and 12.34 us | slow | `loops` | schematic |
| Sampler-input DC shift, dark to 0.5 mA mean | at most 1 mV | 0.12 mV | slow | `loops` | schematic |
| IP capacitors of one lane, wire loads excluded | at most 100 pF | 71.6 pF | | `tests/test_capacitors.py` | netlists |
| Cherry-Hooper chain, gain | at least 16 dB | 20.3 dB | slow | `amp` | schematic |
| Cherry-Hooper chain, -3 dB bandwidth | at least 22 GHz | 25.2 GHz | slow | `amp` | schematic |
| Each stage's bandwidth with its real load, peaking | at least 36 GHz, at most 0.1 dB | 38.4 GHz (CH1), 0 dB | slow | `amp` | schematic |
| Sampler decision at 5 mV | at most 40 ps | 37.9 ps | slow | `sampler` | schematic |
| Trim range, each sign | at least 45 mV | 49.0 mV | slow | `sampler` | schematic |
| Demux setup and hold slack, every flop | at least 20 ps | 27.4 and 28.6 ps | slow | `demux` | schematic |
| Monitor delay span, each phase select | at least 39.06 ps (1 UI), and 78.125 ps (2 UI) | 99.3 ps | fast | `delay` | schematic |
| Monitor delay steps that go backwards | none | 0 | every corner | `delay` | schematic |
| Largest monitor delay step | at most 3 ps | 1.71 ps | slow | `delay` | schematic |
| Monitor threshold each side of zero | at least 300 mV | 359.8 mV | typical | `monitor` | schematic |
| Largest monitor threshold step, reversals | at most 4 mV, none | 3.20 mV, 0 | fast | `monitor` | schematic |
| Logic through the stock flow: route violations, setup and hold slack at slow and fast with a 5 % derate | none, at least 0 ps | 0; +283.4 ps setup (slow), +12.3 ps hold (fast) | slow, fast | `flow` at ce98ed1 | flow, routed with extracted parasitics |
| Logic's cells after the flow's synthesis, and one flow run's CPU time on two threads | at most 6,000 cells, at most 25 minutes | 5,757 cells (345 tie cells added by the floorplan), 16.3 minutes | | `flow` at ce98ed1 | flow |
| Logic's power at 800 MHz | | 0.564 mW (0.022 pJ/bit at 25.6 Gb/s) | fast | `flow` at ce98ed1 | flow estimate, OpenSTA's default activity |
| Monitor capture margin of the chosen edge | at least 20 ps | 56.0 ps (63.8 typical, 67.3 fast) | slow | `monitor` | schematic and arithmetic |
| Logic bench: failed checks and assertions, one RTL around the three corner models, inverted PRBS7 and PRBS31 with injected errors and 25 seeded restarts among its cases | none | 0 of 444 checks in 58 cases, 25 of 25 restarts end with a clean start's codes | typical, slow, fast | `logic` | model |
| Logic bench's CPU time for the three corner models | at most 4 minutes | 1.96 minutes | | `logic` at bb53c9b | printed by the bench |
| Logic outputs unknown after reset | none | 0 of 126 bits at 278 instants | | `reset` | RTL in Icarus |
| Sampler offset after the logic's trim, 30 draws of five samplers | at most 10 mV, 150 samplers | 4.55 mV, 150 | typical | `offset` | schematic with the logic's codes |
| Each data sampler's transistor trip at the logic's codes, lane's draw, from 0 V at the sampler input | at most 10 mV | 13.1 mV, missed (7.75 typical, 9.38 fast; 2.9 from the resting level calibration trims to) | slow | `lane` at 91d9bdd, and CI at c318f17 | schematic with the logic's codes |
| Trim DAC decision memory, trip after a 0 against after a 1, at codes +31 and -32 | at most 2 mV | 4.49 mV, missed (4.00 slow, 3.56 fast) | typical | `sampler` | schematic |
| TIA-stage eye width at 1 mApp with the logic's AGC code (1111) | at least 0.6 UI | 0.816 UI | slow | `overload` | schematic |
| TIA input resistance at 1 mApp's AGC code, dark and at 1 mA mean | 20 to 30 ohm | 26.8 and 21.4 ohm | slow | `overload` | schematic |
| CPU and wall time of the whole `.ci/run` on a clean clone, tests, sign-off, the flow and the four faults | at most 200 CPU minutes | 120.7 CPU minutes, 28.6 minutes of wall time on eight cores (114.7 and 29.1 at 61d4eb0; 77.5 and 15.2 at 66023ab, before the flow joined) | | `.ci/run` at commit c318f17 | printed by the run |

The specification's rows are the PRBS7, sampler-input eye, energy, model agreement and model eye, TIA transimpedance and bandwidth, chain gain and bandwidth, and the monitor delay's span, monotonicity and step, with the two stretch rows of noise and sensitivity. The others are the project's own rows, from the plan and its reviews: they are printed in `signoff/*.toml` beside their benches. The lane carries one fixed mismatch draw, and runs on the trims, AGC code and sampling phase that the logic found on the model of its corner. The error rate is an estimate from the model: a transient run of some 200 bits proves no low error rate.

![Lane eye at the sampler input at typical, transistors with the model over it](doc/img/model_eye_overlay_typical.png)

![Model bathtub at slow](doc/img/model_bathtub_slow.png)

Rows not met yet, and every cell, bench and fault not built yet, are listed with their reasons in `signoff/pending`. The crossings of the specification's ranges (slow transistors cold, fast transistors hot at low supply, and each with the passives at the other extreme) were run once by `make crossings`, and `doc/corners.rst` records every result: the lane is error-free at all four, while the TIA's transimpedance misses at two and the chain's gain at one (listed).

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`). It runs every bench at the typical, slow and fast corners and holds each figure to the specification's limits, copied unchanged into `signoff/metra.limits.toml`. The project's own configuration, with the leaf cells, benches and the project's own rows, is `signoff/metra.toml`. The last line of `signoff run` decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list, `signoff/pending`.

## Running it

On a fresh machine with the tools of the design environment (ngspice 45, xschem, signoff, python3), from the repository root:

| What | Command |
|---|---|
| Run the lane at typical and print its figures | `make lane` |
| Run the tests: build, measurement tests, the whole sign-off, then the open list | `make check` |
| Run each block's shortest bench, the model and the lane at the four crossings, and tabulate them | `make -j4 crossings` |
| Redraw the datasheet's plots from a whole sign-off run | `make plots` |
| Regenerate the real-number models' parameter files (`rnm/params/`) | `make model-params` |
| Run the monitor's capture on transistors at every setting (about 39 CPU hours a corner) | `make monitor-sweep` |
| Run the tia, noise, loops and model benches at every corner and the lane at slow with the TIA's wire loads as drawn (a copy of the tree with `tia_wire=1`) | `make single-loads` |
| Run the lane at slow on a second mismatch draw | `make lane-second-draw` |
| Tabulate those runs against a whole sign-off run (`doc/wire_loads.rst`) | `make wire-loads` |
| Take the logic through the stock OpenROAD flow on asap7 and plot its layout (about 16 CPU minutes) | `make flow` |

`.ci/run` installs what the tests need (pip packages from `requirements.txt`), runs `make check`, and at the end prints its own CPU time (user and system time of every process it waited for) and wall time, pass or fail. `make lane CORNER=slow` runs another corner, and `make netlists` only builds the leaf netlists. Other benches run with `signoff sim signoff/metra.toml BENCH --corner CORNER`, with BENCH one of `lane`, `model`, `tia`, `noise`, `loops`, `amp`, `sampler`, `demux`, `delay`, `monitor`, `overload`, `offset`, `logic`, `reset`. The logic benches need Icarus Verilog (`iverilog`, `vvp`), and the tests also run Verilator's lint and Yosys.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, and the device symbols they use (`cells/sym/`) |
| `spice/` | hand-written levels above the leaves: front end, amplifier chain, sampler slice, demux, monitor clock, lane |
| `benches/` | ngspice benches, and the bench parts (photodiode, trace) in `benches/parts/` |
| `metra/` | the leaf netlister, the block characterisation and fitted model, the parameter file writer, the benches' scripts, the channel and the measurement code |
| `rtl/` | the logic, synthesisable SystemVerilog, one module a file (`doc/logic.rst`) |
| `rnm/` | real-number SystemVerilog models of the lane, and each corner's parameter file (`rnm/params/`, generated by `make model-params`) |
| `tb/` | SystemVerilog testbenches: the logic bench, the reset test, the offset calibration's bench and unit benches |
| `tests/` | tests of the measurement code, the model, the channel, the netlists and the capacitor budget; planted faults in `tests/cases/` |
| `signoff/` | sign-off configuration, locked limits and the open list |
| `doc/` | datasheet, design review, design failures, plots and their scripts |

Each leaf netlist is built by xschem and then `metra/netlist.py`, which writes every transistor's junction area and perimeter from its fin count (ASAP7 Design Rule Manual, Tables 3.3.1 and 3.4.1) and adds an estimated 0.15 fF wire load to every net but the supplies (doubled on the TIA's input and RGC nodes when `tia_wire=2`). Every resistor and capacitor of the IP is written times `res_scale` or `cap_scale`, and every transistor carries a threshold offset of `vt_sigma_2fin` scaled by sqrt(2/nfin), drawn with a fixed seed.
