"""Ranks the noise sources of a .noise run by their share of the integrated output noise power."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

TOTAL = "onoise_total"
PREFIX = TOTAL + "_"
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class NoiseError(ValueError):
    pass


def read_totals(text):
    """Integrated noise vectors printed by ngspice from its noise2 plot, one 'name = value' a line."""
    totals = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        found = LINE.match(line)
        if not found:
            raise NoiseError(f"line {number} is not 'name = value': {line.strip()}")
        try:
            value = float(found[2])
        except ValueError:
            raise NoiseError(f"line {number} has no number: {line.strip()}") from None
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"line {number}: {found[1]} is {value}")
        totals.setdefault(found[1], value)
    return totals


def device_shares(totals):
    """Each device's share of the output noise power in percent, largest first.

    ngspice names a device's own sources device_source, and device names may hold an underscore
    themselves (rlp beside rlp_p), so a name counts as a device where other names extend it."""
    output = totals.get(TOTAL)
    if not output:
        raise NoiseError(f"no {TOTAL} in the noise totals")
    names = {name[len(PREFIX):] for name in totals if name.startswith(PREFIX)}
    devices = [name for name in names if any(other.startswith(name + "_") for other in names)]
    if not devices:
        raise NoiseError("no device noise totals: run the noise analysis with a points-per-summary value")
    shares = [(name, 100 * (totals[PREFIX + name] / output) ** 2) for name in devices]
    return sorted(shares, key=lambda share: (-share[1], share[0]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("totals", nargs="?", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ".")) / "noise_totals.txt")
    parser.add_argument("--count", type=int, default=10)
    args = parser.parse_args(argv)
    try:
        shares = device_shares(read_totals(args.totals.read_text()))
    except (NoiseError, OSError) as error:
        print(f"noise_shares: {error}", file=sys.stderr)
        return 1
    if len(shares) < args.count:
        print(f"noise_shares: {len(shares)} devices, fewer than {args.count}", file=sys.stderr)
        return 1
    for rank, (name, share) in enumerate(shares[:args.count], 1):
        print(f"source {rank}: {name}")
        print(f"share_{rank}_pct = {share:.3f}")
    print(f"share_top_pct = {sum(share for _, share in shares[:args.count]):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
