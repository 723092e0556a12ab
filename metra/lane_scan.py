"""The logic's eye scan on the corner's model, read back on the transistor monitor at a few scan points."""

import re
import sys
from pathlib import Path

import numpy as np

from . import characterise, lane, measure, monitor_draw, monitor_nodes, monitor_threshold, params, training
from .lane import PERIOD, ROOT, UI

LEVELS = ["spice/monitor_clock.sp", "spice/monitor_slice.sp"]
DELAY_SPREAD = (0.25, 0.5, 0.75)  # where the checked delay codes sit across the open ones
RESAMPLE = 1e-12
MIN_DECISIONS = 12
# Decisions are compared on this many of the lane's compared bits (12 a slice), which holds the transistor
# decks to about four CPU minutes at typical.
SCAN_BITS = 48
MONITOR = 4  # the monitor's index in offset_v and trim_step_v
ZERO_CODE = monitor_nodes.LEVEL_THRESHOLD

POINT = re.compile(r"^(\d+) (\d+) (\d+) (\d+) (\d+) (\S+) (\S+)$")
CENTRE = re.compile(r"^# centre mph (\d+) mdly (\d+) medge (\d+) codes_per_ui (\d+) time_s (\S+)$", re.M)


class ScanError(lane.LaneError):
    pass


# SCAN MAP

def parse_points(text):
    """Centre codes and points of the logic bench's scan file; every line that is not a comment must parse."""
    centre = CENTRE.findall(text)
    if len(centre) != 1:
        raise ScanError(f"expected one centre line in the scan map, found {len(centre)}")
    mph, mdly, medge, codes_per_ui, _ = centre[0]
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        found = POINT.match(line.strip())
        if not found:
            raise ScanError(f"scan map line {number} does not parse: {line!r}")
        try:
            time_s, threshold_v = float(found[6]), float(found[7])
        except ValueError:
            raise ScanError(f"scan map line {number} does not parse: {line!r}") from None
        points.append({"mph": int(found[1]), "mdly": int(found[2]), "thr": int(found[3]), "errors": int(found[4]),
                       "bits": int(found[5]), "time_s": time_s, "threshold_v": threshold_v})
    if not points:
        raise ScanError("the scan map holds no point")
    if int(codes_per_ui) <= 0:
        raise ScanError(f"the scan map gives {codes_per_ui} codes per UI")
    return {"mph": int(mph), "mdly": int(mdly), "medge": int(medge), "codes_per_ui": int(codes_per_ui),
            "points": points}


def grid_step(codes, what):
    codes = sorted(set(codes))
    if len(codes) < 2:
        raise ScanError(f"the scan holds fewer than two {what} codes")
    steps = set(np.diff(codes).tolist())
    if len(steps) != 1:
        raise ScanError(f"the scan's {what} codes are not evenly spaced: {codes}")
    return steps.pop()


def edges(points, mph):
    """Threshold codes (bottom closed, bottom open, top open, top closed) at every delay code of phase select
    mph that is open at the zero threshold and closed somewhere above and below it, and the delay codes that
    are open at the zero threshold.

    The eye at a delay code is the run of open codes around the zero code. The model's noise leaves a few
    errors in single points near the edges, so an open code beyond the first closed one is not counted."""
    chosen = [point for point in points if point["mph"] == mph]
    if not chosen:
        raise ScanError(f"the scan map holds no point at phase select {mph}")
    found, open_delays = {}, []
    for mdly in sorted({point["mdly"] for point in chosen}):
        column = {point["thr"]: point["errors"] for point in chosen if point["mdly"] == mdly}
        if ZERO_CODE not in column:
            raise ScanError(f"the scan has no point at the zero threshold code at delay code {mdly}")
        if column[ZERO_CODE]:
            continue
        open_delays.append(mdly)
        codes = sorted(column)
        low = high = codes.index(ZERO_CODE)
        while low > 0 and column[codes[low - 1]] == 0:
            low -= 1
        while high < len(codes) - 1 and column[codes[high + 1]] == 0:
            high += 1
        if low > 0 and high < len(codes) - 1:
            found[mdly] = (codes[low - 1], codes[low], codes[high], codes[high + 1])
    return found, open_delays


