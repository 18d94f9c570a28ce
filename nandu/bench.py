"""Filter testbenches run by signoff"""

from __future__ import annotations

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, model, spice, trim
from .trim import COARSE_CODES
from .corner import ROOT, SOURCE_OHMS, Corner, report, say

# nandu_core comes with the cells, extracted or as its schematic
LEVELS = ("spice/nandu_notch.spice",)
CODE_SOURCES = ["vcoarse0", "vcoarse1", *(f"vfcode{bit}" for bit in range(5)), *(f"vqcode{bit}" for bit in range(4))]
CODE_NODES = ["coarse0", "coarse1", *(f"fcode{bit}" for bit in range(5)), *(f"qcode{bit}" for bit in range(4))]
TONE_DBM = -40.0
SMALL_TONE_DBM = -55.0


def code_bits(coarse, fcode, qcode):
    return [coarse & 1, coarse >> 1 & 1, *(fcode >> bit & 1 for bit in range(5)), *(qcode >> bit & 1 for bit in range(4))]


def filter_deck(corner: Corner, source: str, codes=(0, 0, 0), extra: str = "") -> str:
    """The filter with its bench loads, driven from source between src and 0."""
    bits = code_bits(*codes)
    lines = [f"* nandu-notch {corner.name}",
             f'.include "{corner.header}"',
             f'.include "{corner.netlist}"',
             *(f'.include "{ROOT / level}"' for level in LEVELS),
             f"vdd vdd 0 {corner.vdd}",
             "iref vdd iref 10u",
             "rref vdd iref 1meg",
             source,
             f"rsrc src rfin {SOURCE_OHMS:g}",
             "xdut vdd 0 rfin out iref " + " ".join(CODE_NODES) + " nandu_notch",
             "rload out 0 1k",
             "cload out 0 250f"]
    lines += [f"{name} {node} 0 dc {corner.vdd * bit:g}" for name, node, bit in zip(CODE_SOURCES, CODE_NODES, bits)]
    return "\n".join(lines) + "\n" + extra + ".end\n"


# The nodes of the bias block's self-biased IREF loop and its cascodes, whose positive
# feedback keeps Newton from converging from scratch; instance path as in
# spice/nandu_notch.spice. Nodesets on the output cascode midpoints or the start-up
# node as well sent Newton back to gmin stepping.
BIAS_LOOP_NODES = tuple(f"xdut.xbias.{node}" for node in ("pg", "nref", "nrefs", "ncas", "pcn", "pc", "pcas"))


def bias_nodesets(session) -> str:
    """.nodeset lines holding the bias block's loop nodes at the operating point
    that session has just solved."""
    return "".join(f".nodeset v({name})={float(np.real(session.vector(name))[0]):.9g}\n"
                   for name in BIAS_LOOP_NODES)


