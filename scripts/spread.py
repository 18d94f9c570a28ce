#!/usr/bin/env python3
"""Series branch spread"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nandu import branch  # noqa: E402

CONFIG = "signoff/nandu_notch.toml"
CELLS = ("nandu_bias", "nandu_fdac", "nandu_qdac", "nandu_bank", "nandu_gyrator")
WORK = ROOT / "build" / "spread"
SPREAD = ROOT / "runs" / "spread.txt"
RS_TABLE = ROOT / "runs" / "rs_table.txt"
QCODES = (0, 4, 8, 12, 15)
SEEDS = range(1, 11)
MAX_JOBS = 4

TT = branch.CORNERS[0]
FACTORS = (replace(TT, name="ss", process="ss"),
           replace(TT, name="ff", process="ff"),
           replace(TT, name="cold", temp=-40.0),
           replace(TT, name="hot", temp=85.0),
           replace(TT, name="passives_high", passives="high"),
           replace(TT, name="passives_low", passives="low"),
           replace(TT, name="vdd_1.62", vdd=1.62),
           replace(TT, name="vdd_1.98", vdd=1.98))
SAMPLES = tuple(replace(TT, name=f"tt_seed_{seed}", seed=seed) for seed in SEEDS)


def trim_codes():
    """(coarse, fcode, qcode) that the trim bench chooses at tt."""
    command = ["signoff", "sim", CONFIG, "trim", "--corner", "tt", "--samples", "0"]
    print("running " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    line = re.search(r"^trim tt: (.*)$", result.stdout, re.MULTILINE)
    codes = [re.search(rf"\b{key}_code=([0-9.e+-]+)", line.group(1)) if line else None
             for key in ("coarse", "fcode", "qcode")]
    if not all(codes):
        raise SystemExit(f"signoff sim trim gave no codes:\n{result.stdout}{result.stderr}")
    return tuple(int(float(code.group(1))) for code in codes)


def netlist_commit():
    """The commit that the netlists come from, marked when the schematics differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "xschem"], cwd=ROOT, capture_output=True, text=True).stdout
    return head + (" with uncommitted schematic changes" if changed.strip() else "")


def resonances(point, coarse, fcode, qcodes):
    """{qcode: (f_s, R_s)} of the branch at one point, in its own ngspice session."""
    netlists = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in CELLS]
    missing = [str(path) for path in netlists if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"no netlist {', '.join(missing)}; run make netlists")
    header = branch.header(point, os.environ["PDK_ROOT"])
    measured = branch.Branch(header, netlists, point.vdd, WORK / point.name)
    try:
        return {qcode: measured.resonance((coarse, fcode, qcode)) for qcode in qcodes}
    finally:
        measured.close()


def single_thread():
    os.environ["OMP_NUM_THREADS"] = "1"


def run_points(tasks, codes, jobs):
    """{point name: {qcode: (f_s, R_s)} or the error text} for every (point, qcodes) task."""
    coarse, fcode, qcode = codes
    results = {}
    with ProcessPoolExecutor(max_workers=jobs, initializer=single_thread) as pool:
        running = {pool.submit(resonances, point, coarse, fcode, qcodes): point for point, qcodes in tasks}
        for done in as_completed(running):
            point = running[done]
            try:
                results[point.name] = done.result()
                fs, rs = results[point.name][qcode]
                print(f"{point.name}: f_s {fs / 1e6:.2f} MHz, R_s {rs:.2f} ohm", flush=True)
            except Exception as error:  # every failure is recorded beside its point
                results[point.name] = f"failed: {type(error).__name__}: {error}".replace("\n", " ")
                print(f"{point.name}: {results[point.name]}", flush=True)
    return results


def settings(point):
    return f"{point.process:7s} {point.passives:8s} {point.vdd:5.2f} {point.temp:6.0f}"


def spread_rows(points, results, qcode, reference):
    rows = []
    for point in points:
        found = results[point.name]
        if isinstance(found, str):
            rows.append(f"{point.name:18s} {settings(point)}  {found}")
            continue
        fs, rs = found[qcode]
        if reference is None:
            shifts = f"{'':>9s} {'':>9s}"
        else:
            shifts = f"{100 * (fs / reference[0] - 1):+9.2f} {rs - reference[1]:+9.2f}"
        rows.append(f"{point.name:18s} {settings(point)} {fs / 1e6:9.2f} {rs:9.2f} {shifts}")
    return rows


def measured(results, points, qcode):
    return {point.name: results[point.name][qcode] for point in points if not isinstance(results[point.name], str)}


