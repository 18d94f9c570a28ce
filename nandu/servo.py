"""Input servo bench"""

from __future__ import annotations

import dataclasses
import math
import re
import sys
from dataclasses import dataclass

import numpy as np

from . import measure, spice
from .bench import LEVELS, ROOT, Corner, Filter, filter_deck, report

SERVO_NET = "PG3"
PROBE_NODE = "servo_probe"
PROBE_VOLTAGE = "vservo_probe"
PROBE_CURRENT = "iservo_probe"
HOLD_FARADS = 1e-6
CODES = (0, 16, 8)
LOOP_SWEEP = "dec 40 1 10g"
PEAK_BAND_HZ = (1e6, 500e6)
PEAK_POINTS_PER_DECADE = 100
MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_")


class ServoError(RuntimeError):
    pass


@dataclass
class Break:
    subcircuit: str
    net: str
    devices: list[str]


def logical_lines(text):
    """Netlist lines with their continuations joined, as (physical lines, words)."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1][0].append(line)
            joined[-1][1].extend(line[1:].split())
        else:
            joined.append(([line], line.split()))
    return joined


def _mos_gate(words):
    """Index of the gate word of a MOS instance line, or None for any other line."""
    if not words or words[0].startswith("*"):
        return None
    plain = words[:next((k for k, w in enumerate(words) if "=" in w), len(words))]
    kind = words[0][0].lower()
    if kind == "x" and len(plain) >= 6 and MOS_MODEL.match(plain[-1].lower()):
        return 2
    if kind == "m" and len(plain) >= 6:
        return 2
    return None


def _matches(net, suffix):
    net, suffix = net.lower(), suffix.lower()
    return net == suffix or net.endswith(("_" + suffix, "." + suffix, "/" + suffix))


def break_loop(text, suffix=SERVO_NET):
    """A copy of text with every MOS gate on the net named like suffix moved onto the
    probe node, and the two probe sources between that net and the probe node."""
    if re.search(rf"\b{PROBE_NODE}\b", text, re.IGNORECASE):
        raise ServoError(f"the netlist already has a node {PROBE_NODE}")
    joined = logical_lines(text)

    # Find the gates on the servo net
    subcircuit, ports, found = None, {}, []
    for index, (_, words) in enumerate(joined):
        if words and words[0].lower() == ".subckt":
            subcircuit = words[1]
            ports[subcircuit] = {word.lower() for word in words[2:] if "=" not in word}
        elif words and words[0].lower().startswith(".ends"):
            subcircuit = None
        gate = _mos_gate(words)
        if gate is not None and _matches(words[gate], suffix):
            found.append((index, subcircuit, words[0], words[gate]))
    if not found:
        raise ServoError(f"no MOS gate sits on a net named like {suffix}")
    places = {(where, net) for _, where, _, net in found}
    if len(places) > 1:
        listed = ", ".join(f"{net} in {where or 'the top level'}" for where, net in sorted(places, key=str))
        raise ServoError(f"more than one net is named like {suffix}: {listed}")
    ((where, net),) = places
    if where is None:
        raise ServoError(f"the net {net} lies outside every subcircuit")
    # A port would leave gates in other cells on the servo net, so only an inner net is broken
    if net.lower() in ports[where]:
        raise ServoError(f"the net {net} is a port of {where}")

    # Move the gates onto the probe
    for index, _, _, _ in found:
        words = list(joined[index][1])
        words[2] = PROBE_NODE
        joined[index] = ([" ".join(words)], words)

    # Insert the probe sources
    ends = next(k for k in range(found[-1][0], len(joined))
                if joined[k][1] and joined[k][1][0].lower().startswith(".ends"))
    probe = [f"{PROBE_VOLTAGE} {PROBE_NODE} {net} dc 0 ac 0", f"{PROBE_CURRENT} 0 {PROBE_NODE} dc 0 ac 0"]
    joined[ends:ends] = [([line], line.split()) for line in probe]
    text = "\n".join(line for lines, _ in joined for line in lines) + "\n"
    return text, Break(where, net, [device for _, _, device, _ in found])


def hold_loop(broken):
    """The broken copy with the probe node at AC ground, so the servo holds only its operating point."""
    probe = f"{PROBE_CURRENT} 0 {PROBE_NODE} dc 0 ac 0"
    if broken.count(probe) != 1:
        raise ServoError("the broken netlist has no probe to hold")
    return broken.replace(probe, f"{probe}\ncservo_hold {PROBE_NODE} 0 {HOLD_FARADS:g}")


def instance_path(texts, subcircuit, top="nandu_notch", prefix="xdut"):
    """The ngspice path of the one instance of subcircuit under top."""
    children = {}
    for text in texts:
        current = None
        for _, words in logical_lines(text):
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = children.setdefault(words[1].lower(), [])
            elif words[0].lower().startswith(".ends"):
                current = None
            elif current is not None and words[0][0] in "xX":
                plain = words[:next((k for k, w in enumerate(words) if "=" in w), len(words))]
                current.append((words[0].lower(), plain[-1].lower()))
    if top not in children:
        raise ServoError(f"no subcircuit {top} in the netlist")
    paths, pending = [], [(prefix, top)]
    while pending:
        path, name = pending.pop()
        if name == subcircuit.lower():
            paths.append(path)
            continue
        pending += [(f"{path}.{instance}", model) for instance, model in children.get(name, []) if model in children]
    if len(paths) != 1:
        raise ServoError(f"{subcircuit} is placed {len(paths)} times under {top}, expected once")
    return paths[0]


def middlebrook(voltage_run, current_run):
    """Loop gain from the two injections.

    voltage_run is v(probe) with 1 V in series and no current, current_run the
    current through the series source, probe to net, with 1 A into the probe
    node and no voltage. Middlebrook's (Tv Ti - 1) / (Tv + Ti + 2) with
    Tv = (1 - v) / v and Ti = i / (1 - i) reduces to (i - v) / (1 + v - i),
    which stays finite where the gate side draws no current.
    """
    probe = np.asarray(voltage_run, dtype=complex)
    current = np.asarray(current_run, dtype=complex)
    if probe.shape != current.shape or probe.ndim != 1 or probe.size == 0:
        raise ServoError("the two injection runs must be equal 1-D arrays")
    if not (np.all(np.isfinite(probe)) and np.all(np.isfinite(current))):
        raise ServoError("an injection run holds a NaN or infinity")
    denominator = 1 + probe - current
    if np.any(np.abs(denominator) < 1e-12):
        raise ServoError("the probe sees no admittance on either side")
    return (current - probe) / denominator


@dataclass
class Margin:
    phase_deg: float
    crossing_hz: float
    dc_gain_db: float


def phase_margin(freq, loop):
    """Least phase margin over the unity crossings of loop, with the gain at the first frequency."""
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.ndim != 1 or freq.shape != loop.shape or freq.size < 3:
        raise ServoError("freq and loop gain must be equal 1-D arrays of at least 3 points")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ServoError("freq must be positive and rise strictly")
    if not np.all(np.isfinite(loop)) or np.any(loop == 0):
        raise ServoError("the loop gain holds a zero, NaN or infinity")
    if loop[0].real <= 0:
        raise ServoError(f"the loop gain at {freq[0]:g} Hz is {loop[0]:.3g}, not negative feedback")

    magnitude = np.log(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    crossings = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if crossings.size == 0:
        raise ServoError("the loop gain never crosses unity going down")

    # Interpolate each crossing on a log frequency scale
    worst = None
    for k in crossings:
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        crossing = math.exp(math.log(freq[k]) + share * (math.log(freq[k + 1]) - math.log(freq[k])))
        margin = 180.0 + phase[k] + share * (phase[k + 1] - phase[k])
        if worst is None or margin < worst[0]:
            worst = (margin, crossing)
    return Margin(worst[0], worst[1], 20 * math.log10(abs(loop[0])))


def sensitivity_peak_db(loop):
    """Largest |1 / (1 + T)| in dB: how far the closed servo lifts a disturbance at its input."""
    loop = np.asarray(loop, dtype=complex)
    if loop.ndim != 1 or loop.size == 0 or not np.all(np.isfinite(loop)) or np.any(loop == -1):
        raise ServoError("the loop gain is empty or holds a NaN, infinity or -1")
    return float(np.max(-20 * np.log10(np.abs(1 + loop))))


def low_frequency_peak(freq, gain_db, passband_db, band=PEAK_BAND_HZ):
    """(largest gain inside band less the passband gain, its frequency)."""
    freq = np.asarray(freq, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if freq.ndim != 1 or freq.shape != gain_db.shape or freq.size < 3:
        raise ServoError("freq and gain must be equal 1-D arrays of at least 3 points")
    if not (np.all(np.isfinite(gain_db)) and math.isfinite(passband_db)):
        raise ServoError("the gain holds a NaN or infinity")
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if freq[0] > band[0] * (1 + 1e-9) or freq[-1] < band[1] * (1 - 1e-9) or inside.sum() < 3:
        raise ServoError(f"the sweep does not cover {band[0]:g} to {band[1]:g} Hz")
    k = int(np.argmax(np.where(inside, gain_db, -np.inf)))
    return float(gain_db[k] - passband_db), float(freq[k])


def injection_runs(deck, folder, path, sweep=LOOP_SWEEP, name="servo"):
    """(frequency, loop gain) from the two injections of a deck that holds the probe under path."""
    voltage_source = f"v.{path}.{PROBE_VOLTAGE}"
    current_source = f"i.{path}.{PROBE_CURRENT}"
    with spice.Session(deck, folder, name=name) as session:
        session.command(f"alter @{voltage_source}[acmag]=1")
        session.command(f"ac {sweep}")
        freq = np.real(session.vector("frequency"))
        probe = session.vector(f"{path}.{PROBE_NODE}")

        session.command(f"alter @{voltage_source}[acmag]=0")
        session.command(f"alter @{current_source}[acmag]=1")
        session.command(f"ac {sweep}")
        if not np.array_equal(np.real(session.vector("frequency")), freq):
            raise ServoError("the two injection runs have different frequencies")
        current = session.vector(f"{voltage_source}#branch")
    return freq, middlebrook(probe, current)


def loop_gain(corner: Corner, broken, found: Break):
    """(frequency, loop gain) of the servo in the broken copy of the netlist."""
    path = instance_path([broken, *((ROOT / level).read_text() for level in LEVELS)], found.subcircuit)
    copy = corner.folder / "servo_broken.spice"
    copy.write_text(broken)
    deck = filter_deck(dataclasses.replace(corner, netlist=copy), "vsrc src 0 dc 0", CODES)
    return injection_runs(deck, corner.folder, path)


def passband_peak(corner: Corner, label="servo closed"):
    """(peak over the passband gain, its frequency) from RFIN to OUT at the bench's codes."""
    plant = Filter(corner)
    try:
        plant.set_codes(*CODES)
        low, high = PEAK_BAND_HZ
        plant.session.command(f"ac dec {PEAK_POINTS_PER_DECADE} {low:.6g} {high:.6g}")
        freq = np.real(plant.session.vector("frequency"))
        gain = 20 * np.log10(np.abs(plant.session.vector("v(out)") / plant.session.vector("v(rfin)")))
        passband_freq, passband = plant.plant(*CODES, measure.PASSBAND_HZ - 1e6, measure.PASSBAND_HZ + 1e6, 3)
        passband_db = measure.gain_at(passband_freq, passband, measure.PASSBAND_HZ)
    finally:
        plant.close()
    peak, where = low_frequency_peak(freq, gain, passband_db)
    print(f"{label}: gain {passband_db:.2f} dB at 947 MHz, largest {passband_db + peak:.2f} dB "
          f"at {where / 1e6:.3g} MHz within 1 to 500 MHz", flush=True)
    return peak, where


