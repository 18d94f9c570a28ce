#!/usr/bin/env python3
"""Notch of the whole filter at the tt trim codes, core as schematic against core extracted.

Both cells files come from sign-off runs of the headroom bench at tt, one with
--schematic. At COARSE and FCODE of the tt trim and at several QCODEs, the notch
centre (1 MHz sweep steps, vertex of a parabola in power) and its depth below the
947 MHz gain are written to runs/fz_compare.txt.
A QCODE without a notch is written as such.
"""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nandu import bench, measure, simfiles, trim  # noqa: E402

WORK = ROOT / "build" / "fz_compare"
RECORD = ROOT / "runs" / "fz_compare.txt"
QCODES = (0, 3, 8, 12, 15)


def measure_view(folder, codes):
    coarse, fcode, _ = codes
    corner = bench.Corner("tt", 1.8, 27.0, folder / "header.spice", folder / "cells.spice", folder)
    plant = bench.Filter(corner)
    rows = {}
    try:
        for qcode in QCODES:
            freq, gain = plant.plant(coarse, fcode, qcode, *trim.WIDE_SWEEP)
            try:
                centre, least = measure.notch(freq, gain)
            except measure.NoNotch as missing:
                rows[qcode] = str(missing)
                continue
            passband = measure.gain_at(freq, gain, measure.PASSBAND_HZ)
            rows[qcode] = (centre / 1e6, passband - least)
    finally:
        plant.close()
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--codes", nargs=3, type=int, metavar=("COARSE", "FCODE", "QCODE"), required=True,
                        help="the tt trim codes")
    arguments = parser.parse_args(argv)
    views = {view: simfiles.bench_files("headroom", "tt", WORK / view, schematic=view == "schematic")[0]
             for view in ("schematic", "extracted")}
    results = {view: measure_view(folder, arguments.codes) for view, folder in views.items()}
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    coarse, fcode, qcode = arguments.codes
    lines = ["# Notch of the whole filter at tt, core as schematic against core extracted (capacitance)",
             f"# Written by scripts/fz_compare.py (make fz-compare) on commit {head}, at COARSE {coarse},",
             f"# FCODE {fcode} (the tt trim codes, QCODE {qcode}); depth is the 947 MHz gain less the notch's least gain",
             f"{'qcode':>5}  {'schematic_mhz':>13} {'depth_db':>8}  {'extracted_mhz':>13} {'depth_db':>8}  {'shift_pct':>9}"]
    for q in QCODES:
        cells_text = []
        for view in ("schematic", "extracted"):
            row = results[view][q]
            cells_text.append(f"{row[0]:13.2f} {row[1]:8.1f}" if isinstance(row, tuple) else f"{'no notch':>13} {'':8}")
        shift = ""
        if all(isinstance(results[view][q], tuple) for view in results):
            shift = f"{100 * (results['extracted'][q][0] / results['schematic'][q][0] - 1):+9.2f}"
        lines.append(f"{q:5d}  {cells_text[0]}  {cells_text[1]}  {shift:>9}")
    RECORD.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