class Filter:
    """One loaded ngspice holding the filter, for AC and noise runs at any codes.

    From scratch, Newton does not converge on the whole filter within its
    iteration limit, because of the bias block's self-biased loop, and
    every operating point ends in gmin stepping. So the deck is first solved
    once from scratch, and then loaded again with the bias block's loop
    nodes given as nodesets from that solution: each later operating point
    starts with the block in its on-state. At tt Newton then converges
    alone at nearly every code (about 40 iterations); at ss_cold and ff_hot it
    still ends in gmin stepping (about 250 and 350 to 510). The tolerances
    stay ngspice's defaults; only the first guess differs, and the notch
    centres equal those from scratch (runs/op_paths_*.txt). Nodesets on more
    nodes are not a faster start: they changed the AC result itself although
    the operating point stayed within 11 uV (failure note 'Nodesets on more
    nodes change the AC result').
    bias_start=False keeps the path from scratch.
    """

    def __init__(self, corner: Corner, extra: str = "", name: str = "filter", bias_start: bool = True):
        """extra: deck lines (options, nodesets) placed before .end."""
        self.corner = corner
        deck = filter_deck(corner, "vsrc src 0 dc 0 ac 1", extra=extra)
        if bias_start:
            first = spice.Session(deck, corner.folder, name=f"{name}_bias_start")
            try:
                first.command("op")
                nodesets = bias_nodesets(first)
            finally:
                first.close()
            deck = filter_deck(corner, "vsrc src 0 dc 0 ac 1", extra=extra + nodesets)
        self.session = spice.Session(deck, corner.folder, name=name)
        self.bits = None
        self.runs = 0

    def set_codes(self, coarse, fcode, qcode):
        bits = code_bits(coarse, fcode, qcode)
        for index, bit in enumerate(bits):
            if self.bits is None or self.bits[index] != bit:
                self.session.command(f"alter {CODE_SOURCES[index]} dc={self.corner.vdd * bit:g}")
        self.bits = bits

    def plant(self, coarse, fcode, qcode, start, stop, points):
        self.set_codes(coarse, fcode, qcode)
        self.session.command(f"ac lin {points} {start:.6g} {stop:.6g}")
        self.runs += 1
        freq = np.real(self.session.vector("frequency"))
        gain = self.session.vector("v(out)") / self.session.vector("v(rfin)")
        return freq, 20 * np.log10(np.abs(gain))

    def _noise_sweep(self, coarse, fcode, qcode, start, stop, points):
        """Names of the noise1 vectors after a linear noise sweep at the codes."""
        self.set_codes(coarse, fcode, qcode)
        self.session.command(f"noise v(out) vsrc lin {points} {start:.6g} {stop:.6g} 1")
        self.session.command("setplot noise1")
        names = [line.split(":")[0].strip() for line in self.session.command("display").splitlines() if ": voltage-density" in line]
        if "onoise_spectrum" not in names or not any(device_of(name) == "rsrc" for name in names):
            raise spice.SpiceError("noise run gave no output spectrum or no source contribution")
        return names

    def noise(self, coarse, fcode, qcode, frequency=measure.PASSBAND_HZ):
        """Noise figure at frequency and the output noise (V^2/Hz) of each device, largest first."""
        names = self._noise_sweep(coarse, fcode, qcode, frequency - 1e6, frequency + 1e6, 3)
        devices = {}
        for name in names:
            instance = device_of(name)
            if instance:
                devices[instance] = devices.get(instance, 0.0) + float(self.session.vector(name)[1]) ** 2
        total = float(self.session.vector("onoise_spectrum")[1]) ** 2
        figure = measure.noise_figure_db(total, devices["rsrc"], self.corner.temp + 273.15)
        ranked = sorted(devices.items(), key=lambda item: -item[1])
        return figure, ranked

    def noise_curve(self, coarse, fcode, qcode, start, stop, points):
        """(frequency, noise figure in dB) over a linear sweep, for the datasheet."""
        names = self._noise_sweep(coarse, fcode, qcode, start, stop, points)
        freq = np.real(self.session.vector("frequency"))
        total = np.abs(self.session.vector("onoise_spectrum")) ** 2
        own = sum(np.abs(self.session.vector(name)) ** 2 for name in names if device_of(name) == "rsrc")
        return freq, measure.noise_figure_db(total, own, self.corner.temp + 273.15)

    def close(self):
        self.session.close()


NOISE_PARTS = (".1overf", ".id", ".igb", ".igd", ".igs", ".rbdb", ".rbpb", ".rbpd", ".rbps", ".rbsb", ".rd", ".rg", ".rs",
               "_1overf", "_thermal")


def device_of(vector):
    """The instance whose noise a noise1 vector holds, or None for a part of one or a sum."""
    if vector.endswith(NOISE_PARTS) or vector in ("onoise_spectrum", "inoise_spectrum"):
        return None
    for prefix in ("onoise.m.", "onoise_r.", "onoise_"):
        if vector.startswith(prefix):
            path = vector[len(prefix):].split(".")
            # Kit devices are subcircuits, so drop their inner element name
            return ".".join(path[:-1]) if len(path) > 1 else path[0]
    return None


def write_columns(path, names, columns):
    """A plain CSV for the datasheet plots."""
    rows = [",".join(names)] + [",".join(f"{value:.9g}" for value in row) for row in zip(*columns)]
    Path(path).write_text("\n".join(rows) + "\n")


def trimmed(corner: Corner):
    """Trim at this corner and sample: the model fitted at the core's ports in the whole
    filter and mapped over every code, then refined on the filter. Returns the loaded
    filter, the result and the model's map."""
    plant = Filter(corner, extra=model.IN_FILTER.source())
    try:
        fit, model_map = model.fitted(plant, corner.netlist.read_text(), model.IN_FILTER, corner.folder, log=say)
        result = trim.search(model_map, lambda codes: plant.plant(*codes, *trim.REFINE_SWEEP), log=say)
    except BaseException:
        plant.close()
        raise
    say(f"codes: coarse {result.coarse} fcode {result.fcode} qcode {result.qcode}, "
        f"notch {result.centre_hz / 1e6:.3f} MHz; model fitted from {fit.runs} AC runs at the core's ports, "
        f"refined with {result.runs} AC runs of the filter")
    return plant, result, model_map