def main():
    corner = Corner.from_environment()
    coarse, fcode, qcode = CODES
    print(f"servo at {corner.name}, fixed codes COARSE {coarse}, FCODE {fcode}, QCODE {qcode}", flush=True)
    try:
        broken, found = break_loop(corner.netlist.read_text())
        print(f"loop broken at the gate of {', '.join(found.devices)} on {found.net} in {found.subcircuit}", flush=True)
        freq, loop = loop_gain(corner, broken, found)
        margin = phase_margin(freq, loop)
        closed_peak = sensitivity_peak_db(loop)
        print(f"unity crossing at {margin.crossing_hz / 1e6:.4g} MHz", flush=True)
        peak, where = passband_peak(corner)

        # Repeat the peak with the servo held, which shows what the filter alone gives
        held = corner.folder / "servo_held.spice"
        held.write_text(hold_loop(broken))
        held_peak, _ = passband_peak(dataclasses.replace(corner, netlist=held), label="servo held")
    except (ServoError, spice.SpiceError) as failure:
        print(f"servo bench failed: {failure}", flush=True)
        return 1
    report(servo_pm_deg=margin.phase_deg, servo_gain_db=margin.dc_gain_db,
           servo_crossing_mhz=margin.crossing_hz / 1e6, servo_peak_db=closed_peak, lf_peak_db=peak, lf_peak_mhz=where / 1e6,
           lf_held_peak_db=held_peak)
    return 0


if __name__ == "__main__":
    sys.exit(main())
