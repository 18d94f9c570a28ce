#!/usr/bin/env python3
"""Gyrator currents and branch loss table"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nandu import branch, spice  # noqa: E402

CELLS = ("nandu_bias", "nandu_fdac", "nandu_qdac", "nandu_bank", "nandu_gyrator")
WORK = ROOT / "build" / "loss_hold"
TRIM_RECORD = ROOT / "runs" / "signoff_trim.txt"
HELD = (1, 16, 8)
MAP = ((0, 0), (0, 31), (3, 0), (3, 31))
# |Z_filt(947 MHz)| at its lowest corner, about 60 ohm (model fits of the trim bench:
# R_L 127 ohm beside c_p 727 fF and the branch); 30 dB of depth allows Z / 31.6
Z_OHMS = 60.0
RS_30DB = Z_OHMS / 10 ** 1.5
# The Vbias4 replica carries about 40 uA, so the sink stops short of it
Q_SWEEP = np.arange(0.0, 32.01, 1.0) * 1e-6
I7 = "@m.xgyrator.xm10.msky130_fd_pr__pfet_01v8_lvt[id]"
I6 = "@m.xgyrator.xm5.msky130_fd_pr__nfet_01v8[id]"
NODES = ("v(xgyrator.n3)", "v(n1)")
TT = branch.CORNERS[0]
SAMPLES = tuple(replace(TT, name=f"tt_sample_{seed}", seed=seed) for seed in range(1, 11))


CHANGED = {}


def netlists():
    paths = [CHANGED.get(cell, ROOT / "build" / "netlist" / f"{cell}.spice") for cell in CELLS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise SystemExit(f"no netlist {', '.join(missing)}; run make netlists")
    return paths


def deck(point, ideal_iref=False, ideal_q=False):
    text = branch.branch_deck(branch.header(point, os.environ["PDK_ROOT"]), netlists(), point.vdd, HELD)
    if ideal_iref:
        text = text.replace("rref vdd iref 1meg\n", "")
    # A 0 V source reads the Q DAC's current; the ideal sink takes its place for the windows
    qdac = next(line for line in text.splitlines() if line.startswith("xqdac "))
    if ideal_q:
        text = text.replace(qdac, "iq vbias4 0 dc 0")
    else:
        text = text.replace(qdac, qdac.replace(" vbias4 ", " qout ") + "\nvqm vbias4 qout 0")
    return text


set_codes = branch.set_codes
resonance = branch.resonance


def operating_point(session):
    session.command("op")
    names = [I7, I6, *NODES, "i(vqm)"]
    found = spice.values(session.command("print " + " ".join(names)), names=names)
    return {"i7": abs(found[I7]), "i6": abs(found[I6]), "n3": found[NODES[0]], "n1": found[NODES[1]],
            "iq": found["i(vqm)"]}


def corner_currents(point):
    """Table 1: the currents at an ideal IREF."""
    with spice.Session(deck(point, ideal_iref=True), WORK / point.name, name="ideal_iref") as session:
        set_codes(session, point.vdd, *HELD)
        return operating_point(session)


def supply_terms(point):
    """Table 2: currents, f_s and R_s at VDD - 10 mV, VDD and VDD + 10 mV."""
    rows = []
    with spice.Session(deck(point), WORK / point.name, name="supply") as session:
        for vdd in (point.vdd - 0.01, point.vdd, point.vdd + 0.01):
            session.command(f"alter vdd dc={vdd:g}")
            set_codes(session, vdd, *HELD)
            found = operating_point(session)
            found["fs"], found["rs"] = resonance(session)
            rows.append(found)
    return rows


def rs_map(point, qcode):
    """Table 3: f_s and R_s at the four corners of the map."""
    found = {}
    with spice.Session(deck(point), WORK / point.name, name="map") as session:
        for coarse, fcode in MAP:
            set_codes(session, point.vdd, coarse, fcode, qcode)
            found[(coarse, fcode)] = resonance(session)
        dac = []
        for code in range(16):
            set_codes(session, point.vdd, 0, 0, code)
            dac.append(operating_point(session)["iq"])
    return found, dac


def crossing(currents, losses, level):
    """The first current where R_s passes level, by linear interpolation, or None."""
    shifted = np.asarray(losses) - level
    found = np.nonzero(np.sign(shifted[:-1]) != np.sign(shifted[1:]))[0]
    if not len(found):
        return None
    k = found[0]
    return currents[k] + shifted[k] / (shifted[k] - shifted[k + 1]) * (currents[k + 1] - currents[k])


def window(currents, losses):
    """(nulling current, (low edge, high edge)) from R_s against the Q current; R_s falls as
    the Q current rises, and an edge beyond the sweep is None."""
    null = crossing(currents, losses, 0.0)
    low, high = crossing(currents, losses, RS_30DB), crossing(currents, losses, -RS_30DB)
    inside = np.abs(np.asarray(losses)) <= RS_30DB
    if low is None and high is None and not inside.any():
        return null, None
    return null, (low, high)


def windows(point, code_pairs):
    """Table 4: R_s against the ideal Q current at each (COARSE, FCODE)."""
    found = {}
    with spice.Session(deck(point, ideal_q=True), WORK / point.name, name="window") as session:
        for coarse, fcode in code_pairs:
            set_codes(session, point.vdd, coarse, fcode)
            losses, freqs = [], []
            for current in Q_SWEEP:
                session.command(f"alter iq dc={current:g}")
                try:
                    fs, rs = resonance(session)
                except spice.SpiceError:
                    # no resonance in the sweep: the window search stops here
                    break
                losses.append(rs)
                freqs.append(fs)
            found[(coarse, fcode)] = (window(Q_SWEEP[:len(losses)], losses), losses, freqs)
    return found


def trimmed_codes():
    """{point name: (coarse, fcode, qcode)} from the recorded trim bench."""
    if not TRIM_RECORD.is_file():
        raise SystemExit(f"no {TRIM_RECORD}; give --codes")
    codes = {}
    for line in TRIM_RECORD.read_text().splitlines():
        found = re.match(r"^(\S+): trim: coarse (\d+) fcode (\d+) qcode (\d+),", line)
        if found:
            codes[found.group(1)] = tuple(int(value) for value in found.groups()[1:])
    return codes


def setup(work, changed):
    global WORK
    WORK = work
    CHANGED.update(changed)


def job(task):
    kind, point, argument = task
    os.environ["OMP_NUM_THREADS"] = "1"
    try:
        if kind == "currents":
            return task, corner_currents(point)
        if kind == "supply":
            return task, supply_terms(point)
        if kind == "map":
            return task, rs_map(point, argument)
        return task, windows(point, argument)
    except Exception as error:  # recorded beside its point
        return task, f"failed: {type(error).__name__}: {error}".replace("\n", " ")


def ua(value):
    return "   beyond" if value is None else f"{1e6 * value:9.2f}"


def main():
    # Tables: I7 and I6 over the corners at an ideal IREF, their supply terms with the
    # benches' IREF source, the R_s map at each corner's trimmed QCODE, and the Q current
    # windows with the Q DAC replaced by an ideal sink at VBIAS4
    global WORK
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--samples", action="store_true", help="also the windows at the tt samples' codes")
    parser.add_argument("--output", type=Path, help="write the tables here as well")
    parser.add_argument("--work", type=Path, default=WORK, help="run folder")
    parser.add_argument("--cell", nargs=2, action="append", default=[], metavar=("CELL", "NETLIST"),
                        help="take this netlist for a cell in place of build/netlist")
    arguments = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("PDK_ROOT is not set")
    WORK = arguments.work
    CHANGED.update({cell: Path(path).resolve() for cell, path in arguments.cell})
    codes = trimmed_codes()
    missing = [point.name for point in branch.CORNERS if point.name not in codes]
    if missing:
        raise SystemExit(f"{TRIM_RECORD} has no codes for {', '.join(missing)}")

    tasks = []
    for point in branch.CORNERS:
        coarse, fcode, qcode = codes[point.name]
        tasks += [("currents", point, None), ("supply", point, None), ("map", point, qcode),
                  ("windows", point, [(coarse, fcode), *MAP])]
    if arguments.samples:
        tasks += [("windows", point, [codes[point.name][:2]]) for point in SAMPLES if point.name in codes]
    with ProcessPoolExecutor(arguments.jobs, initializer=setup, initargs=(WORK, dict(CHANGED))) as pool:
        results = {(kind, point.name): found for (kind, point, _), found in pool.map(job, tasks)}

    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "xschem"], cwd=ROOT, capture_output=True, text=True).stdout
    lines = [f"# Written by scripts/loss_hold.py on commit {head}"
             + (" with uncommitted schematic changes" if changed.strip() else "")
             + (f" with {', '.join(f'{cell} from {os.path.relpath(path, ROOT)}' for cell, path in CHANGED.items())}"
                if CHANGED else "")
             + ": the schematic series branch (bias, DACs, bank, gyrator; filt driven by 1 V AC)",
             f"# Trim codes from {TRIM_RECORD.relative_to(ROOT)}; window: abs(R_s) <= Z/31.6 = {RS_30DB:.2f} ohm "
             f"for Z = {Z_OHMS:g} ohm",
             "", f"## 1. I7 and I6 at an ideal 10 uA IREF, COARSE {HELD[0]} FCODE {HELD[1]} QCODE {HELD[2]}",
             f"{'corner':10s} {'I7_uA':>8s} {'I6_uA':>8s} {'n3_V':>7s} {'VDD-n3':>7s} {'I7_dev%':>8s} {'I6_dev%':>8s}"]
    found = {point.name: results[("currents", point.name)] for point in branch.CORNERS}
    good = {name: value for name, value in found.items() if not isinstance(value, str)}
    mean7 = np.mean([value["i7"] for value in good.values()]) if good else 0.0
    mean6 = np.mean([value["i6"] for value in good.values()]) if good else 0.0
    for point in branch.CORNERS:
        value = found[point.name]
        if isinstance(value, str):
            lines.append(f"{point.name:10s} {value}")
            continue
        lines.append(f"{point.name:10s} {1e6 * value['i7']:8.2f} {1e6 * value['i6']:8.1f} {value['n3']:7.3f} "
                     f"{point.vdd - value['n3']:7.3f} {100 * (value['i7'] / mean7 - 1):+8.2f} "
                     f"{100 * (value['i6'] / mean6 - 1):+8.2f}")
    if good:
        i7 = [value["i7"] for value in good.values()]
        lines.append(f"# I7 over the corners: +-{50 * (max(i7) - min(i7)) / mean7:.2f} % about its mean")

    lines += ["", "## 2. Supply terms at each corner (IREF 10 uA beside 1 Mohm), VDD +-10 mV, same codes",
              f"{'corner':10s} {'I7_ppm/mV':>10s} {'I6_ppm/mV':>10s} {'n3_mV/mV':>9s} {'fs_MHz/mV':>10s} "
              f"{'Rs_ohm/mV':>10s} {'fs_MHz':>9s} {'Rs_ohm':>7s}"]
    for point in branch.CORNERS:
        rows = results[("supply", point.name)]
        if isinstance(rows, str):
            lines.append(f"{point.name:10s} {rows}")
            continue
        low, mid, high = rows

        def slope(key, scale=1.0):
            return scale * (high[key] - low[key]) / 20.0

        lines.append(f"{point.name:10s} {1e6 * (high['i7'] - low['i7']) / mid['i7'] / 20:10.1f} "
                     f"{1e6 * (high['i6'] - low['i6']) / mid['i6'] / 20:10.1f} {slope('n3'):9.3f} "
                     f"{slope('fs', 1e-6):10.4f} {slope('rs'):10.4f} {mid['fs'] / 1e6:9.2f} {mid['rs']:7.2f}")

    lines += ["", "## 3. R_s map at each corner's trimmed QCODE: f_s MHz / R_s ohm",
              f"{'corner':10s} {'Q':>3s} " + " ".join(f"{f'C{c} F{f}':>17s}" for c, f in MAP) + f" {'R_s span':>9s}"]
    dacs = {}
    for point in branch.CORNERS:
        value = results[("map", point.name)]
        if isinstance(value, str):
            lines.append(f"{point.name:10s} {value}")
            continue
        table, dacs[point.name] = value
        spans = [table[pair][1] for pair in MAP]
        lines.append(f"{point.name:10s} {codes[point.name][2]:3d} "
                     + " ".join(f"{table[pair][0] / 1e6:8.1f}/{table[pair][1]:8.2f}" for pair in MAP)
                     + f" {max(spans) - min(spans):9.2f}")

    lines += ["", "## Q DAC current at each QCODE (uA), COARSE 0 FCODE 0",
              f"{'corner':10s} " + " ".join(f"{q:>6d}" for q in range(16))]
    for name, dac in dacs.items():
        lines.append(f"{name:10s} " + " ".join(f"{1e6 * value:6.2f}" for value in dac))

    lines += ["", f"## 4. Q current that nulls R_s, and the window of abs(R_s) <= {RS_30DB:.2f} ohm (uA)",
              f"{'point':13s} {'codes':>8s} {'null':>9s} {'low':>9s} {'high':>9s} {'width':>9s} {'ohm/uA':>8s}"]
    window_points = list(branch.CORNERS) + (list(SAMPLES) if arguments.samples else [])
    for point in window_points:
        value = results.get(("windows", point.name))
        if value is None:
            continue
        if isinstance(value, str):
            lines.append(f"{point.name:13s} {value}")
            continue
        for pair, ((null, edges), losses, _) in value.items():
            label = f"C{pair[0]} F{pair[1]}"
            if len(losses) < 2:
                lines.append(f"{point.name:13s} {label:>8s} no resonance in the sweep")
                continue
            slope = np.gradient(np.asarray(losses), Q_SWEEP[:len(losses)] * 1e6)
            k = int(np.argmin(np.abs(losses)))
            if edges is None:
                lines.append(f"{point.name:13s} {label:>8s} {ua(null)} no window; least abs(R_s) "
                             f"{min(abs(x) for x in losses):.2f} ohm")
                continue
            width = "" if None in edges else f"{1e6 * (edges[1] - edges[0]):9.2f}"
            lines.append(f"{point.name:13s} {label:>8s} {ua(null)} {ua(edges[0])} {ua(edges[1])} {width:>9s} "
                         f"{slope[k]:8.2f}")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if arguments.output:
        arguments.output.write_text(text)
    failed = sum(isinstance(value, str) for value in results.values())
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
