"""Flow bench: the logic through the stock OpenROAD flow on asap7, then timed at the slow and fast corners one at a time."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
import time
from collections import Counter
from pathlib import Path

from . import characterise, measure

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "asap7/metra_logic/base"
CORNERS = ("slow", "fast")
WORD_CLOCK_MHZ = 800
NUMBER = rf"({characterise.NUMBER})"


class FlowError(Exception):
    pass


def folders(run):
    run = Path(run)
    return run / "results" / DESIGN, run / "logs" / DESIGN, run / "reports" / DESIGN


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def one_match(pattern, text, what):
    matches = re.findall(pattern, text, re.M)
    if len(matches) != 1:
        raise FlowError(f"expected one {what}, found {len(matches)}")
    return matches[0]


# REPORTS OF THE FLOW

def route_violations(log):
    """Violations after the detailed router's last iteration, from its log."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log, re.M)
    if not counts:
        raise FlowError("the detailed route log has no count of violations")
    if "Design has unrouted nets" in log:
        raise FlowError("the detailed route log reports unrouted nets")
    return int(counts[-1])


def derate_pct(sdc):
    """On-chip variation margin that the flow's final SDC applies, the smaller of the early and late ones.

    An SDC with no derate on one side applies none there, so that side's margin is 0.
    """
    early, late = [], []
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        try:
            factor = float(words[-1])
        except ValueError:
            raise FlowError(f"cannot read the factor of '{line.strip()}'") from None
        if "-early" in words:
            early.append(factor)
        elif "-late" in words:
            late.append(factor)
        else:
            raise FlowError(f"'{line.strip()}' sets neither an early nor a late derate")
    early_margin = 1 - max(early) if early else 0.0
    late_margin = min(late) - 1 if late else 0.0
    return round(100 * max(min(early_margin, late_margin), 0.0), 6)


def power_mw(report):
    """Total power of each corner, from the final report's report_power section.

    The timing paths earlier in the report name their corners too, so only the text under the power
    heading is read, up to the next heading.
    """
    heading = re.search(r"^\S+ report_power\s*\n-+\s*\n(.*?)(?=^=+\s*$|\Z)", report, re.M | re.S)
    if not heading:
        raise FlowError("the final report has no report_power section")
    power = {}
    for corner, section in re.findall(r"^Corner: (\S+)\s*\n(.*?)(?=^Corner: |\Z)", heading.group(1), re.M | re.S):
        total = re.search(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}", section, re.M)
        if not total:
            raise FlowError(f"the final report's power at corner {corner} has no total")
        if corner in power:
            raise FlowError(f"the final report gives power at corner {corner} twice")
        power[corner] = float(total.group(4)) * 1e3
    missing = [corner for corner in CORNERS if corner not in power]
    if missing:
        raise FlowError(f"the final report has no power at corner {', '.join(missing)}")
    return power


def design_area(log):
    """Cell area and utilisation from the final step's report_design_area."""
    found = re.findall(rf"^Design area {NUMBER} um\^2 {NUMBER}% utilization\.", log, re.M)
    if not found:
        raise FlowError("the final report log has no design area")
    area, utilisation = found[-1]
    return float(area), float(utilisation)


def cell_count(log):
    """Instances of the final design from report_cell_usage, without taps and fill, which have no logic."""
    block = re.search(r"^Cell type report:\s+Count\s+Area\s*\n((?:[ \t]+\S.*\n?)+)", log, re.M)
    if not block:
        raise FlowError("the final report log has no cell usage")
    rows = {}
    for line in block.group(1).splitlines():
        row = re.fullmatch(r"\s+(\S.*?)\s+(\d+)\s+([\d.]+)\s*", line)
        if not row:
            raise FlowError(f"cannot read the cell usage row '{line.strip()}'")
        rows[row.group(1)] = int(row.group(2))
    if "Total" not in rows:
        raise FlowError("the cell usage has no total")
    physical = sum(count for name, count in rows.items() if re.match(r"(Tap|Fill|Endcap)", name))
    return rows["Total"] - physical


def synthesis_cells(stat):
    """Cells after the flow's synthesis, from Yosys's statistics of the flat top module."""
    return int(one_match(rf"^\s+(\d+)\s+{characterise.NUMBER}\s+cells\s*$", stat, "cell total in the synthesis statistics"))


def netlist_cells(text):
    """Instances of each cell type in a flat gate-level netlist, taps, fill and decaps left out."""
    modules = re.findall(r"^module\s+\S+\s*\((.*?)^endmodule\b", text, re.M | re.S)
    if len(modules) != 1:
        raise FlowError(f"expected one flat module in the netlist, found {len(modules)}")
    instances = re.findall(r"^\s*([A-Za-z_]\w*)\s+(?:\\\S+|[A-Za-z_][\w$.\[\]]*)\s*\(", modules[0], re.M)
    counts = Counter(cell for cell in instances if cell not in ("module", "input", "output", "inout", "wire"))
    if not counts:
        raise FlowError("the netlist has no cell instances")
    return {cell: count for cell, count in counts.items() if not re.match(r"(TAPCELL|FILLER|DECAP)", cell)}


def tie_cells(cells):
    return sum(count for cell, count in cells.items() if re.match(r"TIE(HI|LO)", cell))


