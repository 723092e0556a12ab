"""Block characterisation at the corner, with the lane's own hierarchy and mismatch draw, for the fitted model."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import lane, measure
from .lane import AMPLITUDE, EDGE, PERIOD, PRBS7_MEAN, ROOT, UI, LaneError

FREQUENCY_STEP = 200e6  # a 128 UI record
FREQUENCIES = 400
PULSE_RECORD_UI = 40
SAMPLES_PER_UI = 32
SWEEP_SPAN = 150e-6
SWEEP_STEP = 5e-6
NOISE_START = 1e6
NOISE_BAND = 19e9  # brick wall at 0.75 of the bit rate, for the .noise figure
NOISE_STOP = 100e9  # the samplers see the output's whole band
ARM_NOISE_STOP = 1e12
ARM_SENSE_OHMS = 1e3  # CCVS on each held node's current, so the sense adds no noise of its own
ARM_WINDOW_DROP = 0.1  # of vdd, on the output common mode
ARM_WINDOW_STOP = 300e-12
# The clock buffers start from 0 V (uic) and kick their outputs to about 0.3 V in the first picoseconds,
# so clock edges before this are not taken.
ARM_CLOCK_AFTER = 50e-12
AGC_CODES = (0, 1, 3, 7, 15)
# Cells of the lane's back end, left out of its front-only level
BACK_CELLS = {"clk_buf", "sampler_slice", "demux", "monitor_clock", "monitor_slice", "monitor_capture"}
SAMPLERS = 4
TRIM_CODES = (0, 8, -8)  # the monitor draw's step codes, about 10 mV each way at typical
TRIM_BITS = 6
PRESET = 0.04
MONITOR_LEVEL = ROOT / "spice/monitor_clock.sp"
MONITOR_PORTS = ["ck0", "ck90", "ck180", "ck270", "mph0", "mph1", *[f"mdly{bit}" for bit in range(7)], "ckd",
                 "vdd", "vss"]
DELAY_CODES = 128
SETTING_PERIODS = 3  # the code settles, then the measured edge passes before the next change
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CharacteriseError(LaneError):
    pass


@dataclass
class Characterisation:
    pulse: np.ndarray  # sampler-input response to a one-UI input pulse, V/A, from the pulse's first edge
    step: float  # sample spacing of pulse
    sweep_current: np.ndarray  # DC input about the operating point, A, loops held
    sweep_output: np.ndarray  # sampler-input differential voltage, V
    noise_input_rms: float  # A, input-referred, NOISE_START to NOISE_BAND
    noise_output_rms: float  # V at the sampler input, same band
    noise_output_whole_rms: float  # V at the sampler input, NOISE_START to NOISE_STOP
    strongarm_noise_rms: np.ndarray  # V at the sampler input, each data sampler's StrongARM alone
    strongarm_window: np.ndarray  # s, each StrongARM's integration window
    transimpedance_dbohm: dict  # AGC code to TIA with S2D at 100 MHz
    offsets: np.ndarray  # data samplers' trip points at trim code 0 after a 1, V
    trim_steps: np.ndarray  # V a code, secant from code 0
    delay_table: np.ndarray | None  # monitor clock delay by phase select and code, s
    operating_point: dict
    nodesets: list = field(default_factory=list)  # the whole lane's operating point at code 0
    sampler_draws: dict = field(default_factory=dict)  # data sampler to its slice's drawn offsets, V
    common_mode: float = 0.0  # sampler input, V
    sampler_search_cpu_s: float = 0.0


# LOG AND NETLIST PARSING

def figures(text, names):
    """Values printed as "name = number" in an ngspice log, for each of names."""
    found = {}
    for line in text.split("\n"):
        match = re.match(rf"^\s*([\w@.\[\]]+)\s*=\s*({NUMBER})\s*$", line)
        if match:
            found[match[1].lower()] = float(match[2])
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise CharacteriseError(f"the log gives no {', '.join(missing[:4])}")
    values = {name: found[name.lower()] for name in names}
    bad = [name for name, value in values.items() if not np.isfinite(value)]
    if bad:
        raise CharacteriseError(f"the log gives a value that is not finite for {', '.join(bad)}")
    return values


def subcircuits(text):
    """Each subcircuit of a netlist: its transistors and its instances (name, cell)."""
    cells = {}
    current = None
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            cells[current] = {"devices": [], "instances": []}
        elif keyword == ".ends":
            current = None
        elif current and keyword[0] == "n":
            cells[current]["devices"].append(keyword)
        elif current and keyword[0] == "x":
            cell = next(word for word in reversed(words) if "=" not in word).lower()
            cells[current]["instances"].append((keyword, cell))
    return cells


def device_paths(cells, cell):
    """Paths of every transistor below cell, as ngspice names them under an instance (xarm.n1)."""
    if cell not in cells:
        raise CharacteriseError(f"no subcircuit {cell} in the netlists")
    paths = [device for device in cells[cell]["devices"]]
    for instance, child in cells[cell]["instances"]:
        paths += [f"{instance}.{path}" for path in device_paths(cells, child)]
    return paths


def slice_devices():
    text = Path(lane.setting("SIGNOFF_NETLIST")).read_text() + (ROOT / "spice/sampler.sp").read_text()
    paths = device_paths(subcircuits(text), "sampler_slice")
    if not paths:
        raise CharacteriseError("the sampler slice holds no transistor")
    return paths


def delvt_name(path, prefix):
    *above, device = f"{prefix}.{path}".split(".")
    return f"@{device[0]}.{'.'.join(above)}.{device}[delvtrand]"


# SMALL SIGNAL: PULSE RESPONSE AND NOISE

def small_signal_deck(devices, probe, files, nodesets=()):
    """The whole lane at its operating point: the response from the photodiode to the sampler input over a
    frequency grid, the noise there, and the samplers' drawn threshold offsets.

    The ac and the noise analyses each solve the operating point, so both start from nodesets of a solution
    made beforehand and need only a few Newton iterations.
    """
    mean = AMPLITUDE * PRBS7_MEAN
    lines = [*lane.prelude("METRA lane characterisation: response, noise and drawn offsets at the operating point"),
             *lane.photodiode([(0.0, mean), (1e-9, mean)], " AC 1"),
             # All clocks low, as at the lane's own start: with a StrongARM evaluating, the operating point has no
             # unique solution and ngspice falls back to a transient operating point of about ten CPU minutes.
             *lane.clocks_low()]
    lines += ["* LANE", lane.lane_call(), *nodesets, ""]
    control = [".control", "set wr_singlescale", "set wr_vecnames",
               f"ac lin {FREQUENCIES} {FREQUENCY_STEP:g} {FREQUENCIES * FREQUENCY_STEP:g}",
               "let response_real = real(v(xlane.sp)-v(xlane.sn))",
               "let response_imag = imag(v(xlane.sp)-v(xlane.sn))",
               f"wrdata {files['response']} response_real response_imag",
               f"print {probe}",
               *[f"print {' '.join(devices[start:start + 8])}" for start in range(0, len(devices), 8)],
               # The default sparse solver is kept, since KLU breaks .noise.
               f"noise v(xlane.sp,xlane.sn) Ipd dec 20 {NOISE_START:g} {NOISE_STOP:g}",
               "setplot noise1",
               f"wrdata {files['noise']} inoise_spectrum onoise_spectrum",
               ".endc", ".end", ""]
    return "\n".join(lines + control)


def input_pulse_spectrum(frequency):
    """One UI of input, its edges linear ramps of EDGE centred on 0 and UI: a rectangle of UI convolved with
    one of EDGE, so P(f) = UI sinc(f UI) sinc(f EDGE) exp(-j pi f UI)."""
    return UI * np.sinc(frequency * UI) * np.sinc(frequency * EDGE) * np.exp(-1j * np.pi * frequency * UI)


def pulse_response(frequency, response):
    """p(t) = integral of H(f) P(f) exp(j 2 pi f t) df, in V/A from the pulse's first edge, SAMPLES_PER_UI a UI.

    H is known on a grid of FREQUENCY_STEP from FREQUENCY_STEP up. H(0) is taken as the real part of the lowest
    point, far above the loops' corners, so the pulse is the lane's with its slow loops held.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    step = UI / SAMPLES_PER_UI
    points = int(round(1 / (FREQUENCY_STEP * step)))
    expected = FREQUENCY_STEP * np.arange(1, frequency.size + 1)
    if frequency.size < 8 or not np.allclose(frequency, expected, rtol=1e-6):
        raise CharacteriseError(f"the response is not on a grid of {FREQUENCY_STEP:g} Hz from {FREQUENCY_STEP:g} Hz")
    if frequency[-1] >= 0.5 / step:
        raise CharacteriseError("the response reaches past the pulse's Nyquist frequency")
    dc = response[0].real
    if abs(response[-1]) > 0.05 * abs(dc):
        raise CharacteriseError(f"the response at {frequency[-1] / 1e9:.0f} GHz is still "
                                f"{abs(response[-1]) / abs(dc) * 100:.1f} % of its low-frequency value")
    spectrum = np.zeros(points // 2 + 1, dtype=complex)
    spectrum[0] = dc * UI
    spectrum[1:frequency.size + 1] = response * input_pulse_spectrum(frequency)
    pulse = np.fft.irfft(spectrum, n=points) / step
    return pulse[:PULSE_RECORD_UI * SAMPLES_PER_UI], step


def band_rms(frequency, density, stop):
    """sqrt of the integral of density^2 from the first point to stop, by the trapezoid rule."""
    frequency, density = measure._waveform(frequency, density, "noise")
    if not frequency[0] < stop <= frequency[-1]:
        raise CharacteriseError(f"the noise spectrum spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not to "
                                f"{stop:.3g} Hz")
    inside = frequency <= stop
    grid = np.append(frequency[inside], stop)
    power = np.interp(grid, frequency, density ** 2)
    return float(np.sqrt(np.sum(np.diff(grid) * (power[1:] + power[:-1]) / 2)))


def small_signal(folder, devices, probe):
    files = {"response": folder / "response.data", "noise": folder / "noise.data"}
    names = [name for k in range(SAMPLERS) for name in devices[k]]
    nodesets, solved = lane.operating_point(folder, "small_signal_op")
    log = lane.run(folder, "small_signal", small_signal_deck(names, probe, files, nodesets), list(files.values()))
    values = figures(log, [probe, *names])
    data = measure.read_wrdata(files["response"], ["response_real", "response_imag"])
    pulse, step = pulse_response(data["time"], data["response_real"] + 1j * data["response_imag"])
    noise = measure.read_wrdata(files["noise"], ["inoise_spectrum", "onoise_spectrum"])
    return {"pulse": pulse, "step": step,
            "noise_input_rms": band_rms(noise["time"], noise["inoise_spectrum"], NOISE_BAND),
            "noise_output_rms": band_rms(noise["time"], noise["onoise_spectrum"], NOISE_BAND),
            "noise_output_whole_rms": band_rms(noise["time"], noise["onoise_spectrum"], NOISE_STOP),
            "probe": values[probe],
            "draws": {k: [values[name] for name in devices[k]] for k in range(SAMPLERS)},
            "operating_point": {**solved, "seeded_method": lane.operating_point_method(log)["method"]},
            "nodesets": nodesets}


# LARGE SIGNAL: TRANSIMPEDANCE BY AGC CODE AND THE CHAIN'S LIMITING

def front_level():
    """metra_lane with the instances from the first clock buffer, sampler or demux on left out.

    The instances kept come first in the lane, so they draw the same mismatch as in the lane.
    """
    text = lane.LANE_LEVEL.read_text()
    body = re.search(r"(?ms)^\.subckt\s+metra_lane\b.*?^\.ends", text)
    if not body:
        raise CharacteriseError(f"{lane.LANE_LEVEL} holds no .subckt metra_lane")
    kept, dropped = [], False
    for line in re.sub(r"\n\+", " ", body[0]).split("\n"):
        words = line.split()
        if words and words[0].lower().startswith("x"):
            cell = next(word for word in reversed(words) if "=" not in word).lower()
            if cell in BACK_CELLS:
                dropped = True
                continue
            if dropped:
                raise CharacteriseError(f"{words[0]} follows a clock, sampler or demux instance in the lane, so a "
                                        "front-only level would draw a different mismatch")
        kept.append(line.replace("metra_lane", "metra_lane_front", 1) if line.startswith(".subckt") else line)
    return "\n".join(kept)


def front_deck(vdd, probe, files):
    mean = AMPLITUDE * PRBS7_MEAN
    agc = [f"agc{bit}" for bit in range(4)]
    lines = [*lane.prelude("METRA lane front: transimpedance by AGC code, and the DC sweep with the loops held"),
             front_level(), "",
             *lane.photodiode([(0.0, mean), (1e-9, mean)], " AC 1"),
             "Isweep pd 0 dc 0",
             "* AGC CODE", *[f"V{name} {name} 0 0" for name in agc], "",
             "* LOOP HOLDS",
             "* Open (1 Tohm) until the sweep, then each loop state is held where the operating point left it."]
    for index, node in enumerate(lane.LOOP_NODES.values()):
        lines += [f"Vhold{index} hold{index} 0 0", f"Rhold{index} {node} hold{index} 1e12"]
    lines += ["", "* LANE FRONT", lane.lane_call(held=agc).replace(" metra_lane", " metra_lane_front"), ""]

    control = [".control", "set wr_singlescale", "set wr_vecnames", "op",
               "let common_mode_v = (v(xlane.sp)+v(xlane.sn))/2", 'echo "common_mode_v = $&common_mode_v"',
               f"print {probe}"]
    for index, node in enumerate(lane.LOOP_NODES.values()):
        control += [f"let hold{index} = v({node})", f'set hold{index} = "$&hold{index}"']
    for code in AGC_CODES:
        control += [f"alter v{name} dc = {level}" for name, level in zip(agc, agc_levels(code, vdd))]
        control += ["ac lin 1 1e8 1e8", "let zt = db(v(xlane.fep)-v(xlane.fen))", f'echo "zt_agc{code}_dbohm = $&zt"']
    control += [f"alter v{name} dc = 0" for name in agc]
    for index in range(len(lane.LOOP_NODES)):
        control += [f"alter vhold{index} dc = $hold{index}", f"alter rhold{index} = 1e-3"]
    control += [f"dc isweep {-SWEEP_SPAN:g} {SWEEP_SPAN:g} {SWEEP_STEP:g}",
                f"wrdata {files['sweep']} v(xlane.sp) v(xlane.sn)", ".endc", ".end", ""]
    return "\n".join(lines + control)


def agc_levels(code, vdd):
    return [vdd if (code >> bit) & 1 else 0.0 for bit in range(4)]


def sweep(path):
    """DC transfer about the operating point: input current (A) and sampler-input voltage (V)."""
    names = ["v(xlane.sp)", "v(xlane.sn)"]
    data = measure.read_wrdata(path, names)
    current, output = data["time"], data[names[0]] - data[names[1]]
    if current.size < 5 or not (current[0] < 0 < current[-1]):
        raise CharacteriseError("the DC sweep does not run through the operating point")
    return current, output


def large_signal(folder, vdd, probe):
    files = {"sweep": folder / "sweep.data"}
    log = lane.run(folder, "front", front_deck(vdd, probe, files), list(files.values()))
    values = figures(log, ["common_mode_v", probe, *[f"zt_agc{code}_dbohm" for code in AGC_CODES]])
    current, output = sweep(files["sweep"])
    return {"current": current, "output": output, "common_mode": values["common_mode_v"], "probe": values[probe],
            "transimpedance": {code: values[f"zt_agc{code}_dbohm"] for code in AGC_CODES}}


# SAMPLER TRIP POINTS

def preset_pulse(preset):
    """Half the preset on one side: held through the first clock edge, then 0 for the trial's edge."""
    return f"{preset / 2:g} 0 180p 10p 10p 1n 2n"


def searches():
    """(trim code, preset) of each search: the offset after both presets, the trim step after one."""
    return [(0, PRESET), (0, -PRESET), *[(code, PRESET) for code in TRIM_CODES if code]]


def search_prelude(title, levels, common_mode):
    """Title, the lane's draw, models, cells and levels, supply, a clock from 100 ps, and the preset
    sources of a trip search."""
    header, netlist = lane.setting("SIGNOFF_HEADER"), lane.setting("SIGNOFF_NETLIST")
    edge = lane.CLOCK_EDGE
    return [title,
            f".option seed={lane.LANE_MISMATCH_SEED}",
            f'.include "{header}"', f'.include "{netlist}"', *lane.parameters(),
            *[f'.include "{level}"' for level in levels], "",
            "Vdd vdd 0 {vdd}", "Vss vss 0 0", "",
            "* CLOCK", f"Vck cks 0 PULSE(0 {{vdd}} 100p {edge} {edge} {PERIOD / 2 - edge:.6e} {PERIOD:.6e})", "",
            "* INPUT: the preset, then the trial offset, 100 ohm a side",
            f"Vcm cm 0 {common_mode:.6f}",
            f"Vprep pp cm PULSE({preset_pulse(PRESET)})",
            f"Vpren pn cm PULSE({preset_pulse(-PRESET)})", ""]


def bisection(count, span, steps, vdd):
    """Control lines that search count slices' trips in parallel over +-span in steps halvings, each trial a
    preset and then the trial input; each slice's bounds are left in lo and hi."""
    control = [f"set lo{k} = {-span}" for k in range(count)]
    control += [f"set hi{k} = {span}" for k in range(count)]
    control += [f"repeat {steps}"]
    for k in range(count):
        control += [f"let middle = ($lo{k} + $hi{k})/2", f'set mid{k} = "$&middle"',
                    "let half = middle/2", f"alter vofsp{k} dc = $&half",
                    "let half = -middle/2", f"alter vofsn{k} dc = $&half"]
    control += ["tran 2p 400p uic", "let last = length(v(q0)) - 1"]
    for k in range(count):
        control += [f"if v(q{k})[$&last] > {0.5 * vdd}", f'set hi{k} = "$mid{k}"', "else",
                    f'set lo{k} = "$mid{k}"', "end"]
    return control + ["end"]


def samplers(folder, vdd, common_mode, devices, draws, target=0.0):
    """Each data sampler's trip point at code 0 and its trim step, searched as the offset bench searches its
    draws: the offset after a 1, and the step a secant out to the code expected to trim it to target, through
    the mean of the trips after a 1 and after a 0 there."""
    from . import offset_bench

    drawn = lane_samplers(devices, draws)
    return offset_bench.characterise_samplers(offset_bench.Searcher(folder, vdd, common_mode), drawn, target)


def lane_samplers(devices, draws):
    """The lane's four data samplers with their drawn threshold offsets, in the offset bench's form."""
    from . import offset_bench

    if len(draws) != SAMPLERS:
        raise CharacteriseError(f"{len(draws)} drawn samplers, not {SAMPLERS}")
    drawn = []
    for k in range(SAMPLERS):
        values = np.asarray(draws[k], dtype=float)
        if values.shape != (len(devices),) or not np.isfinite(values).all():
            raise CharacteriseError(f"sampler {k} has {values.size} finite drawn values for {len(devices)} devices")
        drawn.append(offset_bench.Sampler(0, k, "sampler_slice", list(devices), values))
    return drawn


# STRONGARM NOISE IN EVALUATION

def arm_devices(paths, draws):
    """The StrongARM's own devices of a slice and their drawn values, as (path below xarm, value)."""
    if len(paths) != len(draws):
        raise CharacteriseError(f"{len(draws)} drawn values for {len(paths)} slice devices")
    kept = [(path.split(".", 1)[1], value) for path, value in zip(paths, draws) if path.startswith("xarm.")]
    if not kept:
        raise CharacteriseError("the sampler slice holds no StrongARM instance xarm")
    return kept


def arm_noise_deck(common_mode, paths, draws, files):
    """Each lane sampler's StrongARM with its draw, clock high and every integrating and output node held at
    vdd, as at the start of evaluation. The current into each held mid node is sensed by a CCVS."""
    header, netlist = lane.setting("SIGNOFF_HEADER"), lane.setting("SIGNOFF_NETLIST")
    lines = ["METRA StrongARM: input-referred noise in evaluation, integrating nodes held at their precharge",
             f".option seed={lane.LANE_MISMATCH_SEED}",
             f'.include "{header}"', f'.include "{netlist}"', *lane.parameters(), "",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vclk clk 0 {vdd}", "",
             "* INPUT",
             f"Vcm cm 0 {common_mode:.6f}",
             "Vdiff dm cm dc 0 ac 1",
             "Einp inp cm dm cm 0.5",
             "Einn inn cm dm cm -0.5", ""]
    for k in range(SAMPLERS):
        lines += [f"xarm{k} inp inn clk outp{k} outn{k} midp{k} midn{k} vdd vss strongarm",
                  *[f"V{node}{k} {node}{k} vdd 0" for node in ("midp", "midn", "outp", "outn")],
                  f"Hsp{k} senp{k} 0 Vmidp{k} {ARM_SENSE_OHMS:g}",
                  f"Hsn{k} senn{k} 0 Vmidn{k} {ARM_SENSE_OHMS:g}", ""]

    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for k in range(SAMPLERS):
        control += [f"alter {delvt_name(path, f'xarm{k}')} = {value:.6e}"
                    for path, value in arm_devices(paths, draws[k])]
    control += ["ac lin 1 1e8 1e8"]
    for k in range(SAMPLERS):
        control += [f"let gain = mag(v(senp{k})-v(senn{k}))", f'echo "arm_gain{k} = $&gain"']
    for k in range(SAMPLERS):
        control += [f"noise v(senp{k},senn{k}) Vdiff dec 20 {NOISE_START:g} {ARM_NOISE_STOP:g}",
                    f"setplot noise{2 * k + 1}", f"wrdata {files[k]} onoise_spectrum"]
    return "\n".join(lines + control + [".endc", ".end", ""])


def arm_window_deck(common_mode, paths, draws, data):
    """Four slices at trim 0 with the lane's draws, inputs at the common mode, one clock edge at 100 ps."""
    header, netlist = lane.setting("SIGNOFF_HEADER"), lane.setting("SIGNOFF_NETLIST")
    edge = lane.CLOCK_EDGE
    lines = ["METRA StrongARM: integration window from the clock edge to the outputs' fall",
             f".option seed={lane.LANE_MISMATCH_SEED}",
             f'.include "{header}"', f'.include "{netlist}"', *lane.parameters(),
             f'.include "{ROOT / "spice/sampler.sp"}"', "",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0", f"Vcm cm 0 {common_mode:.6f}",
             f"Vck cks 0 PULSE(0 {{vdd}} 100p {edge} {edge} {PERIOD / 2 - edge:.6e} {PERIOD:.6e})", ""]
    for k in range(SAMPLERS):
        lines += [f"Rinp{k} cm inp{k} 100", f"Rinn{k} cm inn{k} 100",
                  f"Rck{k} cks ckr{k} {lane.CLOCK_SOURCE_OHMS}", f"xcb{k} ckr{k} ckb{k} vdd vss clk_buf",
                  f"xs{k} inp{k} inn{k} ckb{k} {' '.join(['vss'] * TRIM_BITS)} q{k} qb{k} vdd vss sampler_slice", ""]
    vectors = [f"v({node})" for k in range(SAMPLERS) for node in (f"ckb{k}", f"xs{k}.outp", f"xs{k}.outn")]
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(vectors)}"]
    for k in range(SAMPLERS):
        control += [f"alter {delvt_name(path, f'xs{k}')} = {value:.6e}" for path, value in zip(paths, draws[k])]
    control += [f"tran 0.5p {ARM_WINDOW_STOP:g} uic", f"wrdata {data} {' '.join(vectors)}"]
    return "\n".join(lines + control + [".endc", ".end", ""])


