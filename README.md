# METRA

METRA is one 25.6 Gb/s NRZ optical receive lane for the electrical side of a 25G optical module, designed at transistor level on the ASAP7 predictive FinFET kit at 0.7 V ±5 % and 0 to 110 °C junction. Photocurrent from a PIN photodiode arrives over an organic-package trace at a regulated-cascode shunt-feedback TIA. Three active-feedback Cherry-Hooper stages with no peaking give just enough gain for four quarter-rate StrongARM samplers to do the large-signal work, and a transistor 1:4 demux hands 16 bits at 1.6 GHz to the logic.

```
 photodiode  pad   trace 25 ohm       TIA halves           S2D               Cherry-Hooper x3        samplers           demux
 1 A/W ──┬── 100 fF ══════════════► signal RGC-SF ─────► main pair ─┐                             ┌► SA0 + SR ┐
 150 fF  │        2 dB @ 12.8 GHz ▲ dummy RGC-SF ─ LP ─►  cal pair  ├─► CH1 ─► CH2 ─► CH3 ──┬──┼► SA1 + SR ├─ 1:4 ─► d<15:0>, ck1g6
                                  │                       offset pair ◄── DCOC ◄────────────┘  ├► SA2 + SR │   @ 1.6 GHz
        mean-current loop ────────┘                                                            ├► SA3 + SR ┘
                                                                                               └► monitor SA (threshold DAC and delayed clock to come)
```

## Results

All figures below come from one whole `signoff run signoff/metra.toml` (the run that CI makes), on the schematic, and each row names its bench and the corner of its worst value. No figure comes from a model yet.

| Figure | Limit | Worst | Corner | Bench | Source |
|---|---|---|---|---|---|
| PRBS7 bit errors at 100 uApp, through pad and trace | 0 | 0 of 176 bits at each corner | typical, slow, fast | `lane` | schematic |
| Eye height at the sampler input | at least 60 mVppd | 184 mVppd (472 at typical) | slow | `lane` | schematic |
| Eye width at the sampler input | at least 0.55 UI | 0.833 UI (0.869 at typical) | slow | `lane` | schematic |
| Energy per bit, every supply and the reference | at most 0.8 pJ/bit | 0.260 pJ/bit | typical | `lane` | schematic |
| Slow-loop drift over the sent bits | at most 1 mV | 0.008 mV | fast | `lane` | schematic |
| TIA with S2D, transimpedance | at least 48 dBOhm | 50.06 dBOhm | slow | `tia` | schematic |
| TIA with S2D, -3 dB bandwidth | at least 16 GHz | 20.9 GHz (20.8 with doubled TIA wire loads) | slow | `tia` | schematic |
| TIA input resistance, dark and at 0.5 mA mean | 20 to 30 ohm | 29.3 and 29.0 ohm | slow | `tia` | schematic |
| S2D fall for photocurrent with `cal` high, 0.5 mA mean light | at least 48 dB | 48.6 dB | slow | `tia` | schematic |
| Cherry-Hooper chain, gain | at least 16 dB | 21.4 dB | slow | `amp` | schematic |
| Cherry-Hooper chain, -3 dB bandwidth | at least 22 GHz | 27.8 GHz | slow | `amp` | schematic |
| Each stage's bandwidth with its real load | at least 36 GHz | 46.1 GHz (CH1) | slow | `amp` | schematic |
| Sampler decision at 5 mV | at most 40 ps | 30.7 ps | slow | `sampler` | schematic |
| Trim range, each sign | at least 45 mV | 56.7 mV | slow | `sampler` | schematic |
| Demux setup and hold slack, every flop | at least 20 ps | 41.1 and 23.5 ps | slow | `demux` | schematic |

The limits of the stage bandwidth, sampler, trim, demux, input resistance and `cal` rows come from the plan and its reviews and are held as the project's own rows, and the drift limit is the lane bench's own (it refuses a run that drifts more); the others are the specification's. The lane carries one fixed mismatch draw, with the trims and AGC at code 0 and the sampling phase placed from its own pulse response. The trims, AGC and phase that the logic will find on the model come with the logic. A lane run takes 9.9 to 12.6 minutes a corner in the whole sign-off run, against a budget of 10.

![Lane eye at the sampler input, typical corner](doc/img/lane_eye_typical.png)

Rows not met yet, and every cell, bench and fault not built yet, are listed with their reasons in `signoff/pending`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`). It runs every bench at the typical, slow and fast corners and holds each figure to the specification's limits, copied unchanged into `signoff/metra.limits.toml`. The project's own configuration, with the leaf cells, benches and the project's own rows, is `signoff/metra.toml`. The last line of `signoff run` decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list, `signoff/pending`.

## Running it

On a fresh machine with the tools of the design environment (ngspice 45, xschem, signoff, python3), from the repository root:

| What | Command |
|---|---|
| Run the lane at typical and print its figures | `make lane` |
| Run the tests: build, measurement tests, the whole sign-off, then the open list | `make check` |

`.ci/run` installs what the tests need (pip packages from `requirements.txt`) and then runs `make check`. `make lane CORNER=slow` runs another corner, and `make netlists` only builds the leaf netlists. Other benches run with `signoff sim signoff/metra.toml BENCH --corner CORNER`, with BENCH one of `lane`, `tia`, `amp`, `sampler`, `demux`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, and the device symbols they use (`cells/sym/`) |
| `spice/` | hand-written levels above the leaves: front end, amplifier chain, sampler slice, demux, lane |
| `benches/` | ngspice benches, and the bench parts (photodiode, trace) in `benches/parts/` |
| `metra/` | the leaf netlister, the lane bench, the channel and the measurement code |
| `tests/` | tests of the measurement code, the channel and the netlists |
| `signoff/` | sign-off configuration, locked limits and the open list |
| `doc/` | datasheet, design review, design failures, plots and their scripts |

Each leaf netlist is built by xschem and then `metra/netlist.py`, which adds an estimated 0.15 fF wire load to every net but the supplies (doubled on the TIA's input and RGC nodes when `tia_wire=2`). Every resistor and capacitor of the IP is written times `res_scale` or `cap_scale`, and every transistor carries a threshold offset of `vt_sigma_2fin` scaled by sqrt(2/nfin), drawn with a fixed seed.
