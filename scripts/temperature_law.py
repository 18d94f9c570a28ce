#!/usr/bin/env python3
"""Temperature law of the gyrator bias"""

import argparse
import os
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import gyrator_master  # noqa: E402
from nandu import branch, simfiles, spice  # noqa: E402

WORK = ROOT / "build" / "temperature_law"
OUTPUT = ROOT / "runs" / "temperature_law.txt"
CELLS = ("nandu_bias", "nandu_fdac", "nandu_qdac", "nandu_bank", "nandu_gyrator")
CODES = (1, 8, 3)

TT = branch.CORNERS[0]
POINTS = (TT, replace(TT, name="cold", temp=-40.0), replace(TT, name="hot", temp=85.0),
          branch.CORNERS[1], branch.CORNERS[2],
          replace(TT, name="vdd_1.62", vdd=1.62), replace(TT, name="vdd_1.98", vdd=1.98))
FIVE = ("tt", "cold", "hot", "ss_cold", "ff_hot")
# res_high_po sheet resistance at the passive corners against nominal, and its body tc1
SHEET = {"nom": 1.0, "high": 370.0 / 325.0, "low": 277.0 / 325.0}
TC1 = 0.514e-3
# One factor at a time: the gyrator's and the FDAC's bias currents 10 % up
STEPS = (("none", 0.0, 0.0), ("I_gyr +10 %", 0.1, 0.0), ("I_fdac +10 %", 0.0, 0.1), ("both +10 %", 0.1, 0.1))
# Probe laws: an extra current into IB_GYR and IB_FDAC of beta times the 20 uA outputs
#   P   beta (T/T0 - 1), zero at 27 C at every corner
#   S   the same slope over the sheet resistance, zero at 27 C (a PTAT less a bandgap share, both over R)
#   PR  beta (T/T0 R0(T0)/R(T) - 1), a PTAT over R blended with IREF, off zero at 27 C at the resistor corners
LAWS = (("diode", "P", 0.0), ("diode", "P", 0.3), ("diode", "P", 0.5), ("diode", "S", 0.5), ("diode", "PR", 0.3),
        ("loop", "P", 0.0), ("loop", "P", 0.4), ("loop", "P", 0.5), ("loop", "P", 0.6), ("loop", "S", 0.5),
        ("loop", "PR", 0.3), ("loop", "PR", 0.5))


def slope(law, beta, point):
    """The probe's extra current as an ngspice expression of temper."""
    ratio = "((temper+273.15)/300.15)"
    sheet = SHEET[point.passives]
    if law == "P":
        return f"20e-6*{beta}*({ratio}-1)"
    if law == "S":
        return f"20e-6*{beta}*({ratio}-1)/{sheet:.6g}"
    if law == "PR":
        return f"20e-6*{beta}*({ratio}*{1 + TC1 * -3:.6g}/({sheet:.6g}*(1+{TC1}*(temper-30)))-1)"
    raise ValueError(law)


def deck(point, gyrator, extra_gyr, extra_fdac):
    """The schematic series branch with the probe currents added to IB_GYR and IB_FDAC."""
    paths = simfiles.cell_netlists(CELLS)
    paths[-1] = gyrator
    text = branch.branch_deck(branch.header(point, os.environ["PDK_ROOT"]), paths, point.vdd, CODES)
    probes = f"bprobe_gyr vdd ib_gyr i={extra_gyr}\nbprobe_fdac vdd ib_fdac i={extra_fdac}\n"
    return text.replace("\n.end\n", "\n" + probes + ".end\n")


def resonance(task):
    """(f_s, R_s) for one (point, gyrator, extra currents, folder) task in its own session."""
    point, gyrator, extra_gyr, extra_fdac, folder = task
    with spice.Session(deck(point, gyrator, extra_gyr, extra_fdac), folder, name="branch") as session:
        return branch.resonance(session, 500e6, 2000e6, 1501)


def main():
    parser = argparse.ArgumentParser(description="f_s of the series branch against the temperature law of its bias")
    parser.add_argument("-j", "--jobs", type=int, default=4, help="worker processes, at most 8")
    arguments = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("PDK_ROOT is not set")

    # Write the master loop variant of the gyrator beside the drawn one
    WORK.mkdir(parents=True, exist_ok=True)
    diode = simfiles.cell_netlists(("nandu_gyrator",))[0]
    loop = WORK / "nandu_gyrator_loop.spice"
    loop.write_text(gyrator_master.with_loop(diode.read_text(), gyrator_master.BRANCH))
    gyrators = {"diode": diode, "loop": loop}

    # Run every step and law at every point
    tasks, keys = [], []
    for index, (_, gyr, fdac) in enumerate(STEPS):
        for point in POINTS[:3]:
            tasks.append((point, diode, f"{20e-6 * gyr:g}", f"{20e-6 * fdac:g}", WORK / f"step{index}_{point.name}"))
            keys.append(("step", index, point.name))
    for index, (gyrator, law, beta) in enumerate(LAWS):
        for point in POINTS:
            expression = slope(law, beta, point)
            tasks.append((point, gyrators[gyrator], expression, expression, WORK / f"law{index}_{point.name}"))
            keys.append(("law", index, point.name))
    results = dict(zip(keys, simfiles.run_parallel(resonance, tasks, arguments.jobs)))

    # Write the tables
    lines = [f"# Written by scripts/temperature_law.py on commit {simfiles.head_commit()}: f_s and R_s of the schematic series branch",
             f"# at COARSE {CODES[0]}, FCODE {CODES[1]}, QCODE {CODES[2]}, bias block and DACs as drawn.",
             "# Probe currents are ideal sources added to IB_GYR and IB_FDAC to find the law the bias needs; they",
             "# are not circuits. Shifts of f_s are from the same case at tt; R_s in ohm.",
             "# One factor at a time, diode master: f_s shift from that temperature's own first row",
             f"{'step':14s} " + " ".join(f"{point.name:>17s}" for point in POINTS[:3])]
    for index, (name, _, _) in enumerate(STEPS):
        cells = []
        for point in POINTS[:3]:
            fs, rs = results["step", index, point.name]
            own = results["step", 0, point.name][0]
            cells.append(f"{100 * (fs / own - 1):+7.2f}% {rs:+7.1f}")
        lines.append(f"{name:14s} " + " ".join(f"{cell:>17s}" for cell in cells))
    lines += ["# Probe laws: f_s shift from tt and R_s at each point; K = f_s(ff_hot) / f_s(ss_cold); spread is the",
              "# largest over the least f_s of tt, cold, hot, ss_cold and ff_hot",
              f"{'gyrator':7s} {'law':3s} {'beta':>4s} " + " ".join(f"{point.name:>16s}" for point in POINTS)
              + f" {'K':>6s} {'spread':>6s}"]
    for index, (gyrator, law, beta) in enumerate(LAWS):
        base = results["law", index, "tt"][0]
        shifts = {point.name: results["law", index, point.name][0] / base for point in POINTS}
        cells = [f"{100 * (shifts[point.name] - 1):+6.2f}% {results['law', index, point.name][1]:+7.1f}" for point in POINTS]
        five = [shifts[name] for name in FIVE]
        lines.append(f"{gyrator:7s} {law:3s} {beta:4.1f} " + " ".join(f"{cell:>16s}" for cell in cells)
                     + f" {shifts['ff_hot'] / shifts['ss_cold']:6.3f} {max(five) / min(five):6.3f}")
    simfiles.write_record(OUTPUT, lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