def integration_window(time, clock, outp, outn, vdd, after):
    """From the clock's first rise through vdd/2 later than after to the output common mode's fall by
    ARM_WINDOW_DROP of vdd, when the cross-coupled pair takes over from the input pair."""
    time, clock = measure._waveform(time, clock, "clock")
    for name, value in (("outp", outp), ("outn", outn)):
        measure._waveform(time, value, name)
    edges = rising_edges(time, clock, vdd / 2)
    edges = edges[edges > after]
    if not edges.size:
        raise CharacteriseError(f"the StrongARM's clock does not rise after {after * 1e12:.0f} ps")
    common = (np.asarray(outp, dtype=float) + np.asarray(outn, dtype=float)) / 2
    try:
        end = lane.first_crossing(time, common, (1 - ARM_WINDOW_DROP) * vdd, edges[0], rising=False)
    except LaneError:
        raise CharacteriseError("the StrongARM's outputs do not fall after its clock edge") from None
    return float(end - edges[0])


def window_rms(frequency, density, window):
    """sqrt of the integral of density^2 sinc^2(f T): the rms of the density's noise averaged over a window T.

    The density is interpolated in log-log onto its own points and a grid of 1/(32 T), and carried on as white
    past its last point, where the sinc^2 averages 1/2 of its envelope.
    """
    frequency, density = measure._waveform(frequency, density, "noise")
    if not (np.isfinite(window) and window > 0):
        raise CharacteriseError(f"the integration window must be positive, not {window}")
    if frequency[0] <= 0 or np.any(density <= 0):
        raise CharacteriseError("the noise spectrum needs positive frequencies and densities")
    if frequency[-1] < 4 / window:
        raise CharacteriseError(f"the noise spectrum stops at {frequency[-1]:.3g} Hz, short of four sinc lobes "
                                f"of a {window * 1e12:.1f} ps window")
    fine = np.arange(frequency[0], frequency[-1], 1 / (32 * window))
    grid = np.union1d(frequency, fine)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    weighted = power * np.sinc(grid * window) ** 2
    inside = np.sum(np.diff(grid) * (weighted[1:] + weighted[:-1]) / 2)
    tail = density[-1] ** 2 / (2 * np.pi ** 2 * window ** 2 * frequency[-1])
    return float(np.sqrt(inside + tail))


