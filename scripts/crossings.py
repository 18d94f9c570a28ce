#!/usr/bin/env python3
"""The whole filter's shortest benches at the crossed corners, outside sign-off.

The crossings are the points of nandu.branch.CROSSINGS: slow with hot, fast with
cold and both process ends at the far supply with the passives against the
transistors. At each one this runs, on the drawn core extracted and the other cells
as schematics:

  trim      the trim search (input stage, bank, gyrator, both DACs, buffer, bias):
            rejection, gain and noise figure after trim
  headroom  the least Vds - Vdsat, of all devices and of the gyrator's
  servo     the input stage servo's phase margin and the low-frequency peak
  ramp      the supply ramp deck: bias start-up, its current and the output swing

Each bench gets the environment that sign-off gives it, with a model header for the
crossing written by nandu.branch.header. The cells come from a sign-off run of the
headroom bench at tt, which this script starts first. Every bench's printed figures,
or its error, go into runs/crossings.txt; a bench that fails is recorded as failed.
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nandu import branch, simfiles, spice  # noqa: E402

WORK = ROOT / "build" / "crossings"
RECORD = ROOT / "runs" / "crossings.txt"
COMMANDS = {"trim": ["python3", "-m", "nandu.bench", "trim"],
            "headroom": ["python3", "-m", "nandu.bench", "headroom"],
            "servo": ["python3", "-m", "nandu.servo"]}
BENCHES = ("trim", "headroom", "servo", "ramp")
# The figures each bench is read for; a bench that prints none of them has failed
FIGURES = {"trim": ("rejection_db", "gain_db", "nf_db", "notch_mhz", "coarse_code", "fcode_code", "qcode_code"),
           "headroom": ("headroom_mv", "gyrator_headroom_mv"),
           "servo": ("servo_pm_deg", "lf_peak_db", "lf_peak_mhz"),
           "ramp": ("start_pct", "bias_ua", "osc_mv")}
FIGURE_RE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


def tt_cells():
    """The cells file that sign-off writes, the core extracted, from a headroom run at tt."""
    folder, printed = simfiles.bench_files("headroom", "tt", WORK / "tt")
    return folder / "cells.spice", printed


def ramp_deck(point, header, cells):
    """benches/ramp.sp at the crossing's supply, after its header and cells."""
    body = (ROOT / "benches" / "ramp.sp").read_text()
    body = body.replace(".include ../spice/nandu_notch.spice", f'.include "{ROOT / "spice" / "nandu_notch.spice"}"')
    body, count = re.subn(r"^\.param vdd=1\.8 ", f".param vdd={point.vdd:g} ", body, flags=re.MULTILINE)
    if count != 1:
        raise SystemExit("benches/ramp.sp has no '.param vdd=1.8' line to set the supply")
    return f'* ramp at {point.name}\n.include "{header}"\n.include "{cells}"\n' + body


def run_bench(point, bench, cells):
    """(point name, bench, {figure: text} or None, log tail)."""
    folder = WORK / point.name / bench
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(branch.header(point, os.environ["PDK_ROOT"]))
    if bench == "ramp":
        try:
            log = spice.run(ramp_deck(point, header, cells), folder, name="ramp")
        except spice.SpiceError as error:
            return point.name, bench, None, str(error)
    else:
        environment = dict(os.environ, OMP_NUM_THREADS="1", SIGNOFF_CORNER=point.name,
                           SIGNOFF_PROCESS=point.process, SIGNOFF_VDD=f"{point.vdd:g}",
                           SIGNOFF_TEMP=f"{point.temp:g}", SIGNOFF_SEED="0", SIGNOFF_HEADER=str(header),
                           SIGNOFF_NETLIST=str(cells), SIGNOFF_DIR=str(folder))
        result = subprocess.run(COMMANDS[bench], cwd=ROOT, env=environment, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / "command.log").write_text(log)
        if result.returncode != 0:
            spans = [line.strip() for line in log.splitlines() if re.match(r"(model: |run \d+: )", line)]
            return point.name, bench, None, "\n".join([log.strip().splitlines()[-1], *spans])
    # Lines kept beside the figures: the trim's runs, the ramp's verdict, the least device
    kept = [line.strip() for line in log.splitlines()
            if re.match(r"(model: |run \d+: |trim: )", line) or "withheld" in line
            or re.match(r"(drift|swing_last|swing_before) = ", line)]
    least = [line for line in log.splitlines() if "Vds - Vdsat" in line][:1]
    kept += [f"least: {line.strip()}" for line in least]
    figures = {}
    for line in log.splitlines():
        match = FIGURE_RE.match(line)
        if match and match.group(1).lower() in FIGURES[bench]:
            figures[match.group(1).lower()] = match.group(2)
    if not figures:
        return point.name, bench, None, "\n".join(["none of " + ", ".join(FIGURES[bench]) + " was printed", *kept])
    return point.name, bench, figures, "\n".join(kept)


def netlist_commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "xschem", "layout", "spice"], cwd=ROOT,
                             capture_output=True, text=True).stdout
    return head + (" with uncommitted circuit changes" if changed.strip() else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=4, help="benches run side by side, one ngspice thread each")
    arguments = parser.parse_args(argv)
    cells, tt_log = tt_cells()
    tasks = [(point, bench) for point in branch.CROSSINGS for bench in BENCHES]
    results = {}
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [pool.submit(run_bench, point, bench, cells) for point, bench in tasks]
        for future in futures:
            name, bench, figures, note = future.result()
            results[(name, bench)] = (figures, note)
            print(f"{name} {bench}: {figures if figures else 'failed: ' + note}", flush=True)

    lines = ["# The whole filter's shortest benches at the crossed corners, outside sign-off",
             f"# Written by scripts/crossings.py (make crossings) on commit {netlist_commit()};",
             "# the core extracted by sign-off, the other cells as schematics. Each point's trim ran",
             "# its own search there, and its model summary and transistor runs are kept.",
             "# A bench that failed is written as failed, with its last line.",
             *(f"# tt reference: {line}" for line in tt_log.splitlines() if line.startswith("headroom tt:")),
             ""]
    for point in branch.CROSSINGS:
        lines.append(f"{point.name}: {point.process}, {point.temp:g} C, {point.vdd:g} V, passives {point.passives}")
        for bench in BENCHES:
            figures, note = results[(point.name, bench)]
            if figures:
                text = ", ".join(f"{key} = {figures[key]}" for key in FIGURES[bench] if key in figures)
                missing = [key for key in FIGURES[bench] if key not in figures]
                if missing:
                    text += "; not printed: " + ", ".join(missing)
                lines.append(f"  {bench:9s} {text}")
            else:
                lines.append(f"  {bench:9s} failed: {note.splitlines()[0]}")
            lines.extend(f"  {'':9s} {extra}" for extra in note.splitlines()[0 if figures else 1:])
        lines.append("")
    RECORD.write_text("\n".join(lines))
    print(f"wrote {RECORD.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
