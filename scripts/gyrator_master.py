#!/usr/bin/env python3
"""I7 master loop sizing table"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import loss_hold  # noqa: E402
from nandu import branch, spice  # noqa: E402

WORK = ROOT / "build" / "gyrator_master"
NETLIST = ROOT / "build" / "netlist"
JUNCTIONS = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
             "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
             "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0")
# The mid-code FDAC output at tt, for the run with I6 held by an ideal source
FDAC_HELD = "127.5u"

# A symmetrical OTA holds the master's drain d10 at n3: MI1 senses n3, MI2 the master
# drain, MPB and MNO drive g10, CC is the Miller capacitor across M10R and MK the
# start-up pull-down. Sizes in um as (W, L).
SMALLEST = {"pair": (1, 0.5), "load": (2, 1), "mirror": (1, 1), "tail": (0.7, 1), "kick": (0.42, 16),
            "miller": 22, "tailcap": 12}
# The layout's strap rule needs 1.5 to 2.4 um of width for groups with three to five nets
DRAWABLE = {"pair": (1.6, 0.8), "load": (2.4, 1.2), "mirror": (2, 2), "tail": (1.4, 2), "kick": (1.1, 16),
            "miller": 22, "tailcap": 12}
# The branch's choice: a narrower tail for phase margin and the pull-down as three
# devices in series, which keeps the offset near 5 mV
BRANCH = {**DRAWABLE, "tail": (1.1, 2), "kicks": 3}
VARIANTS = {
    "diode master": None,
    "loop, smallest devices": SMALLEST,
    "loop, tail 5 uA": {**SMALLEST, "tail": (1, 1)},
    "loop, tail 2 uA": {**SMALLEST, "tail": (0.42, 1)},
    "loop, drawable sizes": DRAWABLE,
    "loop, drawable, tail 5 uA": {**DRAWABLE, "tail": (2, 2)},
    "loop, three-device kick": BRANCH,
}
# Whole-filter AC on the schematic core at each corner's trimmed QCODE, over these codes
GAIN_VARIANTS = ("diode master", "loop, three-device kick")
GAIN_FCODES = (0, 8, 16, 24, 31)
TRIMMED_QCODE = {"tt": 3, "ss_cold": 10, "ff_hot": 9}
LOOP = ("MI1", "MI2", "MT", "MLA", "MLB", "MPA", "MPB", "MNA", "MNO", "M10R", "M10")


def mos(name, drain, gate, source, body, model, size):
    width, length = size
    return f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} L={length:g} W={width:g} nf=1 {JUNCTIONS} mult=1 m=1"


def kick(sizes):
    """The start-up pull-down on g10, one device or a series stack."""
    count = sizes.get("kicks", 1)
    nets = ["g10", *(f"k{index}" for index in range(1, count)), "VSS"]
    names = ["MK"] if count == 1 else [f"MK{index}" for index in range(1, count + 1)]
    return [mos(name, nets[index], "IB", nets[index + 1], "VSS", "nfet_01v8", sizes["kick"])
            for index, name in enumerate(names)]


def with_loop(text, sizes):
    """The gyrator netlist with the master loop in place of the diode master."""
    for old, new in (("XMN10 g10 IB VSS VSS", "XMN10 d10 IB VSS VSS"), ("XM10R g10 g10 VDD VDD", "XM10R d10 g10 VDD VDD")):
        if old not in text:
            raise SystemExit(f"the gyrator netlist has no line starting '{old}'")
        text = text.replace(old, new)
    lines = [mos("MI1", "pa", "n3", "tail", "VSS", "nfet_01v8_lvt", sizes["pair"]),
             mos("MI2", "pb", "d10", "tail", "VSS", "nfet_01v8_lvt", sizes["pair"]),
             mos("MT", "tail", "IB", "VSS", "VSS", "nfet_01v8", sizes["tail"]),
             mos("MLA", "pa", "pa", "VDD", "VDD", "pfet_01v8_lvt", sizes["load"]),
             mos("MLB", "pb", "pb", "VDD", "VDD", "pfet_01v8_lvt", sizes["load"]),
             mos("MPA", "na", "pa", "VDD", "VDD", "pfet_01v8_lvt", sizes["load"]),
             mos("MPB", "g10", "pb", "VDD", "VDD", "pfet_01v8_lvt", sizes["load"]),
             mos("MNA", "na", "na", "VSS", "VSS", "nfet_01v8", sizes["mirror"]),
             mos("MNO", "g10", "na", "VSS", "VSS", "nfet_01v8", sizes["mirror"]),
             *kick(sizes),
             f"XCC g10 d10 sky130_fd_pr__cap_mim_m3_1 W={sizes['miller']} L={sizes['miller']} MF=1 m=1",
             f"XCT tail VSS sky130_fd_pr__cap_mim_m3_1 W={sizes['tailcap']} L={sizes['tailcap']} MF=1 m=1"]
    return text.replace("\n.ends", "\n" + "\n".join(lines) + "\n.ends", 1)


def model_of(text, name):
    found = re.search(rf"^X{name} (?:\S+ ){{4}}(sky130_fd_pr__\S+)", text, re.MULTILINE)
    return found.group(1) if found else None


def branch_figures(point, gyrator, text, hold_fdac):
    """Currents, supply terms, offset, margins and the branch resonance at one corner."""
    loss_hold.CHANGED["nandu_gyrator"] = gyrator
    figures = {}
    # The held-FDAC runs give only K, so they skip the currents and supply terms
    if not hold_fdac:
        figures["currents"] = loss_hold.corner_currents(point)
        low, mid, high = loss_hold.supply_terms(point)
        figures["i7_ppm"] = 1e6 * (high["i7"] - low["i7"]) / mid["i7"] / 20
        figures["i6_ppm"] = 1e6 * (high["i6"] - low["i6"]) / mid["i6"] / 20
        figures["fs_per_mv"] = (high["fs"] - low["fs"]) / 20e6
        figures["fs"], figures["rs"] = mid["fs"], mid["rs"]

    deck = loss_hold.deck(point)
    if hold_fdac:
        fdac = next(line for line in deck.splitlines() if line.startswith("xfdac "))
        deck = deck.replace(fdac, f"ifdac vdd vbias3 dc {FDAC_HELD}")
    with spice.Session(deck, loss_hold.WORK / point.name, name="margins") as session:
        loss_hold.set_codes(session, point.vdd, *loss_hold.HELD)
        session.command("op")
        nodes = ["v(xgyrator.n3)", "v(xgyrator.d10)" if "XMI1" in text else "v(xgyrator.g10)"]
        found = spice.values(session.command("print " + " ".join(nodes)), names=nodes)
        figures["offset"] = found[nodes[1]] - found[nodes[0]]
        margins = {}
        for name in LOOP:
            model = model_of(text, name)
            if model is None:
                continue
            keys = [f"@m.xgyrator.x{name.lower()}.m{model}[{key}]" for key in ("vds", "vdsat")]
            found = spice.values(session.command("print " + " ".join(keys)), names=keys)
            margins[name] = abs(found[keys[0]]) - abs(found[keys[1]])
        figures["margins"] = margins
        if hold_fdac:
            figures["fs_held_fdac"] = loss_hold.resonance(session)[0]
    return figures


def filter_deck(point, gyrator, supply):
    """The whole filter on the schematic core, QCODE 8, with its bench source and load."""
    cells = [NETLIST / "nandu_input.spice", NETLIST / "nandu_bank.spice", gyrator, ROOT / "spice" / "nandu_core.spice",
             NETLIST / "nandu_fdac.spice", NETLIST / "nandu_qdac.spice", NETLIST / "nandu_buffer.spice",
             NETLIST / "nandu_bias.spice", ROOT / "spice" / "nandu_notch.spice"]
    lines = ["* I7 master loop transient", branch.header(point, os.environ["PDK_ROOT"]).rstrip(),
             *(f'.include "{cell}"' for cell in cells), supply,
             "iref vdd iref 10u", "rref vdd iref 1meg", "rsrc rfin 0 50",
             "xdut vdd 0 rfin out iref 0 vdd vdd 0 0 0 0 vdd 0 0 vdd nandu_notch", "rload out 0 1k", "cload out 0 250f"]
    return lines


def transients(point, gyrator, text):
    """Overshoot of g10 after a 0.5 uA step into the master drain, and the swing at OUT
    in the last 0.5 us after a 200 ns supply ramp."""
    if "XMI1" not in text:
        return None, None
    figures = []
    step = filter_deck(point, gyrator, f"vdd vdd 0 {point.vdd:g}")
    step.append("istep 0 xdut.xcore.xgyrator.d10 pulse(0 0.5u 300n 2n 2n 300n 1)")
    with spice.Session("\n".join(step) + "\n.end\n", loss_hold.WORK / point.name, name="step") as session:
        session.command("tran 0.2n 900n")
        time = np.real(session.vector("time"))
        gate = np.real(session.vector("xdut.xcore.xgyrator.g10"))
    start, stop = np.searchsorted(time, 295e-9), np.searchsorted(time, 600e-9)
    moved = gate[start:stop] - gate[start]
    figures.append(100 * (np.max(np.abs(moved)) / abs(moved[-1]) - 1))
    ramp = filter_deck(point, gyrator, f"vdd vdd 0 pwl(0 0 200n {point.vdd:g})")
    with spice.Session("\n".join(ramp) + "\n.end\n", loss_hold.WORK / point.name, name="ramp") as session:
        session.command("tran 0.5n 3u uic")
        time = np.real(session.vector("time"))
        out = np.real(session.vector("out"))
    figures.append(1000 * np.ptp(out[np.searchsorted(time, 2.5e-6):]))
    return figures


def notch_gains(point, gyrator, qcode):
    """(COARSE, FCODE, notch MHz, 947 MHz gain dB) of the whole filter on the schematic core."""
    nodes = ["c0", "c1", *(f"f{bit}" for bit in range(5)), *(f"q{bit}" for bit in range(4))]
    lines = filter_deck(point, gyrator, f"vdd vdd 0 {point.vdd:g}")
    lines = [line.replace("rsrc rfin 0 50", "vsrc src 0 dc 0 ac 1\nrsrc src rfin 50")
             .replace("xdut vdd 0 rfin out iref 0 vdd vdd 0 0 0 0 vdd 0 0 vdd nandu_notch",
                      "xdut vdd 0 rfin out iref " + " ".join(nodes) + " nandu_notch") for line in lines]
    lines += [f"v{node} {node} 0 dc 0" for node in nodes]
    found = []
    with spice.Session("\n".join(lines) + "\n.end\n", loss_hold.WORK / point.name, name="gain") as session:
        for coarse in range(4):
            for fcode in GAIN_FCODES:
                branch.set_codes(session, point.vdd, coarse, fcode, qcode)
                session.command("ac lin 801 800e6 1600e6")
                freq = np.real(session.vector("frequency"))
                gain = 20 * np.log10(np.abs(session.vector("out")) * 2)
                upper = freq > 1000e6
                found.append((coarse, fcode, freq[upper][np.argmin(gain[upper])] / 1e6,
                              gain[np.argmin(np.abs(freq - 947e6))]))
    return found


def run(job):
    label, sizes, point, hold_fdac = job
    os.environ["OMP_NUM_THREADS"] = "1"
    folder = WORK / re.sub(r"[^a-z0-9]+", "_", label.lower()).strip("_") / ("held_fdac" if hold_fdac else "dac")
    folder.mkdir(parents=True, exist_ok=True)
    loss_hold.WORK = folder
    text = (NETLIST / "nandu_gyrator.spice").read_text()
    if sizes:
        text = with_loop(text, sizes)
    gyrator = folder / "nandu_gyrator.spice"
    gyrator.write_text(text)
    try:
        figures = branch_figures(point, gyrator, text, hold_fdac)
        figures["overshoot"], figures["ripple"] = (None, None) if hold_fdac else transients(point, gyrator, text)
        if label in GAIN_VARIANTS and not hold_fdac:
            figures["gains"] = notch_gains(point, gyrator, TRIMMED_QCODE[point.name])
    except Exception as error:  # recorded beside its point
        return label, point.name, hold_fdac, f"failed: {type(error).__name__}: {error}".replace("\n", " ")[:300]
    return label, point.name, hold_fdac, figures


def equal_notch_rows(results):
    """The 947 MHz gain at the code whose notch lies nearest the diode master's notch at the
    tt trim codes (COARSE 1, FCODE 8), against the diode master's gain there."""
    gains = {(label, corner): figures["gains"] for label, corner, held, figures in results
             if not held and not isinstance(figures, str) and "gains" in figures}
    reference = gains.get(("diode master", "tt"))
    if reference is None:
        return ["# no equal-notch gain table: the diode master's tt run failed"]
    target = next(row for row in reference if row[:2] == (1, 8))
    lines = [f"# 947 MHz gain at the code whose notch lies nearest {target[2]:.0f} MHz (the diode master's notch at",
             "# COARSE 1 FCODE 8 at tt), whole filter on the schematic core at each corner's trimmed QCODE,",
             f"# relative to the diode master at tt; FCODE {', '.join(map(str, GAIN_FCODES))} at every COARSE"]
    for label in GAIN_VARIANTS:
        for corner in TRIMMED_QCODE:
            rows = gains.get((label, corner))
            if rows is None:
                lines.append(f"{label:27s} {corner:8s} failed")
                continue
            nearest = min(rows, key=lambda row: abs(row[2] - target[2]))
            low, high = min(row[2] for row in rows), max(row[2] for row in rows)
            lines.append(f"{label:27s} {corner:8s} notches {low:6.0f} to {high:6.0f} MHz; nearest COARSE {nearest[0]} "
                         f"FCODE {nearest[1]:2d} at {nearest[2]:6.0f} MHz, gain {nearest[3] - target[3]:+6.2f} dB")
    return lines