def main():
    parser = argparse.ArgumentParser(description="f_s and R_s of the series branch at the tt trim codes")
    parser.add_argument("--codes", nargs=3, type=int, metavar=("COARSE", "FCODE", "QCODE"),
                        help="codes to hold; without them the trim bench is run at tt")
    parser.add_argument("-j", "--jobs", type=int, default=2, help=f"worker processes, at most {MAX_JOBS}")
    arguments = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("PDK_ROOT is not set")
    jobs = max(1, min(arguments.jobs, MAX_JOBS))

    # Take the codes
    if arguments.codes:
        codes, source = tuple(arguments.codes), "given as arguments"
    else:
        codes, source = trim_codes(), "chosen by signoff sim trim --corner tt --samples 0"
    coarse, fcode, qcode = codes
    if not (0 <= coarse <= 3 and 0 <= fcode <= 31 and 0 <= qcode <= 15):
        raise SystemExit(f"codes {codes} lie outside COARSE 0 to 3, FCODE 0 to 31, QCODE 0 to 15")
    print(f"codes COARSE {coarse}, FCODE {fcode}, QCODE {qcode}, {source}", flush=True)
    title = (f"Written by make spread from the netlists of commit {netlist_commit()}, "
             f"at COARSE {coarse}, FCODE {fcode}, QCODE {qcode} ({source})")

    # Measure every point
    corner_qcodes = sorted({qcode, *QCODES})
    tasks = ([(point, corner_qcodes) for point in branch.CORNERS]
             + [(point, [qcode]) for point in (*FACTORS, *branch.CROSSINGS, *SAMPLES)])
    print(f"{len(tasks)} points on {jobs} workers", flush=True)
    results = run_points(tasks, codes, jobs)

    # Write the spread
    reference = measured(results, [TT], qcode).get("tt")
    corners = measured(results, branch.CORNERS, qcode)
    if "ss_cold" in corners and "ff_hot" in corners:
        ratio = f"K = f_s(ff_hot) / f_s(ss_cold) = {corners['ff_hot'][0] / corners['ss_cold'][0]:.4f}"
    else:
        ratio = "K was not formed, because ss_cold or ff_hot failed"
    header = f"{'point':18s} {'process':7s} {'passives':8s} {'vdd_v':>5s} {'temp_c':>6s} {'f_s_mhz':>9s} {'r_s_ohm':>9s} " \
             f"{'shift_pct':>9s} {'shift_ohm':>9s}"
    lines = [f"# {title}",
             "# Series branch of bank and gyrator seen from filt: f_s where its reactance crosses zero going up,",
             "# R_s its resistance there. Shifts are from tt.",
             header,
             "# Locked corners", *spread_rows(branch.CORNERS, results, qcode, reference),
             "# One factor from tt", *spread_rows(FACTORS, results, qcode, reference),
             "# Crossings that the supply and temperature ranges allow", *spread_rows(branch.CROSSINGS, results, qcode, reference),
             ratio]
    SPREAD.parent.mkdir(exist_ok=True)
    SPREAD.write_text("\n".join(lines) + "\n")

    # Write the R_s table and the Q DAC reach
    spread_points = (*branch.CORNERS, *SAMPLES)
    held = measured(results, spread_points, qcode)
    lines = [f"# {title}",
             "# R_s and f_s of the series branch over the locked corners and 10 mismatch samples at tt (seeds 1 to 10)",
             f"{'point':12s} {'f_s_mhz':>9s} {'r_s_ohm':>9s}"]
    for point in spread_points:
        found = results[point.name]
        if isinstance(found, str):
            lines.append(f"{point.name:12s} {found}")
        else:
            lines.append(f"{point.name:12s} {found[qcode][0] / 1e6:9.2f} {found[qcode][1]:9.2f}")
    for label, names in (("corners and samples", [point.name for point in spread_points]),
                         ("samples alone", [point.name for point in SAMPLES])):
        values = [held[name][1] for name in names if name in held]
        if values:
            lines.append(f"# R_s over the {label}: {min(values):.2f} to {max(values):.2f} ohm, "
                         f"span {max(values) - min(values):.2f} ohm, {len(values)} of {len(names)} measured")
    columns = f"{'corner':12s} " + " ".join(f"{'q' + str(q):>8s}" for q in QCODES)
    lines += [f"# Q DAC reach: R_s in ohm at COARSE {coarse}, FCODE {fcode} and each QCODE",
              columns + f" {'reach':>8s}"]
    frequencies = ["# f_s in MHz at the same codes", columns]
    for point in branch.CORNERS:
        found = results[point.name]
        if isinstance(found, str):
            lines.append(f"{point.name:12s} {found}")
            continue
        values = [found[q][1] for q in QCODES]
        lines.append(f"{point.name:12s} " + " ".join(f"{value:8.2f}" for value in values)
                     + f" {max(values) - min(values):8.2f}")
        frequencies.append(f"{point.name:12s} " + " ".join(f"{found[q][0] / 1e6:8.2f}" for q in QCODES))
    lines += frequencies
    RS_TABLE.write_text("\n".join(lines) + "\n")

    print(SPREAD.read_text() + RS_TABLE.read_text(), end="")
    failed = sum(isinstance(found, str) for found in results.values())
    if failed == len(results):
        print("nothing was measured", flush=True)
        return 1
    if failed:
        print(f"{failed} of {len(results)} points failed", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