def strongarm_noise(folder, vdd, common_mode, paths, draws):
    """Each data sampler's StrongARM noise referred to its input, and its integration window.

    ngspice has no transient device noise, so the evaluation phase is taken at its start: a .noise of the
    current into the held mid nodes, weighted by sinc^2 over the window as the mid nodes integrate it, and
    divided by the same deck's differential transconductance. Noise after the window is left out, since the
    first phase's gain divides it.
    """
    data = folder / "arm_window.data"
    lane.run(folder, "arm_window", arm_window_deck(common_mode, paths, draws, data), [data])
    names = [f"v({node})" for k in range(SAMPLERS) for node in (f"ckb{k}", f"xs{k}.outp", f"xs{k}.outn")]
    wave = measure.read_wrdata(data, names)
    windows = np.array([integration_window(wave["time"], wave[f"v(ckb{k})"], wave[f"v(xs{k}.outp)"],
                                           wave[f"v(xs{k}.outn)"], vdd, ARM_CLOCK_AFTER) for k in range(SAMPLERS)])

    files = [folder / f"arm_noise_{k}.data" for k in range(SAMPLERS)]
    log = lane.run(folder, "arm_noise", arm_noise_deck(common_mode, paths, draws, files), files)
    gains = figures(log, [f"arm_gain{k}" for k in range(SAMPLERS)])
    noise = []
    for k in range(SAMPLERS):
        gain = gains[f"arm_gain{k}"]
        if gain <= 0:
            raise CharacteriseError(f"StrongARM {k} shows no differential gain into its held nodes")
        spectrum = measure.read_wrdata(files[k], ["onoise_spectrum"])
        noise.append(window_rms(spectrum["time"], spectrum["onoise_spectrum"], windows[k]) / gain)
    return np.array(noise), windows