def main():
    parser = argparse.ArgumentParser(description="I7 master loop: currents, supply terms, K and stability")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--output", type=Path)
    arguments = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("PDK_ROOT is not set")
    jobs = [(label, sizes, point, False) for label, sizes in VARIANTS.items() for point in branch.CORNERS]
    jobs += [(label, VARIANTS[label], point, True) for label in ("diode master", "loop, smallest devices")
             for point in branch.CORNERS]
    print(f"running {len(jobs)} points", flush=True)
    with ProcessPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(run, jobs))

    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    lines = [f"# Written by scripts/gyrator_master.py on commit {head}: the diode master of M10 against a master",
             "# whose drain a symmetrical OTA holds at n3, on the schematic series branch (I7 at an ideal 10 uA IREF,",
             "# supply terms with the benches' IREF source, COARSE 1 FCODE 16 QCODE 8) and in the whole filter on the",
             "# schematic core (g10 overshoot after a 0.5 uA step into the master drain, OUT swing in the last 0.5 us",
             "# after a 200 ns supply ramp). d10-n3 is the loop's offset; margins are Vds - Vdsat in mV.",
             f"{'variant':27s} {'corner':8s} {'I7_uA':>6s} {'I7ppm':>6s} {'I6ppm':>6s} {'fs_MHz':>8s} {'MHz/mV':>7s} "
             f"{'Rs':>6s} {'off_mV':>6s} {'ovs%':>5s} {'rip_mV':>6s}  least margins"]
    fs = {}
    for label, corner, hold_fdac, figures in results:
        if hold_fdac:
            if not isinstance(figures, str):
                fs[(label, corner, True)] = figures["fs_held_fdac"]
            continue
        if isinstance(figures, str):
            lines.append(f"{label:27s} {corner:8s} {figures}")
            continue
        fs[(label, corner, False)] = figures["fs"]
        worst = sorted(figures["margins"].items(), key=lambda item: item[1])[:3]
        overshoot = "" if figures["overshoot"] is None else f"{figures['overshoot']:5.0f}"
        ripple = "" if figures["ripple"] is None else f"{figures['ripple']:6.3f}"
        lines.append(f"{label:27s} {corner:8s} {1e6 * figures['currents']['i7']:6.2f} {figures['i7_ppm']:6.1f} "
                     f"{figures['i6_ppm']:6.1f} {figures['fs'] / 1e6:8.1f} {figures['fs_per_mv']:7.4f} "
                     f"{figures['rs']:6.1f} {1000 * figures['offset']:6.1f} {overshoot:>5s} {ripple:>6s}  "
                     + ", ".join(f"{name} {1000 * margin:.0f}" for name, margin in worst))
    lines.append("# K = f_s(ff_hot) / f_s(ss_cold) at COARSE 1 FCODE 16 QCODE 8, and with the FDAC replaced by an "
                 f"ideal {FDAC_HELD}A source (I6 held)")
    for label in VARIANTS:
        for held in (False, True):
            ff, ss = fs.get((label, "ff_hot", held)), fs.get((label, "ss_cold", held))
            if ff and ss:
                lines.append(f"{label:27s} {'I6 held' if held else 'FDAC':8s} K = {ff / ss:.3f}")
    lines += equal_notch_rows(results)
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if arguments.output:
        arguments.output.write_text(text)
    return 1 if any(isinstance(figures, str) for *_, figures in results) else 0


if __name__ == "__main__":
    sys.exit(main())
