#!/usr/bin/env python3
"""Notch centre at a few codes with the operating point reached three ways.

From scratch at ngspice's default tolerances (reltol 1e-3), each operating
point falls back to gmin stepping on the whole filter. This script repeats the
same AC sweeps with the operating point solved from scratch at those default
tolerances; from scratch at the tighter ones of nandu.bench.WARM_OPTIONS
(reltol 1e-6, vntol 1e-9, abstol 1e-15); and the way the benches' Filter
solves it, from nodesets on every node at its first solution, to the same
tighter tolerances. Where the centres differ, the operating point itself is not
unique to the precision the notch needs. The cells and header come from a
sign-off run of the headroom bench at the corner, which this script starts
first; the result goes to runs/op_paths_CORNER.txt, with the seconds each path
took for its sweeps.
"""

import argparse
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nandu import bench, branch, measure, simfiles, trim  # noqa: E402

CORNERS = {point.name: point for point in branch.CORNERS}
# Both ends of the map, a middle code, and the trim codes at tt, ss_cold and ff_hot
CODES = ((0, 0, 0), (0, 31, 0), (2, 16, 8), (3, 0, 15), (3, 31, 15), (1, 6, 3), (1, 4, 9), (0, 4, 8))

def centres(corner, name, extra="", warm_start=False):
    """({codes: notch centre in MHz or None}, seconds) with the given deck options."""
    plant = bench.Filter(corner, extra=extra, name=name, warm_start=warm_start)
    found = {}
    start = time.monotonic()
    try:
        for codes in CODES:
            freq, gain = plant.plant(*codes, *trim.WIDE_SWEEP)
            try:
                found[codes] = measure.notch(freq, gain, depth=3.0)[0] / 1e6
            except measure.NoNotch:
                found[codes] = None
    finally:
        plant.close()
    return found, time.monotonic() - start

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", choices=sorted(CORNERS), default="ss_cold")
    arguments = parser.parse_args(argv)
    work = ROOT / "build" / "op_paths" / arguments.corner
    folder, _ = simfiles.bench_files("headroom", arguments.corner, work / "files")
    point = CORNERS[arguments.corner]
    corner = bench.Corner(point.name, point.vdd, point.temp, folder / "header.spice", folder / "cells.spice", work)
    paths = {"default": centres(corner, "default"),
             "tight": centres(corner, "tight", extra=bench.WARM_OPTIONS),
             "warm": centres(corner, "warm", warm_start=True)}
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    names = ("default", "tight", "warm")
    lines = [f"# Notch centre (MHz) at {arguments.corner} with the operating point reached three ways",
             f"# Written by scripts/op_paths.py on commit {head}, core extracted; default: reltol 1e-3 from",
             "# scratch; tight: reltol 1e-6, vntol 1e-9, abstol 1e-15 from scratch; warm: the same",
             "# tolerances from nodesets on every node at the first solution (the benches' way);",
             "# spread: all three; last line: seconds for the sweeps of each path, one process after another",
             f"{'codes':>12} " + " ".join(f"{name:>10}" for name in names) + f" {'spread':>8}"]
    for codes in CODES:
        values = [paths[path][0][codes] for path in names]
        known = [value for value in values if value is not None]
        spread = f"{max(known) - min(known):8.3f}" if len(known) == len(names) else f"{'':>8}"
        text = " ".join(f"{value:10.3f}" if value is not None else f"{'no notch':>10}" for value in values)
        lines.append(f"{'%d/%d/%d' % codes:>12} {text} {spread}")
    lines.append(f"{'seconds':>12} " + " ".join(f"{paths[path][1]:10.1f}" for path in names))
    record = ROOT / "runs" / f"op_paths_{arguments.corner}.txt"
    record.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0

if __name__ == "__main__":
    sys.exit(main())