# MONITOR CLOCK DELAY

def monitor_cells():
    """Cells that monitor_clock.sp instantiates and the netlists lack; None when the level is not built."""
    if not MONITOR_LEVEL.is_file():
        return None
    wanted = {cell for cells in subcircuits(MONITOR_LEVEL.read_text()).values() for _, cell in cells["instances"]}
    wanted -= set(subcircuits(MONITOR_LEVEL.read_text()))
    present = set(subcircuits(Path(lane.setting("SIGNOFF_NETLIST")).read_text()))
    return sorted(wanted - present)


def delay_deck(vdd, files):
    """Every delay code at phase select 0, the end codes at the other selects. Each setting holds
    SETTING_PERIODS clock periods and only its second edge is read, so a code change never lands on a
    measured edge, even one delayed by more than a period."""
    header, netlist = lane.setting("SIGNOFF_HEADER"), lane.setting("SIGNOFF_NETLIST")
    settings = [(0, code) for code in range(DELAY_CODES)]
    settings += [(select, code) for select in (1, 2, 3) for code in (0, DELAY_CODES - 1)]
    span = SETTING_PERIODS * PERIOD
    stop = (len(settings) + 0.5) * span
    lines = ["METRA monitor clock: delay by phase select and code",
             f".option seed={lane.LANE_MISMATCH_SEED}",
             f'.include "{header}"', f'.include "{netlist}"', *lane.parameters(),
             f'.include "{MONITOR_LEVEL}"', "", "Vdd vdd 0 {vdd}", "Vss vss 0 0", "",
             *lane.clocks([0.0, UI, 2 * UI, 3 * UI]),
             *[f"xcb{phase} ck{phase} ckb{phase} vdd vss clk_buf" for phase in (0, 90, 180, 270)],
             "* CODES, changed one UI after each setting's first clock edge"]
    controls = [("mph", bit, lambda setting, bit=bit: setting[0] >> bit & 1) for bit in range(2)]
    controls += [("mdly", bit, lambda setting, bit=bit: setting[1] >> bit & 1) for bit in range(7)]
    for name, bit, level in controls:
        points = [(0.0, level(settings[0]))]
        for index in range(1, len(settings)):
            change = index * span + UI
            before, after = level(settings[index - 1]), level(settings[index])
            if before != after:
                points += [(change - EDGE / 2, before), (change + EDGE / 2, after)]
        lines.append(f"V{name}{bit} {name}{bit}s 0 PWL({lane.pwl([(t, v * vdd) for t, v in points])})")
        lines.append(f"R{name}{bit} {name}{bit}s {name}{bit} 100")
    buffered = {f"ck{phase}": f"ckb{phase}" for phase in (0, 90, 180, 270)}
    lines += ["", f"xmon {' '.join(buffered.get(port, port) for port in MONITOR_PORTS)} monitor_clock",
              "xload ckd ckdb vdd vss clk_buf", "",
              ".control", "set wr_singlescale", "set wr_vecnames", "save v(ckb0) v(ckd)", "option method=gear",
              f"tran {lane.STEP} {stop:.6e} 0 {lane.MAX_STEP}", f"wrdata {files} v(ckb0) v(ckd)", ".endc", ".end", ""]
    return "\n".join(lines), settings


