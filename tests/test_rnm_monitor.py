import subprocess
from pathlib import Path

import numpy as np
import pytest

from metra import params
from metra.lane import PERIOD, UI

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rnm/rnm_params.sv", "rnm/rnm_sampler.sv", "rnm/rnm_monitor.sv", "tb/unit/rnm_monitor_tb.sv"]
TYPICAL = ROOT / "rnm/params/typical.txt"
# rnm_monitor's SYNC_PS and TCQ_PS
SYNC = -38e-12
TCQ = 15e-12
PS = 1e-12


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    image = tmp_path_factory.mktemp("rnm_monitor") / "rnm_monitor"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *[str(ROOT / source) for source in SOURCES]],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return image


def run(image, folder, phase, code, parameter_file=TYPICAL):
    dump = folder / f"monitor_{phase}_{code}.txt"
    done = subprocess.run(["vvp", "-n", str(image), f"+rnm_params={parameter_file}", f"+dump={dump}",
                           f"+mph={phase}", f"+mdly={code}", "+words=16"], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stdout + done.stderr
    return read(dump)


def read(path):
    edges, decisions, rises, words = {}, {}, [], []
    lines = Path(path).read_text().splitlines()
    header = lines[0].split()
    assert header[0] == "setting"
    latency, capture = float(header[4]) * PS, float(header[6]) * PS
    for line in lines[1:]:
        kind, *fields = line.split()
        if kind == "edge":
            edges[int(fields[0])] = float(fields[1]) * PS
            decisions[int(fields[0])] = int(fields[2])
        elif kind == "ck1g6":
            rises.append(float(fields[0]) * PS)
        elif kind == "word":
            words.append((float(fields[0]) * PS, [int(value) for value in fields[1:]]))
    return edges, decisions, np.array(rises), words, latency, capture


def held(words, when):
    before = [bits for time, bits in words if time <= when]
    return before[-1] if before else [0, 0, 0, 0]


def expected_frames(edges, decisions, rises):
    """For each rising edge of ck1g6, the edge that takes it and the four decisions before that edge."""
    order = sorted(edges)
    frames = []
    for rise in rises:
        taken = [index for index in order if edges[index] >= rise + SYNC]
        if not taken or taken[0] < 4:
            frames.append(None)
            continue
        frames.append((taken[0], [decisions[taken[0] - 4 + bit] for bit in range(4)]))
    return frames


def boundary_code(phase, parameter_file=TYPICAL):
    """First delay code whose monitor clock edge takes ck1g6 one edge earlier than the code before."""
    delay = np.asarray(params.read(parameter_file)["delay_s"])[phase]
    # Monitor edges sit (phase + 2) UI plus the delay after a rising edge of ck1g6, modulo a period
    after = np.mod((phase + 2) * UI + delay - SYNC, PERIOD)
    steps = np.flatnonzero(np.diff(after) < 0)
    assert steps.size == 1
    return int(steps[0]) + 1


def test_the_word_holds_the_four_decisions_before_the_edge_that_takes_ck1g6(bench, tmp_path):
    edges, decisions, rises, words, latency, capture = run(bench, tmp_path, 0, 60)
    frames = expected_frames(edges, decisions, rises)
    checked = 0
    for index, frame in enumerate(frames[:-2]):
        if frame is None:
            continue
        taken, bits = frame
        ready = edges[taken - 1] + latency
        # Ready before the next rising edge's capture, so that edge takes it
        assert rises[index] < ready < rises[index + 1] + capture
        assert held(words, rises[index + 2] - 1 * PS) == bits
        assert held(words, rises[index + 1] + capture + TCQ + 1 * PS) == bits
        checked += 1
    assert checked >= 10


def test_the_framing_steps_back_one_decision_across_the_sync_edge(bench, tmp_path):
    boundary = boundary_code(0)
    assert 2 <= boundary <= 125
    frames = {}
    for code in (boundary - 2, boundary + 2):
        edges, decisions, rises, words, latency, capture = run(bench, tmp_path, 0, code)
        found = expected_frames(edges, decisions, rises)
        # The taking edge's index against the word's own count of ck1g6 edges
        frames[code] = {frame[0] - 4 * number for number, frame in enumerate(found) if frame is not None}
        for index, frame in enumerate(found[:-2]):
            if frame is not None:
                assert held(words, rises[index + 2] - 1 * PS) == frame[1]
    assert len(frames[boundary - 2]) == 1 and len(frames[boundary + 2]) == 1
    assert frames[boundary + 2].pop() == frames[boundary - 2].pop() - 1


def test_a_missing_dump_argument_stops_the_bench(bench):
    done = subprocess.run(["vvp", "-n", str(bench), f"+rnm_params={TYPICAL}"], capture_output=True, text=True,
                          cwd=ROOT)
    assert done.returncode != 0 or "FATAL" in done.stdout + done.stderr