def transfer(values):
    """Threshold code to volts at the sampler input, as the model interpolates the parameter file's pairs."""
    pairs = np.asarray(values["threshold_v"], dtype=float)
    if pairs.ndim != 2 or pairs.shape[1] != 2 or pairs.shape[0] < 2 or np.any(np.diff(pairs[:, 0]) <= 0):
        raise ScanError("threshold_v needs two or more (code, volts) pairs in rising code order")
    return lambda code: float(np.interp(code, pairs[:, 0], pairs[:, 1]))


def scan_eye(found, open_delays, threshold, codes_per_ui, delay_step):
    """Height (V, the widest opening between the edge midpoints) and width (UI, the open delay codes plus one
    step, so from midpoint to midpoint) of the scanned eye."""
    if not found:
        raise ScanError("the scan found no delay code with both a top and a bottom edge")
    if open_delays != list(range(open_delays[0], open_delays[-1] + delay_step, delay_step)):
        raise ScanError(f"the open delay codes {open_delays} are not contiguous")
    heights = {mdly: threshold((top_open + top_closed) / 2) - threshold((bottom_closed + bottom_open) / 2)
               for mdly, (bottom_closed, bottom_open, top_open, top_closed) in found.items()}
    width = (open_delays[-1] - open_delays[0] + delay_step) / codes_per_ui
    return max(heights.values()), width