def rising_edges(time, value, level):
    above = value > level
    index = np.nonzero(above[1:] & ~above[:-1])[0]
    return time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def delay_table(time, reference, delayed, settings, vdd):
    """Delay of each setting's second period, unwrapped so that it grows with the code."""
    references, outputs = rising_edges(time, reference, vdd / 2), rising_edges(time, delayed, vdd / 2)
    delays = {}
    for index, setting in enumerate(settings):
        edge = references[(references > index * SETTING_PERIODS * PERIOD + PERIOD / 2)]
        if not edge.size:
            raise CharacteriseError(f"no reference edge in setting {setting}")
        later = outputs[outputs > edge[0]]
        if not later.size:
            raise CharacteriseError(f"the delayed clock has no edge at setting {setting}")
        delays[setting] = (later[0] - edge[0]) % PERIOD
    table = np.full((4, DELAY_CODES), np.nan)
    for (select, code), delay in delays.items():
        table[select, code] = delay
    for row in table:
        codes = np.flatnonzero(np.isfinite(row))
        for before, code in zip(codes, codes[1:]):
            while row[code] < row[before] - PERIOD / 2:
                row[code] += PERIOD
    return table


def monitor_delay(folder, vdd):
    data = folder / "delay.data"
    text, settings = delay_deck(vdd, data)
    lane.run(folder, "delay", text, [data])
    wave = measure.read_wrdata(data, ["v(ckb0)", "v(ckd)"])
    return delay_table(wave["time"], wave["v(ckb0)"], wave["v(ckd)"], settings, vdd)


