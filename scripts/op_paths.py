#!/usr/bin/env python3
"""Notch centre at a few codes with the operating point reached by four solver paths.

From scratch at ngspice's default tolerances (reltol 1e-3), each operating
point falls back to gmin stepping on the whole filter. This script repeats the
same AC sweeps with the operating point solved from scratch at reltol 1e-6
(vntol 1e-9, abstol 1e-15); at reltol 1e-4 started from nodesets on every node,
taken from the operating point at COARSE 1, FCODE 16, QCODE 8; and at the
default tolerances with nodesets on the bias generator's loop nodes alone,
which is how the benches' Filter starts (nandu.bench.bias_nodesets). Where the
two paths from scratch differ, the operating point itself is not unique to the
precision the notch needs; where only the nodeset path differs, the nodesets
have changed the AC result. The cells and header come from a sign-off run of
the headroom bench at the corner, which this script starts first; the result
goes to runs/op_paths_CORNER.txt.
"""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nandu import bench, branch, measure, simfiles, trim  # noqa: E402

CORNERS = {point.name: point for point in branch.CORNERS}
# Both ends of the map, the trim codes at tt, ss_cold and ff_hot, and codes of the
# ss_cold map where nodesets on every node moved the notch
CODES = ((0, 0, 0), (0, 31, 0), (2, 16, 8), (3, 0, 15), (3, 31, 15), (1, 6, 3), (1, 4, 9), (0, 4, 8),
         (2, 0, 9), (2, 10, 9), (0, 11, 9))


def centres(corner, extra, name, bias_start=False):
    """{codes: notch centre in MHz or None} with the given deck options."""
    plant = bench.Filter(corner, extra=extra, name=name, bias_start=bias_start)
    found = {}
    try:
        for codes in CODES:
            freq, gain = plant.plant(*codes, *trim.WIDE_SWEEP)
            try:
                found[codes] = measure.notch(freq, gain, depth=3.0)[0] / 1e6
            except measure.NoNotch:
                found[codes] = None
    finally:
        plant.close()
    return found


def nodesets(corner):
    plant = bench.Filter(corner, name="nodeset_source", bias_start=False)
    try:
        plant.set_codes(1, 16, 8)
        plant.session.command("op")
        names = [line.split(":")[0].strip() for line in plant.session.command("display").splitlines()
                 if ": voltage" in line]
        values = {name: float(np.real(plant.session.vector(name))[0]) for name in names}
    finally:
        plant.close()
    return "".join(f".nodeset v({name})={value:.9g}\n" for name, value in values.items())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", choices=sorted(CORNERS), default="ss_cold")
    arguments = parser.parse_args(argv)
    work = ROOT / "build" / "op_paths" / arguments.corner
    folder, _ = simfiles.bench_files("headroom", arguments.corner, work / "files")
    point = CORNERS[arguments.corner]
    corner = bench.Corner(point.name, point.vdd, point.temp, folder / "header.spice", folder / "cells.spice", work)
    paths = {"default": centres(corner, "", "default"),
             "tight": centres(corner, ".options reltol=1e-6 vntol=1e-9 abstol=1e-15\n", "tight"),
             "nodeset": centres(corner, ".options reltol=1e-4\n" + nodesets(corner), "nodeset"),
             "bias": centres(corner, "", "bias", bias_start=True)}
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    names = ("default", "tight", "nodeset", "bias")
    lines = [f"# Notch centre (MHz) at {arguments.corner} with the operating point reached four ways",
             f"# Written by scripts/op_paths.py on commit {head}, core extracted; default: reltol 1e-3 from",
             "# scratch; tight: reltol 1e-6, vntol 1e-9, abstol 1e-15 from scratch; nodeset: reltol 1e-4",
             "# from the operating point at COARSE 1, FCODE 16, QCODE 8 on every node; bias: reltol 1e-3",
             "# from nodesets on the bias generator's inner nodes (the benches' way); spread: all four",
             f"{'codes':>12} " + " ".join(f"{name:>10}" for name in names) + f" {'spread':>8}"]
    for codes in CODES:
        values = [paths[path][codes] for path in names]
        known = [value for value in values if value is not None]
        spread = f"{max(known) - min(known):8.3f}" if len(known) == len(names) else f"{'':>8}"
        text = " ".join(f"{value:10.3f}" if value is not None else f"{'no notch':>10}" for value in values)
        lines.append(f"{'%d/%d/%d' % codes:>12} {text} {spread}")
    record = ROOT / "runs" / f"op_paths_{arguments.corner}.txt"
    record.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
