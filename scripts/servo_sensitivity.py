#!/usr/bin/env python3
"""Servo sensitivity table"""

import dataclasses
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nandu import servo, simfiles, spice  # noqa: E402
from nandu.bench import Corner  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
WORK = ROOT / "build" / "servo_sensitivity"
TABLE = ROOT / "runs" / "servo_sensitivity.txt"

# One change at a time to the servo devices of nandu_input, as {device: {parameter: value}},
# where None takes the device out. The sizes were tried on the servo of commit 52c62fc, and
# on a later netlist a device that is gone stops the script.
VARIANTS = [
    ("as drawn", {}),
    ("CF 1.8 pF", {"XCF": {"mf": 1, "m": 1}}),
    ("CF 7.2 pF", {"XCF": {"mf": 4, "m": 4}}),
    ("RFB 10.5 kohm", {"XRFB": {"l": 10}}),
    ("RFB 42 kohm", {"XRFB": {"l": 40}}),
    ("CFB 0.4 pF", {"XCFB": {"w": 20}}),
    ("pair 40/1", {"XMA": {"w": 40, "nf": 4}, "XMB": {"w": 40, "nf": 4}}),
    ("pair 160/1", {"XMA": {"w": 160, "nf": 16}, "XMB": {"w": 160, "nf": 16}}),
    ("tail 8 uA", {"XMT": {"w": 4, "nf": 1}}),
    ("tail 34 uA", {"XMT": {"w": 16, "nf": 4}}),
    ("mirror 8/2", {"XML1": {"w": 8, "l": 2}, "XML2": {"w": 8, "l": 2}}),
]

FAST = {"XML1": {"w": 8, "l": 2}, "XML2": {"w": 8, "l": 2},
        "XMA": {"w": 40, "nf": 4}, "XMB": {"w": 40, "nf": 4}}

# Combinations tried after the table above
CANDIDATES = [
    ("as drawn", {}),
    ("mirror, pair", FAST),
    ("+CF 7.2 pF", {**FAST, "XCF": {"mf": 4, "m": 4}}),
    ("+CF, CFB 0.1", {**FAST, "XCF": {"mf": 4, "m": 4}, "XCFB": {"w": 5}}),
    ("+CF, tail 8", {**FAST, "XCF": {"mf": 4, "m": 4}, "XMT": {"w": 4, "nf": 1}}),
    ("+CF, mirror 4/1", {**FAST, "XCF": {"mf": 4, "m": 4}, "XML1": {"w": 4, "l": 1}, "XML2": {"w": 4, "l": 1}}),
    ("+CFB 0.1 pF", {**FAST, "XCFB": {"w": 5}}),
    ("+no CFB", {**FAST, "XCFB": None}),
    ("+no CFB, 4/1", {**FAST, "XCFB": None, "XML1": {"w": 4, "l": 1}, "XML2": {"w": 4, "l": 1}}),
    ("+no CFB, CF 5.4", {**FAST, "XCFB": None, "XCF": {"mf": 3, "m": 3}}),
    ("+CFB 0.1, CF 5.4", {**FAST, "XCFB": {"w": 5}, "XCF": {"mf": 3, "m": 3}}),
    ("+no CFB, pair 20", {**FAST, "XCFB": None, "XMA": {"w": 20, "nf": 2}, "XMB": {"w": 20, "nf": 2}}),
]


def resize(text, changes, subcircuit="nandu_input"):
    """text with the parameters of the named devices in subcircuit replaced."""
    lines, inside, left = [], False, {name.lower() for name in changes}
    wanted = {name.lower(): values for name, values in changes.items()}
    for physical, words in servo.logical_lines(text):
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() == subcircuit
        if inside and words and words[0].lower() in wanted:
            left.discard(words[0].lower())
            if wanted[words[0].lower()] is None:
                continue
            line = " ".join(words)
            for key, value in wanted[words[0].lower()].items():
                line, count = re.subn(rf"(?i)(\s{key}=)\S+", rf"\g<1>{value}", line)
                if count != 1:
                    raise SystemExit(f"{words[0]} has {count} parameters {key}")
            physical = [line]
        lines += physical
    if left:
        raise SystemExit(f"no device {', '.join(sorted(left))} in {subcircuit}")
    return "\n".join(lines) + "\n"