# ALL BLOCKS

def characterise(folder, vdd, report=print, with_delay_table=False):
    paths = slice_devices()
    devices = {k: [delvt_name(path, f"xlane.xsa{k}") for path in paths] for k in range(SAMPLERS)}
    # A transistor of the last instance kept in the front-only level, read in both decks to prove one draw
    probe = probe_device()
    small = small_signal(folder, devices, probe)
    large = large_signal(folder, vdd, probe)
    if small["probe"] != large["probe"]:
        raise CharacteriseError(f"{probe} draws {small['probe']:.6g} in the lane and {large['probe']:.6g} in its "
                                "front-only level, so the two decks do not share one mismatch draw")
    # Calibration trims to the sampler input's level at zero input, so the secant runs to the code for that
    rest = float(np.interp(0.0, large["current"], large["output"]))
    started = measure.cpu_seconds(own=False)
    offsets, steps = samplers(folder, vdd, large["common_mode"], paths, small["draws"], rest)
    search_cpu = measure.cpu_seconds(own=False) - started
    arm_noise, arm_windows = strongarm_noise(folder, vdd, large["common_mode"], paths, small["draws"])

    missing = monitor_cells()
    table = None
    if not with_delay_table:
        # Several CPU minutes a corner, and the delay bench measures the same block on transistors.
        report("the monitor clock delay table is not characterised in this run: it is asked for with --delay-table")
    elif missing is None:
        report("the monitor clock delay table is not characterised: spice/monitor_clock.sp is not built yet")
    elif missing:
        report(f"the monitor clock delay table is not characterised: the netlists lack {', '.join(missing)}")
    else:
        table = monitor_delay(folder, vdd)

    return Characterisation(
        pulse=small["pulse"], step=small["step"], sweep_current=large["current"], sweep_output=large["output"],
        noise_input_rms=small["noise_input_rms"], noise_output_rms=small["noise_output_rms"],
        noise_output_whole_rms=small["noise_output_whole_rms"], strongarm_noise_rms=arm_noise,
        strongarm_window=arm_windows, transimpedance_dbohm=large["transimpedance"], offsets=offsets, trim_steps=steps, delay_table=table,
        operating_point=small["operating_point"], nodesets=small["nodesets"], sampler_draws=small["draws"],
        common_mode=large["common_mode"], sampler_search_cpu_s=search_cpu)



def probe_device():
    text = Path(lane.setting("SIGNOFF_NETLIST")).read_text() + "".join(
        (ROOT / path).read_text() for path in lane.LEVELS)
    cells = subcircuits(text)
    front = subcircuits(front_level())["metra_lane_front"]["instances"]
    for instance, cell in reversed(front):
        paths = device_paths(cells, cell)
        if paths:
            return delvt_name(paths[0], f"xlane.{instance}")
    raise CharacteriseError("the lane's front holds no transistor")