def trimmed_codes(corner: Corner):
    """(coarse, fcode, qcode) after trim, for the benches that go on to a transient."""
    plant, result, _ = trimmed(corner)
    plant.close()
    return result.coarse, result.fcode, result.qcode


def bench_trim(corner: Corner):
    plant, result, _ = trimmed(corner)
    try:
        figure, ranked = plant.noise(result.coarse, result.fcode, result.qcode)
        freq, gain = plant.plant(result.coarse, result.fcode, result.qcode, 800e6, 1300e6, 1001)
        noise_freq, noise = plant.noise_curve(result.coarse, result.fcode, result.qcode, 800e6, 1100e6, 31)
    finally:
        plant.close()
    write_columns(corner.folder / "response.csv", ["frequency_hz", "gain_db"], [freq, gain])
    write_columns(corner.folder / "noise.csv", ["frequency_hz", "nf_db"], [noise_freq, noise])
    total = sum(value for _, value in ranked)
    for name, value in ranked[:3]:
        say(f"noise contributor {name}: {100 * value / total:.1f} % of the output noise")
    report(rejection_db=result.rejection_db, gain_db=result.gain_db, nf_db=figure, depth_db=result.depth_db,
           notch_mhz=result.centre_hz / 1e6, coarse_code=result.coarse, fcode_code=result.fcode,
           qcode_code=result.qcode, model_rejection_db=result.predicted_db, transistor_runs=result.runs)


def bench_tune(corner: Corner):
    # The Q trim moves the notch, so the map is taken at the QCODE that trim chose here
    plant, result, model_map = trimmed(corner)
    qcode = result.qcode
    # The model's notch, scaled as the trim's runs measured it, is each code's first guess
    scale = result.centre_hz / model_map.centres[result.coarse, result.fcode, qcode]
    say(f"tuning map at qcode {qcode}")
    centres = {}
    try:
        for coarse in COARSE_CODES:
            for fcode in range(trim.FCODE_MAX + 1):
                guess = model_map.centres[coarse, fcode, qcode]
                guess = next_centre(centres, coarse, fcode) if guess is None else guess * scale
                centre = locate(plant, (coarse, fcode, qcode), guess)
                if centre is None:
                    say(f"coarse {coarse} fcode {fcode}: no notch")
                else:
                    centres[coarse, fcode] = centre
            reached = [centres[coarse, f] / 1e6 for f in range(trim.FCODE_MAX + 1) if (coarse, f) in centres]
            if reached:
                say(f"coarse {coarse}: {min(reached):.1f} to {max(reached):.1f} MHz")
    finally:
        plant.close()
    if not centres:
        raise SystemExit("no code gives a notch")
    keys = sorted(centres)
    write_columns(corner.folder / "centres.csv", ["coarse", "fcode", "centre_hz"],
                  [[key[0] for key in keys], [key[1] for key in keys], [centres[key] for key in keys]])
    report(**tuning_figures(centres))


def next_centre(centres, coarse, fcode):
    """The notch centre at fcode extended from the two nearest lower FCODEs of this coarse
    code that have one, or from the one there is; None with none."""
    below = sorted(f for c, f in centres if c == coarse and f < fcode)[-2:]
    if not below:
        return None
    if len(below) == 1:
        return centres[coarse, below[0]]
    (f1, f2), (c1, c2) = below, (centres[coarse, below[0]], centres[coarse, below[1]])
    return c2 + (c2 - c1) / (f2 - f1) * (fcode - f2)


def locate(plant, codes, guess):
    """Centre of a notch of full depth at codes, or None: from a narrow sweep around guess
    when it shows the notch, else from the wide sweep (trim.locate)."""
    return trim.locate(lambda *band: plant.plant(*codes, *band), guess)


def tuning_figures(centres, low=1040e6, high=1140e6):
    """Range, largest FCODE step and largest gap inside low..high, in MHz, from {(coarse, fcode): centre}."""
    steps = [abs(centres[coarse, fcode + 1] - centres[coarse, fcode])
             for coarse, fcode in centres if (coarse, fcode + 1) in centres]
    # A missing neighbour is unreachable, so its step counts as the whole gap to the next reached code
    for coarse, fcode in centres:
        if fcode < trim.FCODE_MAX and (coarse, fcode + 1) not in centres:
            later = [f for c, f in centres if c == coarse and f > fcode]
            if later:
                steps.append(abs(centres[coarse, min(later)] - centres[coarse, fcode]))
    points = sorted(centres.values())
    # Spacing is taken inside the band, so its edges close the first and last gaps
    gaps = np.diff([low, *(f for f in points if low <= f <= high), high])
    return {"low_mhz": points[0] / 1e6, "high_mhz": points[-1] / 1e6,
            "step_mhz": max(steps) / 1e6 if steps else float("nan"), "gap_mhz": float(gaps.max()) / 1e6}