def check_points(found):
    """(delay code, threshold code, inside) of each checked point: three delay codes across the eye, each
    one step inside and one step outside its top and bottom edges."""
    delays = sorted(found)
    if len(delays) < len(DELAY_SPREAD):
        raise ScanError(f"only {len(delays)} delay codes have both edges, {len(DELAY_SPREAD)} are needed")
    picked = sorted({delays[int(share * (len(delays) - 1) + 0.5)] for share in DELAY_SPREAD})
    if len(picked) < len(DELAY_SPREAD):
        picked = [delays[0], delays[len(delays) // 2], delays[-1]]
    result = []
    for mdly in picked:
        bottom_closed, bottom_open, top_open, top_closed = found[mdly]
        result += [(mdly, top_open, True), (mdly, top_closed, False),
                   (mdly, bottom_open, True), (mdly, bottom_closed, False)]
    return result


# TRANSISTOR DECK

def clock_section(lane_deck):
    """The lane deck's clock phase sources, verbatim, so the monitor sees the lane's own clock edges."""
    found = re.search(r"(?ms)^\* CLOCK PHASES\n(.*?)\n\s*\n", lane_deck)
    if not found:
        raise ScanError("the lane deck holds no CLOCK PHASES section")
    text = found[1]
    for phase in (0, 90, 180, 270):
        if not re.search(rf"\bck{phase}\b", text):
            raise ScanError(f"the lane deck's clock section drives no ck{phase}")
    return text.splitlines()


def pwl_source(name, node, time, value, stop):
    """A B-source following value on a RESAMPLE grid, which sets no breakpoint."""
    grid = np.arange(0.0, stop + RESAMPLE / 2, RESAMPLE)
    if grid[-1] > time[-1]:
        raise ScanError(f"the lane's waveform ends at {time[-1]:.4g} s, before {stop:.4g} s")
    samples = np.interp(grid, time, value)
    pairs = [f"{t:.4e},{v:.5f}" for t, v in zip(grid, samples)]
    lines = [f"{name} {node} 0 V = pwl(time,"]
    lines += [f"+ {','.join(pairs[start:start + 8])}," for start in range(0, len(pairs), 8)]
    lines[-1] = lines[-1].rstrip(",") + ")"
    return lines


def tied(bits):
    return " ".join("vdd" if bit else "vss" for bit in bits)


def slice_call(k, threshold, mtrim):
    try:
        thr = monitor_nodes.threshold_bits(threshold)
        monitor_nodes.trim_plates_low(mtrim)
    except monitor_nodes.NodesetError as error:
        raise ScanError(str(error)) from None
    trim = [(int(mtrim) % 64 >> bit) & 1 for bit in range(monitor_nodes.TRIM_BITS)]
    return f"xmsa{k} sp sn ckm {tied(thr)} {tied(trim)} qm{k} qbm{k} vdd vss monitor_slice"


def prelude(title):
    header, netlist = lane.setting("SIGNOFF_HEADER"), lane.setting("SIGNOFF_NETLIST")
    return [title, f".option seed={lane.LANE_MISMATCH_SEED}", ".option vntol=1e-5 abstol=1e-11 gmin=1e-10",
            f'.include "{header}"', f'.include "{netlist}"', *lane.parameters(),
            *[f'.include "{ROOT / path}"' for path in LEVELS], "",
            "* SUPPLY", "Vdd vdd 0 {vdd}", "Vss vss 0 0", ""]


def dac_deck(thresholds, nets, paths, draws):
    """One threshold DAC a code with the lane's draw of it, at its operating point. Its node voltages start the
    scan decks' DACs settled, since their outputs settle with a time constant of about 4 ns."""
    lines = prelude("METRA monitor threshold DACs at the scan points' codes with the lane's draw")
    control = [".control"]
    for index, code in enumerate(thresholds):
        lines.append(f"xthr{index} {tied(monitor_nodes.threshold_bits(code))} refp{index} refn{index} vdd vss thr_dac")
        levels = monitor_nodes.dac_levels(code)
        lines += [f".nodeset v({dac_node(index, path)})={levels[net]:.4f}" for net, path in nets.items() if net in levels]
        control += [f"alter {characterise.delvt_name(path[len('xthr.'):], f'xthr{index}')} = {value:.6e}"
                    for path, value in zip(paths, draws) if path.startswith("xthr.")]
    control += ["op", *[f'echo "dac_{index}_{net} = $&v({dac_node(index, path)})"'
                        for index in range(len(thresholds)) for net, path in nets.items()]]
    return "\n".join(lines + control + [".endc", ".end", ""])


def dac_node(index, path):
    return f"xthr{index}.{path[len('xthr.'):]}" if path.startswith("xthr.") else f"{path}{index}"


def deck(lane_deck, wave, codes, thresholds, start, paths, draws, stop, data_file):
    """The monitor clock at the point's delay code driving one slice a threshold, from rest (uic) but for the
    DACs, which start at start[threshold] (slice net to volts)."""
    mph = [(codes["mph"] >> bit) & 1 for bit in range(2)]
    mdly = [(codes["mdly"] >> bit) & 1 for bit in range(7)]
    lines = [*prelude(f"METRA monitor at delay code {codes['mdly']}: scan points on the lane's sampler input"),
             "* CLOCK PHASES", *clock_section(lane_deck),
             *[f"xcb{phase} ck{phase} ckb{phase} vdd vss clk_buf" for phase in (0, 90, 180, 270)], "",
             "* SAMPLER INPUT FROM THE LANE",
             *pwl_source("Bsp", "sp", wave["time"], wave["v(xlane.sp)"], stop),
             *pwl_source("Bsn", "sn", wave["time"], wave["v(xlane.sn)"], stop), "",
             "* MONITOR CLOCK",
             f"xmck ckb0 ckb90 ckb180 ckb270 {tied(mph)} {tied(mdly)} ckm vdd vss monitor_clock", ""]
    for k, threshold in enumerate(thresholds):
        lines += [f"* SLICE {k}: threshold code {threshold}", slice_call(k, threshold, codes["mtrim"]),
                  *[f".ic v(xmsa{k}.{net})={value:.6f}" for net, value in start[threshold].items()], ""]
    saves = ["v(ckm)"] + [f"v(qm{k})" for k in range(len(thresholds))]
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(saves)}"]
    # Every slice carries the lane's own draw of its transistors, so its offset is the one the model was given.
    for k in range(len(thresholds)):
        control += [f"alter {characterise.delvt_name(path, f'xmsa{k}')} = {value:.6e}"
                    for path, value in zip(paths, draws)]
    control += ["option method=gear", f"tran {lane.STEP} {stop:.6e} 0 {lane.MAX_STEP} uic",
                f"wrdata {data_file} {' '.join(saves)}", ".endc", ".end", ""]
    return "\n".join(lines + control), saves


def lane_draw(folder, paths):
    """The monitor slice's mismatch draw in the lane, from the lane's own draw deck's log."""
    log = Path(folder) / "monitor_draw.log"
    if not log.is_file():
        raise ScanError(f"{log} is missing, so the lane's draw of the monitor slice is not known")
    names = [characterise.delvt_name(path, monitor_draw.INSTANCE) for path in paths]
    try:
        found = characterise.figures(log.read_text(), names)
    except characterise.CharacteriseError as error:
        raise ScanError(str(error)) from None
    return [found[name.lower()] for name in names]


# DECISIONS

def compare(time, clock, decision, vdiff_time, vdiff, vdd, timing, trip):
    """Transistor and model decisions of one monitor chain.

    timing holds start, latency, first and compared (the lane's compared bits) and time_s, the scan map's
    monitor instant after its data sampler. Each transistor edge is paired with the bit whose model instant is
    nearest; q is read half a period after the edge."""
    edges = characterise.rising_edges(time, clock, vdd / 2)
    offset = timing["start"] + UI / 2 + timing["latency"] + timing["time_s"]
    result = {"transistor": [], "model": [], "skew_s": [], "level_v": []}
    for edge in edges:
        bit = int(round((edge - offset) / UI))
        if not timing["first"] <= bit < timing["first"] + timing["compared"]:
            continue
        read = edge + PERIOD / 2
        if read > time[-1]:
            continue
        instant = offset + bit * UI
        result["transistor"].append(bool(np.interp(read, time, decision) > vdd / 2))
        level = float(np.interp(instant, vdiff_time, vdiff))
        result["model"].append(level > trip)
        result["level_v"].append(level)
        result["skew_s"].append(edge - instant)
    if len(result["transistor"]) < MIN_DECISIONS:
        raise ScanError(f"the monitor made {len(result['transistor'])} decisions on the compared bits, "
                        f"fewer than {MIN_DECISIONS}")
    return result


# RUN

def run_decks(folder, jobs):
    """The decks one after another, each log and data file checked by lane.run."""
    for name, text, data in jobs:
        lane.run(folder, name, text, [data])


def check(folder, vdd, params_path, points_path, timing, transistor):
    """Scan figures at the corner. timing: start, latency, first and compared of the lane's PRBS run.
    transistor: the lane's eye_height_mv and eye_width_ui."""
    folder = Path(folder)
    points_path = Path(points_path)
    if not points_path.is_file():
        raise ScanError(f"no scan map at {points_path}")
    scan = parse_points(points_path.read_text())
    try:
        values = params.read(params_path)
    except params.ParamsError as error:
        raise ScanError(str(error)) from None
    threshold = transfer(values)
    chosen = [point for point in scan["points"] if point["mph"] == scan["mph"]]
    found, open_delays = edges(chosen, scan["mph"])
    delay_step = grid_step([point["mdly"] for point in chosen], "delay")
    height_v, width_ui = scan_eye(found, open_delays, threshold, scan["codes_per_ui"], delay_step)
    targets = check_points(found)

    # LANE WAVEFORMS AND DRAW
    names = ["v(xlane.sp)", "v(xlane.sn)"]
    wave = measure.read_wrdata(folder / "lane.data", names)
    lane_deck = (folder / "lane.sp").read_text()
    netlist = Path(lane.setting("SIGNOFF_NETLIST")).read_text()
    paths = monitor_draw.slice_devices(netlist, monitor_draw.LEVEL.read_text())
    draws = lane_draw(folder, paths)
    timing = {**timing, "compared": min(timing["compared"], SCAN_BITS)}
    stop = timing["start"] + (timing["first"] + timing["compared"]) * UI + timing["latency"] + PERIOD

    # DACS SETTLED AT THEIR CODES
    codes_used = sorted({thr for _, thr, _ in targets})
    try:
        nets = monitor_threshold.slice_nets(netlist)
    except monitor_threshold.ThresholdError as error:
        raise ScanError(str(error)) from None
    log = lane.run(folder, "scan_dacs", dac_deck(codes_used, nets, paths, draws), [])
    try:
        levels = characterise.figures(log, [f"dac_{index}_{net}" for index in range(len(codes_used)) for net in nets])
    except characterise.CharacteriseError as error:
        raise ScanError(str(error)) from None
    start = {code: {path: levels[f"dac_{index}_{net}"] for net, path in nets.items()}
             for index, code in enumerate(codes_used)}

    # ONE DECK A DELAY CODE
    mtrim = int(timing["mtrim"])
    jobs, runs = [], []
    for mdly in sorted({mdly for mdly, _, _ in targets}):
        thresholds = [(thr, inside) for code, thr, inside in targets if code == mdly]
        codes = {"mph": scan["mph"], "mdly": mdly, "mtrim": mtrim}
        name = f"scan_{mdly}"
        data = folder / f"{name}.data"
        text, saves = deck(lane_deck, wave, codes, [thr for thr, _ in thresholds], start, paths, draws, stop, data)
        jobs.append((name, text, data))
        runs.append((mdly, thresholds, data, saves))
    run_decks(folder, jobs)

    # DECISIONS AGAINST THE MODEL MONITOR
    vdiff = wave["v(xlane.sp)"] - wave["v(xlane.sn)"]
    trim = values["offset_v"][MONITOR] + mtrim * values["trim_step_v"][MONITOR]
    times = {point["mdly"]: point["time_s"] for point in chosen}
    agreed, decisions, skews, rows = 0, 0, [], []
    for mdly, thresholds, data, saves in runs:
        result = measure.read_wrdata(data, saves)
        for k, (thr, inside) in enumerate(thresholds):
            found_decisions = compare(result["time"], result["v(ckm)"], result[f"v(qm{k})"], wave["time"],
                                      vdiff, vdd, {**timing, "time_s": times[mdly]}, trim + threshold(thr))
            mismatches = sum(a != b for a, b in zip(found_decisions["transistor"], found_decisions["model"]))
            agreed += mismatches == 0
            decisions += len(found_decisions["transistor"])
            skews += found_decisions["skew_s"]
            rows.append((mdly, thr, inside, mismatches, len(found_decisions["transistor"])))

    height_mv = height_v * 1e3
    return {"figures": {"scan_eye_height_mv": height_mv, "scan_eye_width_ui": width_ui,
                        "scan_eye_height_error_pct": abs(height_mv - transistor["eye_height_mv"])
                        / transistor["eye_height_mv"] * 100,
                        "scan_eye_width_error_ui": abs(width_ui - transistor["eye_width_ui"]),
                        "scan_points": len(rows), "scan_decisions": decisions,
                        "scan_agreement_pct": agreed / len(rows) * 100,
                        "scan_monitor_skew_ps": float(np.mean(skews)) * 1e12},
            "rows": rows}


def lane_check(folder, vdd, params_path, result, latency):
    """The eye scan on the corner's model, then its points on the transistor monitor against the lane's PRBS run
    (the result of lane.prbs_run with its latency). Returns the figures to print."""
    folder = Path(folder)
    points, codes = training.scan_map(folder / "scan", params_path)
    timing = {"start": result["start"], "latency": latency, "first": result["first_bit"],
              "compared": result["compared"], "mtrim": codes["mtrim"]}
    found = check(folder, vdd, params_path, points, timing, result["figures"])
    for mdly, thr, inside, mismatches, decisions in found["rows"]:
        print(f"scan point mdly {mdly} thr {thr} {'inside' if inside else 'outside'}: "
              f"{mismatches} of {decisions} decisions differ from the model monitor's", file=sys.stderr)
    return found["figures"]