def step_cpu_minutes(logs):
    """User and system CPU of each flow step, from the time line at the end of its log."""
    steps = {}
    for path in sorted(Path(logs).glob("*.log")):
        times = re.findall(rf"CPU time: user {NUMBER} sys {NUMBER}", read(path))
        if times:
            steps[path.stem] = sum(float(user) + float(system) for user, system in times) / 60
    if not steps:
        raise FlowError(f"no flow step log in {logs} gives its CPU time")
    return steps


def threads(logs):
    """Most threads any OpenROAD step of the flow was started with."""
    counts = [int(count) for path in Path(logs).glob("*.log")
              for count in re.findall(r"^\[INFO ORD-0030\] Using (\d+) thread", read(path), re.M)]
    if not counts:
        raise FlowError(f"no flow step log in {logs} gives its thread count")
    return max(counts)


# TIMING AT ONE CORNER

def library_files(run):
    """The Liberty files the flow used at each corner, as its makefiles expand them."""
    run = Path(run)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    command = ["make", "-C", flow_home, "--no-print-directory",
               f"DESIGN_CONFIG={run / 'design' / 'config.mk'}", f"WORK_HOME={run}",
               *[f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS]]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise FlowError(f"make print of the corners' Liberty exited with {done.returncode}: {done.stderr[-2000:]}")
    files = {}
    for corner in CORNERS:
        listed = one_match(rf"^{corner.upper()}_LIB_FILES: (.*)$", done.stdout, f"{corner} Liberty list").split()
        if not listed or not all(Path(path).is_file() for path in listed):
            raise FlowError(f"the {corner} Liberty list is empty or names a missing file: {listed}")
        files[corner] = listed
    return files


def parse_sta(log):
    """Worst setup and hold slack in ps from one corner's report_worst_slack."""
    if re.search(r"^\[ERROR", log, re.M):
        raise FlowError("the timing run reports an error: " + re.search(r"^\[ERROR.*$", log, re.M).group(0))
    setup = float(one_match(rf"^worst slack max {NUMBER}\s*$", log, "worst setup slack"))
    hold = float(one_match(rf"^worst slack min {NUMBER}\s*$", log, "worst hold slack"))
    return setup, hold


def run_sta(run, corner, libraries):
    results, _, _ = folders(run)
    log_path = Path(run) / f"sta_{corner}.log"
    environment = dict(os.environ, STA_RESULTS=str(results), STA_LIB_FILES=" ".join(libraries))
    with open(log_path, "w") as log:
        done = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "2",
                               str(FLOW / "sta_corner.tcl")], stdout=log, stderr=subprocess.STDOUT, env=environment)
    text = read(log_path)
    if done.returncode != 0:
        raise FlowError(f"openroad's timing run at {corner} exited with {done.returncode}: {text[-2000:]}")
    return parse_sta(text)


# BENCH

def run_flow(run):
    done = subprocess.run([str(FLOW / "run.sh"), str(run)], capture_output=True, text=True)
    if done.returncode != 0:
        raise FlowError(f"the flow exited with {done.returncode}: {(done.stdout + done.stderr)[-3000:]}")
    results, _, _ = folders(run)
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow finished without {results / name}")


def figures(run, slack):
    """Figures from a finished run folder and the slack (setup, hold in ps) of each corner."""
    results, logs, reports = folders(run)
    final_log = read(logs / "6_report.log")
    power = power_mw(read(reports / "6_finish.rpt"))
    area, utilisation = design_area(final_log)
    values = {
        "route_violations": route_violations(read(logs / "5_2_route.log")),
        "setup_slack_ps": min(setup for setup, _ in slack.values()),
        "hold_slack_ps": min(hold for _, hold in slack.values()),
        "derate_pct": derate_pct(read(results / "6_final.sdc")),
    }
    for corner, (setup, hold) in slack.items():
        values[f"setup_slack_{corner}_ps"] = setup
        values[f"hold_slack_{corner}_ps"] = hold
    values["logic_power_mw"] = max(power.values())
    for corner, total in power.items():
        values[f"logic_power_{corner}_mw"] = total
    values["logic_cells"] = cell_count(final_log)
    values["synth_cells"] = synthesis_cells(read(reports / "synth_stat.txt"))
    cells = netlist_cells(read(results / "6_final.v"))
    values["tie_cells"] = tie_cells(cells)
    values["cell_types"] = len(cells)
    values["flow_threads"] = threads(logs)
    for step, minutes in step_cpu_minutes(logs).items():
        values[f"cpu_{step}_minutes"] = minutes
    values["logic_area_um2"] = area
    values["logic_utilisation_pct"] = utilisation
    return values


def run(folder, flow=True):
    folder = Path(folder)
    start = time.monotonic()
    if flow:
        run_flow(folder)
    libraries = library_files(folder)
    slack = {corner: run_sta(folder, corner, libraries[corner]) for corner in CORNERS}
    values = figures(folder, slack)

    # Every tool runs as a child of this process, so their CPU time adds up here.
    values["cpu_minutes"] = measure.cpu_seconds(own=False) / 60
    values["wall_minutes"] = (time.monotonic() - start) / 60
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR, else a temporary folder)")
    parser.add_argument("--no-flow", action="store_true", help="read a finished run folder without running the flow")
    args = parser.parse_args(argv)

    folder = args.out or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="flow_bench_")
    try:
        values = run(folder, flow=not args.no_flow)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
