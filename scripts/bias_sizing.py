#!/usr/bin/env python3
"""Bias block sizing table"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nandu import branch  # noqa: E402

WORK = ROOT / "build" / "bias_sizing"
OTHERS = ("nandu_input", "nandu_bank", "nandu_gyrator", "nandu_fdac", "nandu_qdac", "nandu_buffer")
OUTPUTS = ("in", "buf", "gyr", "fdac", "qdac")
JUNCTIONS = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
             "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
             "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0")
MODELS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8", "plvt": "sky130_fd_pr__pfet_01v8_lvt"}

# Plain block: the IREF pin loop, its NMOS-cascoded mirror, one PMOS master and five outputs
BASE = {"unit": "plvt", "unit_l": 1.0, "unit_w": 8.0, "cascode": "plvt", "cascode_w": 8.0,
        "mpb": "plvt", "mpb_w": 1.6, "mpb_l": 2.0, "mnbc": 9, "mncd_w": 0.42, "mncd_l": 8.0}

VARIANTS = {
    "plain": {},
    "MPB W=1.2": {"mpb_w": 1.2},
    "MPB W=2.4": {"mpb_w": 2.4},
    "units L=2": {"unit_l": 2.0},
    "units pfet_01v8": {"unit": "p"},
    "cascodes W x2": {"cascode_w": 16.0},
    "MPB pfet_01v8": {"mpb": "p"},
    "MNBC 5 units": {"mnbc": 5},
}

# Second round, from standard-threshold units
STANDARD = {"unit": "p"}
SECOND = {
    "std units": {},
    "std, MNCD L=4": {"mncd_l": 4.0},
    "std, MNCD W=0.84": {"mncd_w": 0.84},
    "std, MPB W=1.2": {"mpb_w": 1.2},
    "std, MPB W=2.0": {"mpb_w": 2.0},
    "std, units W=4": {"unit_w": 4.0},
    "std, units W=16": {"unit_w": 16.0},
    "std, units L=2": {"unit_l": 2.0},
}


def mos(name, drain, gate, source, body, kind, width, length, fingers=1, mult=1):
    return (f"X{name} {drain} {gate} {source} {body} {MODELS[kind]} L={length:g} W={width:g} nf={fingers} "
            f"{JUNCTIONS} mult={mult} m={mult}")


def bias_netlist(sizes):
    """The plain bias block at one set of sizes."""
    unit, unit_w, unit_l = sizes["unit"], sizes["unit_w"], sizes["unit_l"]
    cascode, cascode_w = sizes["cascode"], sizes["cascode_w"]
    lines = [".subckt nandu_bias VDD VSS IREF IB_IN IB_BUF IB_GYR IB_FDAC IB_QDAC",
             mos("MPD", "pg", "pg", "VDD", "VDD", "plvt", 0.42, 6),
             mos("MPI", "nref", "pg", "IREF", "VDD", "plvt", 16, 1, 2),
             mos("MND", "pg", "nref", "VSS", "VSS", "n", 1, 4, mult=2),
             mos("MSI1", "starti", "VSS", "VDD", "VDD", "p", 0.42, 20),
             mos("MSI2", "starti", "nref", "VSS", "VSS", "n", 2, 0.5),
             mos("MSI3", "pg", "starti", "VSS", "VSS", "n", 1, 0.5),
             mos("MNREFC", "nref", "ncas", "nrefs", "VSS", "n", 1, 1, mult=19),
             mos("MNREF", "nrefs", "nref", "VSS", "VSS", "n", 1, 4, mult=19),
             mos("MNCC", "pc", "ncas", "pcn", "VSS", "n", 1, 1, mult=9),
             mos("MNC", "pcn", "nref", "VSS", "VSS", "n", 1, 4, mult=9),
             mos("MPN", "ncas", "pg", "VDD", "VDD", "plvt", 0.42, 6),
             mos("MNCD", "ncas", "ncas", "VSS", "VSS", "n", sizes["mncd_w"], sizes["mncd_l"]),
             mos("MNBC", "pcas", "nref", "VSS", "VSS", "n", 1, 4, mult=sizes["mnbc"]),
             mos("MPB", "pcas", "pcas", "VDD", "VDD", sizes["mpb"], sizes["mpb_w"], sizes["mpb_l"]),
             mos("MPC", "mid_c", "pc", "VDD", "VDD", unit, unit_w, unit_l),
             mos("MPCC", "pc", "pcas", "mid_c", "VDD", cascode, cascode_w, 1)]
    for output in OUTPUTS:
        lines += [mos(f"MU{output.upper()}", f"mid_{output}", "pc", "VDD", "VDD", unit, unit_w, unit_l, mult=4),
                  mos(f"MC{output.upper()}", f"IB_{output.upper()}", "pcas", f"mid_{output}", "VDD",
                      cascode, 4 * cascode_w, 1, 4)]
    return "\n".join(lines + [".ends"]) + "\n"


def instances(netlist):
    """(name, model, source) of every device line."""
    lines = netlist.replace("\n+", " ").splitlines()
    return [(words[0].lower(), words[5], words[3]) for words in (line.split() for line in lines)
            if words and words[0].startswith("X") and "fet_" in words[5]]


def deck(point, sizes):
    netlist = bias_netlist(sizes) if sizes else (ROOT / "build" / "netlist" / "nandu_bias.spice").read_text()
    found = instances(netlist)
    names = [f"m.xdut.xbias.{name}.m{model}" for name, model, _ in found]
    keys = [f"@{name}[{key}]" for name in names for key in ("vds", "vdsat", "id")]
    gyr = next(f"@{name}[id]" for name in names if ".xmcgyr." in name)
    lines = ["* bias sizing", branch.header(point, os.environ["PDK_ROOT"]).rstrip(),
             *(f'.include "{ROOT / "build" / "netlist" / (cell + ".spice")}"' for cell in OTHERS),
             f'.include "{ROOT / "spice" / "nandu_core.spice"}"',
             f'.include "{ROOT / "spice" / "nandu_notch.spice"}"',
             netlist,
             f"vdd vdd 0 {point.vdd:g}",
             "iref vdd iref 10u",
             "rref vdd iref 1meg",
             "rsrc rfin 0 50",
             "xdut vdd 0 rfin out iref vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd nandu_notch",
             "rload out 0 1k",
             ".control",
             "set num_threads=1",
             "save all " + gyr,
             "op",
             *(f"print {key}" for key in keys),
             "print i(vdd)",
             f"dc vdd {point.vdd - 0.01:g} {point.vdd + 0.01:g} 0.01",
             f"let ppm = 1e6 * ({gyr}[2] - {gyr}[0]) / {gyr}[1] / 20",
             "print ppm",
             ".endc", ".end"]
    supplied = [name.split(".")[3] for name, (_, _, source) in zip(names, found) if source == "VDD"]
    return "\n".join(lines) + "\n", names, supplied


def run(job):
    label, point, sizes = job
    text, names, supplied = deck(point, sizes)
    folder = WORK / re.sub(r"[^a-z0-9]+", "_", label.lower()).strip("_") / point.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    # The kit's models need ngspice's HSPICE mode and no model check, as in signoff's own runs
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "deck.log").write_text(result.stdout + result.stderr)
    values = {}
    for found in re.finditer(r"^(\S+) = (\S+)$", result.stdout, re.MULTILINE):
        values[found.group(1)] = float(found.group(2))
    margins, currents = {}, {}
    for name in names:
        try:
            vds, vdsat, current = (abs(values[f"@{name}[{key}]"]) for key in ("vds", "vdsat", "id"))
        except KeyError:
            raise SystemExit(f"{label} {point.name}: no operating point for {name}, see {folder}/deck.log")
        short = name.split(".")[3]
        currents[short] = current
        if current > 1e-6:
            margins[short] = vds - vdsat
    if "ppm" not in values or "i(vdd)" not in values:
        raise SystemExit(f"{label} {point.name}: run failed, see {folder}/deck.log")
    least = sorted(margins.items(), key=lambda item: item[1])
    total = sum(currents[name] for name in supplied)
    return label, point.name, least, currents, values["ppm"], total, len(names)


def main():
    parser = argparse.ArgumentParser(description="plain bias block, one factor at a time over the corners")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    args = parser.parse_args()
    jobs = [("present", point, None) for point in branch.CORNERS]
    jobs += [(label, point, {**BASE, **change}) for label, change in VARIANTS.items() for point in branch.CORNERS]
    jobs += [(label, point, {**BASE, **STANDARD, **change}) for label, change in SECOND.items()
             for point in branch.CORNERS]
    print(f"running {len(jobs)} operating points", flush=True)
    with ProcessPoolExecutor(args.jobs) as pool:
        results = list(pool.map(run, jobs))
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout
    print(f"# Written by scripts/bias_sizing.py on commit {head.strip()}: the bias block in the whole filter "
          "(schematic core, every code bit set, IREF 10 uA || 1 Mohm), operating points at each corner; "
          "ppm/mV is the IB_GYR change for 10 mV either side of the corner supply, block the current "
          "that the block's devices draw from VDD, and the margins are over devices above 1 uA")
    for label, corner, least, currents, ppm, total, count in results:
        worst = ", ".join(f"{name[1:].upper()} {1000 * margin:.0f}" for name, margin in least[:3])
        print(f"{label:18s} {corner:8s} {count:3d} devices IB_GYR {1e6 * currents['xmcgyr']:6.2f} uA "
              f"{ppm:6.1f} ppm/mV block {1e6 * total:6.1f} uA  least Vds - Vdsat mV: {worst}", flush=True)


if __name__ == "__main__":
    main()