def corner_files(name):
    """Header and cells of the servo bench at one corner, as signoff writes them."""
    folder, _ = simfiles.bench_files("servo", name, WORK / name, jobs=2)
    header = (folder / "header.spice").read_text()
    vdd = float(re.search(r"^\.param vdd=(\S+)", header, re.MULTILINE).group(1))
    temp = float(re.search(r"^\.temp (\S+)", header, re.MULTILINE).group(1))
    return folder, vdd, temp


def measure(corner):
    broken, found = servo.break_loop(corner.netlist.read_text())
    freq, loop = servo.loop_gain(corner, broken, found)
    margin = servo.phase_margin(freq, loop)
    peak, _ = servo.passband_peak(corner)
    held = corner.folder / "servo_held.spice"
    held.write_text(servo.hold_loop(broken))
    held_peak, _ = servo.passband_peak(dataclasses.replace(corner, netlist=held), label="servo held")
    return (f"{margin.phase_deg:6.1f} {margin.crossing_hz / 1e6:9.2f} {margin.dc_gain_db:6.1f} "
            f"{servo.sensitivity_peak_db(loop):8.2f} {peak:10.2f} {held_peak:9.2f}")


def base_commit():
    """The commit that the netlists start from, marked when the schematics differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "xschem"], cwd=ROOT, capture_output=True, text=True).stdout
    return head + (" with uncommitted schematic changes" if changed.strip() else "")


def main():
    candidates = sys.argv[1:] == ["candidates"]
    variants, table = (CANDIDATES, TABLE.with_name("servo_candidates.txt")) if candidates else (VARIANTS, TABLE)
    rows = []
    for name in CORNERS:
        folder, vdd, temp = corner_files(name)
        cells = (folder / "cells.spice").read_text()
        for label, changes in variants:
            print(f"{name}: {label}", flush=True)
            variant = folder / f"{re.sub(r'[^a-z0-9]+', '_', label.lower())}"
            variant.mkdir(exist_ok=True)
            netlist = variant / "cells.spice"
            netlist.write_text(resize(cells, changes))
            corner = Corner(name, vdd, temp, folder / "header.spice", netlist, variant)
            try:
                rows.append(f"{name:8s} {label:14s} {measure(corner)}")
            except (servo.ServoError, spice.SpiceError) as failure:
                rows.append(f"{name:8s} {label:14s} failed: {failure}")
            print(rows[-1], flush=True)

    table.parent.mkdir(exist_ok=True)
    how = "combinations of changes (argument candidates)" if candidates else "one change at a time"
    table.write_text(
        f"# Written by python3 scripts/servo_sensitivity.py: servo loop and low-frequency peak, {how},"
        " COARSE 0 FCODE 16 QCODE 8\n"
        f"# as drawn: nandu_input at commit {base_commit()}\n"
        "# pm_deg: phase margin; cross_mhz: unity crossing; dc_db: loop gain at 1 Hz;"
        " servo_db: largest |1/(1+T)|;\n# lf_peak_db: largest gain 1 to 500 MHz less the 947 MHz gain; held_db: the same with the M3 gate"
        " held at AC ground\n"
        f"{'corner':8s} {'change':14s} {'pm_deg':>6s} {'cross_mhz':>9s} {'dc_db':>6s} {'servo_db':>8s} "
        f"{'lf_peak_db':>10s} {'held_db':>9s}\n"
        + "\n".join(rows) + "\n")
    print(table.read_text(), end="")


if __name__ == "__main__":
    main()