def tone_source(tones):
    """A sum of sine sources of the given (frequency, available power in dBm), in series from src to 0."""
    lines, node = [], "src"
    for index, (frequency, power) in enumerate(tones):
        amplitude = measure.dbm_to_peak_volts(power, SOURCE_OHMS)
        below = "0" if index == len(tones) - 1 else f"tone{index + 1}"
        lines.append(f"vtone{index} {node} {below} dc 0 sin(0 {amplitude:.6g} {frequency:.6g})")
        node = below
    return "\n".join(lines)


def transient(corner: Corner, codes, source, stop, name, tmax=3e-12):
    """Run one transient at the codes with reltol 1e-4 and a largest step of tmax; returns (time, v(out))."""
    control = (".options reltol=1e-4\n"
               ".control\n"
               "save v(out)\n"
               f"tran 1p {stop:.6g} 0 {tmax:.6g}\n"
               "set wr_vecnames\nset wr_singlescale\n"
               f"wrdata {name}.txt v(out)\n"
               ".endc\n")
    deck = filter_deck(corner, source, codes, control)
    spice.run(deck, corner.folder, name=name)
    table = spice.read_table(corner.folder / f"{name}.txt", ["time", "v(out)"])
    return table["time"], table["v(out)"]


def image_ratio(corner: Corner, codes, level=TONE_DBM, tmax=3e-12, name="twotone"):
    """Channel over image tone at the output in dB, two equal tones of level dBm, last 30 ns of 60 ns."""
    tones = [(measure.PASSBAND_HZ, level), (trim.TARGET_HZ, level)]
    # The extracted core makes each 3 ps step dear. Refitted over 30 to 60 ns, the
    # 120 ns runs of the CI run of commit 47a5020 moved the -55 dBm figure by 0.03 dB
    # or less from their 60 to 120 ns value at tt, ss_cold and ff_hot
    # (runs/twotone_window.txt), so 30 ns settle and 30 ns (four periods of the
    # 142 MHz tone spacing) are fitted
    stop, window = 60e-9, 30e-9
    time, out = transient(corner, codes, tone_source(tones), stop, name, tmax=tmax)
    channel, image = measure.tone_amplitudes(time, out, [f for f, _ in tones], stop - window, stop)
    print(f"{level:g} dBm tones, tmax {tmax * 1e12:g} ps: channel {1e3 * channel:.4f} mV, "
          f"image {1e3 * image:.5f} mV at the output", flush=True)
    return 20 * math.log10(channel / image)


def bench_twotone(corner: Corner):
    codes = trimmed_codes(corner)
    # The two levels are separate ngspice runs, so they run side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        large = pool.submit(image_ratio, corner, codes)
        small = pool.submit(image_ratio, corner, codes, level=SMALL_TONE_DBM, name="twotone_small")
        report(image_db=large.result(), image_55dbm_db=small.result())


def bench_tmax(corner: Corner):
    """The two-tone figures at both levels and the compression point, each again at half
    its largest step, to show that the steps the benches use are fine enough."""
    codes = trimmed_codes(corner)
    with ThreadPoolExecutor(max_workers=6) as pool:
        large = [pool.submit(image_ratio, corner, codes, tmax=tmax, name=f"twotone_{index}")
                 for index, tmax in enumerate((3e-12, 1.5e-12))]
        small = [pool.submit(image_ratio, corner, codes, level=SMALL_TONE_DBM, tmax=tmax, name=f"twotone_small_{index}")
                 for index, tmax in enumerate((3e-12, 1.5e-12))]
        # p1db waits here for its parts, which run in the pool beside the two-tone runs
        p1db_full, p1db_half = (p1db(corner, codes, pool, tmax, f"linearity_{index}")
                                for index, tmax in enumerate((LINEARITY_TMAX, LINEARITY_TMAX / 2)))
        (full, half), (small_full, small_half) = ([run.result() for run in runs] for runs in (large, small))
    report(image_db=full, image_half_step_db=half, image_55dbm_db=small_full, image_55dbm_half_step_db=small_half,
           step_shift_db=max(abs(full - half), abs(small_full - small_half)), p1db_dbm=p1db_full,
           p1db_half_step_dbm=p1db_half, p1db_shift_db=abs(p1db_full - p1db_half))


