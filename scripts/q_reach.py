#!/usr/bin/env python3
"""Q current reach over temperature and the passives"""

import argparse
import os
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import loss_hold  # noqa: E402
from nandu import branch, simfiles, spice  # noqa: E402

WORK = ROOT / "build" / "q_reach"
OUTPUT = ROOT / "runs" / "q_reach.txt"
CODES = ((0, 0), (3, 0))
CURRENTS_UA = (0.0, 5.0, 10.0, 12.5, 15.0, 18.75, 21.0, 25.6)
# A supply ramp at QCODE 15 leaves a sustained swing once R_s at COARSE 0 FCODE 0 reaches
# about -95 ohm (tt, 1.98 V, 85 C: 5.6 mV at -94.9 ohm on commit b9a3a4d); the edge keeps 10 ohm from it
EDGE_OHM = -85.0
M7 = "@m.xgyrator.xm7.msky130_fd_pr__nfet_01v8_lvt"

TT = branch.CORNERS[0]
POINTS = (TT, replace(TT, name="tt_85c", temp=85.0), replace(TT, name="tt_85c_1.98v", temp=85.0, vdd=1.98),
          branch.CORNERS[1], branch.CORNERS[2], branch.CROSSINGS[0],
          branch.Point("ss_hot_highv_high", "ss", "high", 1.98, 85.0),
          # One factor at a time at 85 C and 1.98 V: the process with each passive corner
          *(branch.Point(f"{process}_hot_highv_{passives}", process, passives, 1.98, 85.0)
            for process in ("ss", "tt", "ff") for passives in ("low", "nom", "high")
            if (process, passives) not in (("ss", "high"), ("tt", "nom"), ("ff", "low"))),
          branch.Point("ss_hot_lowv_nom", "ss", "nom", 1.62, 85.0),
          branch.Point("tt_cold", "tt", "nom", 1.8, -40.0))


def edge(rows):
    """The Q current (uA) at which R_s first reaches EDGE_OHM, by linear interpolation, or None."""
    for (i0, _, r0), (i1, _, r1) in zip(rows, rows[1:]):
        if r0 > EDGE_OHM >= r1:
            return i0 + (r0 - EDGE_OHM) / (r0 - r1) * (i1 - i0)
    return 0.0 if rows[0][2] <= EDGE_OHM else None


def sweep(task):
    """([(current, M7 margin, R_s)] over CURRENTS_UA, (full scale in uA, R_s) of the Q DAC
    itself at QCODE 15) at one point and code pair."""
    point, coarse, fcode = task
    names = [f"{M7}[vds]", f"{M7}[vdsat]"]
    rows = []
    # The branch with an ideal sink in place of the Q DAC
    deck = loss_hold.deck(point, ideal_q=True)
    with spice.Session(deck, WORK / f"{point.name}_{coarse}_{fcode}", name="reach") as session:
        branch.set_codes(session, point.vdd, coarse, fcode, 0)
        for current in CURRENTS_UA:
            session.command(f"alter iq dc={current * 1e-6:g}")
            session.command("op")
            found = spice.values(session.command("print " + " ".join(names)), names=names)
            rows.append((current, abs(found[names[0]]) - abs(found[names[1]]), branch.resonance(session)[1]))
    # The Q DAC itself at QCODE 15: its full scale at this point and the R_s it leaves
    with spice.Session(loss_hold.deck(point), WORK / f"{point.name}_{coarse}_{fcode}_dac", name="dac") as session:
        branch.set_codes(session, point.vdd, coarse, fcode, 15)
        session.command("op")
        full_scale = abs(spice.values(session.command("print i(vqm)"), names=["i(vqm)"])["i(vqm)"])
        dac = (1e6 * full_scale, branch.resonance(session)[1])
    return rows, dac


def main():
    parser = argparse.ArgumentParser(description="R_s and M7's margin against the Q current")
    parser.add_argument("-j", "--jobs", type=int, default=4, help="worker processes, at most 8")
    arguments = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("PDK_ROOT is not set")

    # Sweep every point and code pair
    tasks = [(point, coarse, fcode) for point in POINTS for coarse, fcode in CODES]
    results = dict(zip(tasks, simfiles.run_parallel(sweep, tasks, arguments.jobs)))

    # Write the table
    lines = [f"# Written by scripts/q_reach.py on commit {simfiles.head_commit()}: R_s of the schematic series branch (ohm) and",
             "# M7's Vds - Vdsat (mV) with an ideal sink of the given current in place of the Q DAC, QCODE",
             "# bits low, FCODE 0. dac_uA and dac_ohm: the Q DAC's own full scale (Vbe / R) at QCODE 15 and the",
             "# R_s it leaves there.",
             f"# edge_uA: the current at which R_s first reaches {EDGE_OHM:g} ohm, 10 ohm short of where the mode grows.",
             f"{'point':18s} {'coarse':>6s} " + " ".join(f"{f'{current:g} uA':>14s}" for current in CURRENTS_UA)
             + f" {'reach_ohm':>9s} {'edge_uA':>7s} {'dac_uA':>6s} {'dac_ohm':>7s}"]
    for point in POINTS:
        for coarse, fcode in CODES:
            rows, (full_scale, rs_full) = results[point, coarse, fcode]
            cells = " ".join(f"{rs:+7.1f} {1000 * margin:5.0f}" + " " for _, margin, rs in rows)
            found = edge(rows)
            lines.append(f"{point.name:18s} {coarse:6d} {cells} {rows[0][2] - rows[-1][2]:9.1f} "
                         + (f"{found:7.2f}" if found is not None else f"{'beyond':>7s}")
                         + f" {full_scale:6.2f} {rs_full:+7.1f}")
    simfiles.write_record(OUTPUT, lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
