"""Starting point for the whole lane's operating point, from a lane without its samplers, demux and monitor."""

import re
from pathlib import Path

from . import lane

# Cells whose levels carry nodesets of their own for the clocks-low state
DROPPED_CELLS = {"sampler_slice", "demux", "monitor_slice", "monitor_capture"}
NODE_VALUE = re.compile(r"^\s*([\w.\[\]]+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# Top-level outputs of the dropped cells float in the seed deck
FLOATING = re.compile(r"^(d\d+|m\d|ck1g6)$")


class SeedError(lane.LaneError):
    pass


def seed_level(text=None):
    """metra_lane as metra_lane_seed, with every instance of DROPPED_CELLS left out."""
    text = lane.LANE_LEVEL.read_text() if text is None else text
    body = re.search(r"(?ms)^\.subckt\s+metra_lane\b.*?^\.ends", text)
    if not body:
        raise SeedError(f"{lane.LANE_LEVEL} holds no .subckt metra_lane")
    kept, dropped = [], 0
    for line in re.sub(r"\n\+", " ", body[0]).split("\n"):
        words = line.split()
        if words and words[0].lower().startswith("x"):
            cell = next(word for word in reversed(words) if "=" not in word).lower()
            if cell in DROPPED_CELLS:
                dropped += 1
                continue
        if line.startswith(".subckt"):
            line = line.replace("metra_lane", "metra_lane_seed", 1)
        kept.append(line)
    if not dropped:
        raise SeedError("the lane holds none of the cells that the seed leaves out")
    return "\n".join(kept)


def seed_deck(codes, output):
    """The reduced lane with the clocks held low and the photocurrent at its mean, as at a lane deck's start."""
    mean = lane.AMPLITUDE * lane.PRBS7_MEAN
    lines = [*lane.prelude("METRA lane seed: operating point without samplers, demux and monitor"), seed_level(), "",
             *lane.photodiode([(0.0, mean), (1e-9, mean)]), *lane.clocks_low()]
    lines += ["* LANE WITHOUT ITS BACK END",
              lane.lane_call(codes=codes).replace(" metra_lane", " metra_lane_seed"), "",
              ".control", "op", f"print all > {output}", ".endc", ".end", ""]
    return "\n".join(lines)


def nodesets(text):
    """.nodeset lines from ngspice's print all: every node voltage, without device-internal nodes, branch
    currents or the dropped cells' floating outputs."""
    lines = []
    for line in text.split("\n"):
        found = NODE_VALUE.match(line)
        if not found:
            continue
        name = found[1]
        if "#" in name or "branch" in name or name.startswith("@") or FLOATING.match(name):
            continue
        lines.append(f".nodeset v({name})={float(found[2]):.6g}")
    if not any(line.startswith(".nodeset v(xlane.") for line in lines):
        raise SeedError("the seed's operating point gives no node of the lane")
    return lines


def write(folder, codes=None):
    """Runs the seed deck at the lane's codes and writes its nodesets to lane.SEED_FILE in folder, which
    lane.prelude then includes. Returns how the seed's operating point was reached."""
    folder = Path(folder)
    seed, output = folder / lane.SEED_FILE, folder / "lane_seed_op.txt"
    # A seed from other codes would pull the lane toward the wrong state.
    seed.unlink(missing_ok=True)
    log = lane.run(folder, "seed", seed_deck(codes or {}, output.name), [output])
    seed.write_text("\n".join(nodesets(output.read_text())) + "\n")
    return lane.operating_point_method(log)