LEVELS_DBM = (-60, -55, -50, -45, -40)


def bench_levels(corner: Corner):
    codes = trimmed_codes(corner)
    # Each level is its own ngspice run, one thread each, run side by side
    with ThreadPoolExecutor(max_workers=len(LEVELS_DBM)) as pool:
        runs = {level: pool.submit(image_ratio, corner, codes, level=level, name=f"twotone_{-level}")
                for level in LEVELS_DBM}
        report(**{f"image_{-level}dbm_db": run.result() for level, run in runs.items()})


# The linearity steps span the expected compression point; they are split into
# runs of a few steps each that go side by side
LINEARITY_DBM = np.arange(-38.0, -21.0, 1.0)
LINEARITY_RUNS = 4
# The compression point needs the channel tone's amplitude only, not the image
# residue that holds the two-tone runs at 3 ps; make tmax compares it at half this step
LINEARITY_TMAX = 6e-12


def level_steps(corner: Corner, codes, powers, name, tmax=LINEARITY_TMAX):
    """Output level in dBV at 947 MHz for each input power in one transient.

    Each step dwells 8 ns with the last 4 ns (four periods) fitted, which keeps
    the transient short on the extracted core. The first step starts from
    the operating point, as the first step of one long run would.
    """
    dwell, ramp, settle = 8e-9, 0.5e-9, 4e-9
    points = ["0 0"]
    for index, power in enumerate(powers):
        amplitude = measure.dbm_to_peak_volts(power, SOURCE_OHMS)
        points += [f"{index * dwell + ramp:.6g} {amplitude:.6g}", f"{(index + 1) * dwell:.6g} {amplitude:.6g}"]
    stop = len(powers) * dwell
    source = (f"vlevel level 0 pwl({' '.join(points)})\n"
              f"bsrc src 0 v=v(level)*sin(2*pi*{measure.PASSBAND_HZ:.6g}*time)")
    time, out = transient(corner, codes, source, stop, name, tmax=tmax)
    output = []
    for index in range(len(powers)):
        end = (index + 1) * dwell
        (amplitude,) = measure.tone_amplitudes(time, out, [measure.PASSBAND_HZ], end - settle, end)
        output.append(20 * math.log10(amplitude))
    return output


def p1db(corner: Corner, codes, pool, tmax=LINEARITY_TMAX, name="linearity", log=lambda text: None):
    """Input compression point in dBm from the LINEARITY_DBM steps, run as LINEARITY_RUNS
    transients in pool. One long run of all steps took about 800 s on the extracted core."""
    parts = np.array_split(LINEARITY_DBM, LINEARITY_RUNS)
    runs = [pool.submit(level_steps, corner, codes, part, f"{name}_{index}", tmax)
            for index, part in enumerate(parts)]
    output = [value for run in runs for value in run.result()]
    for power, level in zip(LINEARITY_DBM, output):
        log(f"{power:.0f} dBm in: {level - power:.2f} dB")
    return measure.p1db_dbm(LINEARITY_DBM, np.array(output))


def bench_linearity(corner: Corner):
    codes = trimmed_codes(corner)
    steps = []

    def log(text):
        print(text, flush=True)
        power, change = re.fullmatch(r"(\S+) dBm in: (\S+) dB", text).groups()
        steps.append((float(power), float(change)))

    # Each part is one ngspice thread, side by side
    with ThreadPoolExecutor(max_workers=LINEARITY_RUNS) as pool:
        figure = p1db(corner, codes, pool, log=log)
    write_columns(corner.folder / "compression.csv", ["input_dbm", "output_less_input_db"], list(zip(*steps)))
    report(p1db_dbm=figure)


# DAC unit switches (MS0, MS1, ...) and the masters' always-on switch copies (MSM, and MSQ of the
# Q DAC's own master), which sit in triode by design
SWITCH = re.compile(r"\.xms(\d+|m|q)\.m")


def transistors(texts, top="nandu_notch", prefix="xdut"):
    """Full ngspice names of every kit MOS device under one instance of top, from netlist texts."""
    subcircuits, current = {}, None
    for text in texts:
        for line in text.replace("\n+", " ").splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = subcircuits.setdefault(words[1].lower(), [])
            elif words[0].lower().startswith(".ends"):
                current = None
            elif current is not None and words[0][0] in "xX":
                # The model or subcircuit is the last word before the first parameter
                plain = words[:next((k for k, w in enumerate(words) if "=" in w), len(words))]
                current.append((words[0].lower(), plain[-1].lower()))
    if top not in subcircuits:
        raise spice.SpiceError(f"no subcircuit {top} in the netlist")
    found, pending = [], [(prefix, top)]
    while pending:
        path, name = pending.pop()
        for instance, cell in subcircuits.get(name, []):
            if re.match(r"sky130_fd_pr__[np]fet_", cell):
                found.append(f"m.{path}.{instance}.m{cell}")
            elif cell in subcircuits:
                pending.append((f"{path}.{instance}", cell))
    return sorted(found)


GYRATOR_PORTS = {"ib_gyr", "vbias3", "vbias4"}


def gyrator_devices(texts, names, core="nandu_core", prefix="xdut.xcore"):
    """The names among names that belong to the gyrator, in a hierarchical or a flat extracted core.

    A flat core keeps its children's nets as xgyrator_n3 and the like, so a device
    belongs to the gyrator when a terminal sits on such a net or on a port that only
    the gyrator uses, and none on the input stage's or the bank's own nets.
    """
    nets = {}
    current = False
    for text in texts:
        for line in text.replace("\n+", " ").splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = words[1].lower() == core
            elif words[0].lower().startswith(".ends"):
                current = False
            elif current and words[0][0] in "xX":
                plain = words[:next((k for k, w in enumerate(words) if "=" in w), len(words))]
                nets[words[0].lower()] = [net.lower() for net in plain[1:-1]]
    found = []
    for name in names:
        if ".xgyrator." in name:
            found.append(name)
            continue
        head = f"m.{prefix}."
        if not name.startswith(head):
            continue
        terminals = nets.get(name[len(head):].split(".")[0], [])
        ours = any(net.startswith("xgyrator_") or net in GYRATOR_PORTS for net in terminals)
        others = any(net.startswith(("xinput_", "xbank_")) for net in terminals)
        if ours and not others:
            found.append(name)
    return found


def bench_headroom(corner: Corner):
    texts = [corner.netlist.read_text(), *((ROOT / level).read_text() for level in LEVELS)]
    devices = [name for name in transistors(texts) if not SWITCH.search(name)]
    plant = Filter(corner)
    margins = {}
    try:
        for fcode in (0, trim.FCODE_MAX):
            for qcode in (0, trim.QCODE_MAX):
                plant.set_codes(0, fcode, qcode)
                plant.session.command("op")
                for name in devices:
                    keys = [f"@{name}[{key}]" for key in ("vds", "vdsat", "id")]
                    printed = spice.values(plant.session.command("print " + " ".join(keys)), names=keys)
                    vds, vdsat, current = (abs(printed[key]) for key in keys)
                    # Idle DAC units carry no current and are not meant to be saturated
                    if current < 1e-6:
                        continue
                    margin = vds - vdsat
                    if name not in margins or margin < margins[name][0]:
                        margins[name] = (margin, fcode, qcode)
    finally:
        plant.close()
    if not margins:
        raise spice.SpiceError("no saturated transistor was found in the netlist")
    ranked = sorted(margins.items(), key=lambda item: item[1][0])
    for name, (margin, fcode, qcode) in ranked[:8]:
        print(f"{name}: Vds - Vdsat = {1000 * margin:.0f} mV at fcode {fcode} qcode {qcode}", flush=True)
    gyrator = [item for item in ranked if item[0] in set(gyrator_devices(texts, margins))]
    if not gyrator:
        raise spice.SpiceError("no saturated gyrator transistor was found in the netlist")
    print(f"{len(gyrator)} gyrator devices, least: {gyrator[0][0]}", flush=True)
    report(headroom_mv=1000 * ranked[0][1][0], gyrator_headroom_mv=1000 * gyrator[0][1][0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="nandu-notch benches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)
    corner = Corner.from_environment()
    print(f"{arguments.bench} at {corner.name}", flush=True)
    BENCHES[arguments.bench](corner)
    return 0


BENCHES = {"headroom": bench_headroom, "levels": bench_levels, "tmax": bench_tmax, "trim": bench_trim, "tune": bench_tune, "twotone": bench_twotone, "linearity": bench_linearity}

if __name__ == "__main__":
    sys.exit(main())
