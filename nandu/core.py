"""Core testbench"""

from __future__ import annotations

import re
import sys
from dataclasses import dataclass

import numpy as np

from . import spice, trim
from .corner import ROOT, SOURCE_OHMS, Corner, report, say

BIAS_AMPS = 20e-6
IREF_AMPS = 10e-6
IREF_OHMS = 1e6
NETLISTS = ROOT / "build/netlist"
PASSES = 3
BIAS_PINS = ("ib_in", "ib_gyr", "ib_buf")
MIDDLE_CODES = (0, 16, 8)
# VBIAS4 lies 0.85 to 0.95 V above VSS over the corners; the first Q DAC run holds its output there
QDAC_START_VOLTS = 0.9
CORE_CHILDREN = ("nandu_input", "nandu_bank", "nandu_gyrator")
MOS_MODEL = re.compile(r"^sky130_fd_pr__([np])fet_")


class CoreError(RuntimeError):
    pass


@dataclass
class Subcircuit:
    ports: list[str]
    instances: list[list[str]]


def subcircuits(text):
    """Every .subckt of a netlist text by lower-case name, with its instance lines split into words."""
    found, current = {}, None
    logical = []
    for line in text.splitlines():
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:]
        else:
            logical.append(line)
    for line in logical:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = Subcircuit([word for word in words[2:] if "=" not in word], [])
            found[words[1].lower()] = current
        elif keyword.startswith(".ends"):
            current = None
        elif current is not None and not keyword.startswith("."):
            current.instances.append(words)
    return found


def model_of(words):
    """The model or subcircuit of an instance line: the last word before its first parameter."""
    plain = words[:next((k for k, word in enumerate(words) if "=" in word), len(words))]
    return plain[-1].lower()


def core_view(text):
    """'schematic' or 'extracted' for the nandu_core that text defines; raises when the core is missing."""
    cells = subcircuits(text)
    if "nandu_core" not in cells:
        raise CoreError("the netlist defines no subcircuit nandu_core")
    used = {model_of(words) for words in cells["nandu_core"].instances if words[0][0] in "xX"}
    if not used & set(CORE_CHILDREN):
        return "extracted"
    missing = [child for child in CORE_CHILDREN if child not in used or child not in cells]
    if missing:
        raise CoreError(f"the hierarchical nandu_core lacks {', '.join(missing)}")
    return "schematic"


@dataclass
class Dac:
    amps: tuple[float, ...]
    sources: bool

    def current(self, code):
        """Output current in A at code."""
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
            raise ValueError(f"code {code!r} is not an integer")
        if not 0 <= code < len(self.amps):
            raise ValueError(f"code {code} lies outside 0 to {len(self.amps) - 1}")
        return self.amps[code]

    def describe(self, code_name):
        step = (self.amps[-1] - self.amps[0]) / (len(self.amps) - 1)
        return f"{1e6 * self.amps[0]:.2f} uA + {code_name} x {1e6 * step:.3f} uA"


def _parameter(words, key, default=None):
    for word in words:
        name, _, value = word.partition("=")
        if name.lower() == key and value:
            try:
                return float(value)
            except ValueError:
                raise CoreError(f"{words[0]}: {key}={value} is not a plain number") from None
    if default is None:
        raise CoreError(f"{words[0]} has no {key}")
    return default


def read_dac(text, cell, code_prefix, reference_amps=BIAS_AMPS):
    """Design output of a binary current DAC cell, from its device widths.

    The reference enters IB into a diode master. Every other NMOS gated by IB is
    a unit: its source is either VSS (the base current) or a switch gated by
    code_prefix<k> (bit k). The units sum on one node, which is either IOUT (a
    sink) or a PMOS diode mirrored onto IOUT (a source).
    """
    cells = subcircuits(text)
    if cell.lower() not in cells:
        raise CoreError(f"no subcircuit {cell} in the DAC netlist")
    devices = []
    for words in cells[cell.lower()].instances:
        match = MOS_MODEL.match(model_of(words))
        if match and len(words) >= 6:
            drain, gate, source = (node.lower() for node in words[1:4])
            width = _parameter(words, "w") * _parameter(words, "m", 1.0)
            devices.append((words[0], match.group(1), drain, gate, source, width))

    # Find the master and the code switches
    masters = [d for d in devices if d[1] == "n" and d[2] == d[3] == "ib"]
    if len(masters) != 1:
        raise CoreError(f"{cell}: expected one NMOS diode on IB, found {len(masters)}")
    master_width = masters[0][5]
    pattern = re.compile(rf"^{code_prefix.lower()}(\d+)$")
    switches = {d[2]: int(pattern.match(d[3]).group(1)) for d in devices if d[1] == "n" and pattern.match(d[3])}
    if not switches:
        raise CoreError(f"{cell}: no switch is gated by a {code_prefix} pin")

    # A cell whose units hang on a master of its own sets its full scale itself
    if not any(d[1] == "n" and d[3] == "ib" and d[2] != "ib" for d in devices):
        raise CoreError(f"{cell}: no unit is gated by IB, so its widths do not give its currents")

    # Sort the units into base and bits
    base_width, bit_widths, summing = 0.0, {}, set()
    for name, kind, drain, gate, source, width in devices:
        if kind != "n" or gate != "ib" or drain == "ib":
            continue
        summing.add(drain)
        if source in switches:
            bit = switches[source]
            bit_widths[bit] = bit_widths.get(bit, 0.0) + width
        elif source == "vss":
            base_width += width
        else:
            raise CoreError(f"{cell}: unit {name} has its source on {source}, neither VSS nor a switch")
    if sorted(bit_widths) != list(range(len(bit_widths))) or not bit_widths:
        raise CoreError(f"{cell}: bits {sorted(bit_widths)} are not 0 to n-1")
    if len(summing) != 1:
        raise CoreError(f"{cell}: the units drain onto {sorted(summing)}, not one node")
    (node,) = summing

    # Follow the summing node to IOUT
    if node == "iout":
        ratio, sources = 1.0, False
    else:
        diodes = [d for d in devices if d[1] == "p" and d[2] == d[3] == node]
        outputs = [d for d in devices if d[1] == "p" and d[3] == node and d[2] == "iout"]
        if len(diodes) != 1 or len(outputs) != 1:
            raise CoreError(f"{cell}: {node} reaches IOUT through no single PMOS mirror")
        ratio, sources = outputs[0][5] / diodes[0][5], True

    scale = reference_amps * ratio / master_width
    amps = [scale * (base_width + sum(bit_widths[bit] for bit in bit_widths if code >> bit & 1))
            for code in range(1 << len(bit_widths))]
    return Dac(tuple(amps), sources)


def _cell_text(text):
    return "\n".join(line for line in text.splitlines() if line.strip().lower() != ".end")


def dac_deck(corner: Corner, text, cell, code_prefix, hold_volts, reference_amps=BIAS_AMPS):
    """One copy of the DAC cell at every code, each fed the reference and with its output held at hold_volts.

    Returns the deck and the number of codes.
    """
    cells = subcircuits(text)
    if cell.lower() not in cells:
        raise CoreError(f"no subcircuit {cell} in the DAC netlist")
    ports = [port.lower() for port in cells[cell.lower()].ports]
    pattern = re.compile(rf"^{code_prefix.lower()}(\d+)$")
    bits = sum(1 for port in ports if pattern.match(port))
    if not bits:
        raise CoreError(f"{cell} has no {code_prefix} port")
    lines = [f"* nandu-notch {cell} output at every code, {corner.name}",
             f'.include "{corner.header}"',
             _cell_text(text),
             f"vdd vdd 0 {corner.vdd}"]
    fixed = {"vdd": "vdd", "vss": "0"}
    for code in range(1 << bits):
        nodes = []
        for port in ports:
            bit = pattern.match(port)
            if bit:
                nodes.append("vdd" if code >> int(bit.group(1)) & 1 else "0")
            elif port in fixed or port in ("ib", "iout"):
                nodes.append(fixed.get(port, f"{port}{code}"))
            else:
                raise CoreError(f"{cell}: port {port} is not known to the bench")
        lines += [f"iref{code} vdd ib{code} {reference_amps:.6g}",
                  f"x{code} {' '.join(nodes)} {cell}",
                  f"vout{code} iout{code} 0 {hold_volts:.6g}"]
    probes = " ".join(f"i(vout{code})" for code in range(1 << bits))
    lines += [".control", "op", f"print {probes} v(ib0)", ".endc", ".end"]
    return "\n".join(lines) + "\n", 1 << bits


def dac_amps(log, codes, sources):
    """(Dac, reference pin voltage) from a log of dac_deck: current out of IOUT when it sources, into it when it sinks."""
    names = [f"i(vout{code})" for code in range(codes)]
    printed = spice.values(log, names + ["v(ib0)"])
    # A sourced current enters the holding source at its positive node, which reads positive
    amps = tuple(printed[name] if sources else -printed[name] for name in names)
    if min(amps) < -1e-9:
        raise CoreError(f"the DAC {'sinks' if sources else 'sources'} {1e6 * -min(amps):.3f} uA at some code")
    return Dac(amps, sources), printed["v(ib0)"]


def bias_deck(corner: Corner, text, hold_volts):
    """The bias cell fed IREF as the filter bench feeds it, with every output held at its voltage in hold_volts."""
    cells = subcircuits(text)
    if "nandu_bias" not in cells:
        raise CoreError("no subcircuit nandu_bias in the bias netlist")
    ports = [port.lower() for port in cells["nandu_bias"].ports]
    outputs = [port for port in ports if port not in ("vdd", "vss", "iref")]
    if sorted(outputs) != sorted(hold_volts):
        raise CoreError(f"nandu_bias has the outputs {', '.join(outputs)}, the bench holds {', '.join(hold_volts)}")
    nodes = ["0" if port == "vss" else port for port in ports]
    lines = [f"* nandu-notch bias outputs, {corner.name}",
             f'.include "{corner.header}"',
             _cell_text(text),
             f"vdd vdd 0 {corner.vdd}",
             f"iref vdd iref {IREF_AMPS:g}",
             f"rref vdd iref {IREF_OHMS:g}",
             f"xbias {' '.join(nodes)} nandu_bias",
             *(f"v{port} {port} 0 {hold_volts[port]:.6g}" for port in outputs),
             ".control", "op", "print " + " ".join(f"i(v{port})" for port in outputs), ".endc", ".end"]
    return "\n".join(lines) + "\n", outputs


def bias_amps(log, outputs):
    """Current out of each bias output, from a log of bias_deck."""
    printed = spice.values(log, [f"i(v{port})" for port in outputs])
    amps = {port: printed[f"i(v{port})"] for port in outputs}
    weak = [port for port, value in amps.items() if value < 0.5 * BIAS_AMPS]
    if weak:
        raise CoreError(f"the bias cell gives {', '.join(f'{1e6 * amps[port]:.2f} uA on {port}' for port in weak)}")
    return amps


def netlist(cell):
    path = NETLISTS / f"{cell}.spice"
    if not path.is_file():
        raise CoreError(f"{path} is missing; run make netlists")
    return path.read_text()


def design_dacs(corner: Corner):
    """The frequency DAC at its width ratios and the Q DAC from a run of its cell.

    The Q DAC's master takes the current of its own Vbe / R generator, not IB, so its
    currents come from a run at this corner, fed BIAS_AMPS with its output held at
    QDAC_START_VOLTS; stand_ins then runs it again at the core's own VBIAS4.
    """
    fdac = read_dac(netlist("nandu_fdac"), "nandu_fdac", "FCODE")
    qdac, _ = measured_dac(corner, "nandu_qdac", "QCODE", QDAC_START_VOLTS, BIAS_AMPS, sources=False)
    if not fdac.sources or qdac.sources:
        raise CoreError("the frequency DAC must source into VBIAS3 and the Q DAC sink from VBIAS4")
    if len(fdac.amps) != trim.FCODE_MAX + 1 or len(qdac.amps) != trim.QCODE_MAX + 1:
        raise CoreError("the DAC cells do not match the FCODE and QCODE ranges of the trim")
    return fdac, qdac


def measured_dac(corner: Corner, cell, code_prefix, hold_volts, reference_amps, sources):
    deck, codes = dac_deck(corner, netlist(cell), cell, code_prefix, hold_volts, reference_amps)
    return dac_amps(spice.run(deck, corner.folder, name=cell), codes, sources)


def measured_bias(corner: Corner, hold_volts):
    deck, outputs = bias_deck(corner, netlist("nandu_bias"), hold_volts)
    return bias_amps(spice.run(deck, corner.folder, name="nandu_bias"), outputs)


def core_deck(corner: Corner, fdac: Dac, qdac: Dac, codes=MIDDLE_CODES, buffer="", extra=""):
    """The core deck; buffer is the text of the buffer's netlist when the signoff netlist lacks it,
    extra holds more deck lines."""
    coarse, fcode, qcode = codes
    lines = [f"* nandu-notch core {corner.name}",
             f'.include "{corner.header}"',
             f'.include "{corner.netlist}"',
             _cell_text(buffer),
             f"vdd vdd 0 {corner.vdd}",
             "vsrc src 0 dc 0 ac 1",
             f"rsrc src rfin {SOURCE_OHMS:g}",
             "xcore vdd 0 rfin filt n1 coarse0 coarse1 ib_in ib_gyr vbias3 vbias4 nandu_core",
             "xbuffer vdd 0 filt out ib_buf nandu_buffer",
             "rload out 0 1k",
             "cload out 0 250f",
             *(f"i{pin} vdd {pin} {BIAS_AMPS:g}" for pin in BIAS_PINS),
             f"ifdac vdd vbias3 {fdac.current(fcode):.6g}",
             f"iqdac vbias4 0 {qdac.current(qcode):.6g}",
             f"vcoarse0 coarse0 0 dc {corner.vdd * (coarse & 1):g}",
             f"vcoarse1 coarse1 0 dc {corner.vdd * (coarse >> 1 & 1):g}"]
    return "\n".join(lines) + "\n" + extra + ".end\n"


class Core:
    """One loaded ngspice holding the core, with the bias and DAC stand-ins altered between runs."""

    def __init__(self, corner: Corner, fdac: Dac, qdac: Dac, buffer="", extra=""):
        self.corner, self.fdac, self.qdac = corner, fdac, qdac
        self.bias = {pin: BIAS_AMPS for pin in BIAS_PINS}
        self.session = spice.Session(core_deck(corner, fdac, qdac, buffer=buffer, extra=extra), corner.folder, name="core")
        self.settings = {}
        self.runs = 0

    def set_codes(self, coarse, fcode, qcode):
        wanted = {"vcoarse0": self.corner.vdd * (coarse & 1),
                  "vcoarse1": self.corner.vdd * (coarse >> 1 & 1),
                  "ifdac": self.fdac.current(fcode),
                  "iqdac": self.qdac.current(qcode),
                  **{f"i{pin}": amps for pin, amps in self.bias.items()}}
        for source, value in wanted.items():
            if self.settings.get(source) != value:
                self.session.command(f"alter {source} dc={value:.9g}")
        self.settings = wanted

    def volts(self, coarse, fcode, qcode, nodes):
        """Node voltages at the operating point of these codes."""
        self.set_codes(coarse, fcode, qcode)
        self.session.command("op")
        found = {node: float(np.real(self.session.vector(f"v({node})")[0])) for node in nodes}
        outside = [node for node, volts in found.items() if not 0 < volts < self.corner.vdd]
        if outside:
            raise CoreError(", ".join(f"{node} sits at {found[node]:.3f} V" for node in outside) +
                            f" in the core at coarse {coarse} fcode {fcode} qcode {qcode}, outside the supply")
        return found

    def plant(self, coarse, fcode, qcode, start, stop, points):
        self.set_codes(coarse, fcode, qcode)
        self.session.command(f"ac lin {points} {start:.6g} {stop:.6g}")
        self.runs += 1
        freq = np.real(self.session.vector("frequency"))
        gain = self.session.vector("v(filt)") / self.session.vector("v(rfin)")
        return freq, 20 * np.log10(np.abs(gain))

    def close(self):
        self.session.close()


def stand_ins(corner: Corner, plant: Core):
    """Set the bench sources to what the bias and DAC cells give at this corner, fed and loaded as in the core.

    The first pass starts from the design currents. Each DAC output moves with VBIAS3 or
    VBIAS4, which the previous pass set, so a few passes settle them to well under an LSB.
    """
    nodes = ("vbias3", "vbias4", *BIAS_PINS)
    references = {"ib_fdac": None, "ib_qdac": None}
    for _ in range(PASSES):
        volts = plant.volts(*MIDDLE_CODES, nodes)
        # The DAC references sit at the core's own diode voltage until a DAC run has measured theirs
        hold = {pin: volts[pin] for pin in BIAS_PINS}
        hold.update({pin: value if value is not None else volts["ib_gyr"] for pin, value in references.items()})
        bias = measured_bias(corner, hold)
        plant.fdac, references["ib_fdac"] = measured_dac(corner, "nandu_fdac", "FCODE", volts["vbias3"],
                                                          bias["ib_fdac"], sources=True)
        plant.qdac, references["ib_qdac"] = measured_dac(corner, "nandu_qdac", "QCODE", volts["vbias4"],
                                                          bias["ib_qdac"], sources=False)
        plant.bias = {pin: bias[pin] for pin in BIAS_PINS}
    return bias, volts, plant.volts(*MIDDLE_CODES, nodes)


def bench_core(corner: Corner):
    text = corner.netlist.read_text()
    view = core_view(text)
    # Load filt with the buffer's schematic unless the signoff netlist brings one
    if "nandu_buffer" in subcircuits(text):
        buffer, where = "", "the signoff netlist"
    else:
        buffer, where = netlist("nandu_buffer"), f"{NETLISTS.relative_to(ROOT)}/nandu_buffer.spice"
        if "nandu_buffer" not in subcircuits(buffer):
            raise CoreError(f"{where} defines no subcircuit nandu_buffer")
    say(f"core at {corner.name}: nandu_core from the {view} netlist, loaded by nandu_buffer from {where}")
    # The model imports this module for its netlist readers
    from . import model

    design = design_dacs(corner)
    plant = Core(corner, *design, buffer=buffer, extra=model.ALONE.source())
    try:
        bias, held, settled = stand_ins(corner, plant)

        # State the stand-ins
        say("Ideal bench current sources stand in for the bias block and the DACs, which are not part of the core.")
        say(f"They carry what nandu_bias, nandu_fdac and nandu_qdac give at {corner.name}, with IREF "
            f"{1e6 * IREF_AMPS:g} uA and {IREF_OHMS / 1e6:g} Mohm, each output held at the core's pin voltage:")
        for pin in BIAS_PINS:
            say(f"  {1e6 * bias[pin]:.3f} uA into {pin.upper()} (design {1e6 * BIAS_AMPS:g} uA)")
        say(f"  {plant.fdac.describe('FCODE')} from VDD into VBIAS3, fed {1e6 * bias['ib_fdac']:.3f} uA "
            f"(the widths give {design[0].describe('FCODE')} at {1e6 * BIAS_AMPS:g} uA)")
        say(f"  {plant.qdac.describe('QCODE')} from VBIAS4 to VSS, fed {1e6 * bias['ib_qdac']:.3f} uA "
            f"(the cell gives {design[1].describe('QCODE')} fed {1e6 * BIAS_AMPS:g} uA with its output "
            f"at {QDAC_START_VOLTS:g} V)")
        shifts = ", ".join(f"{pin.upper()} {1e3 * (settled[pin] - held[pin]):+.1f} mV" for pin in settled)
        say(f"  Pin voltages at FCODE {MIDDLE_CODES[1]}, QCODE {MIDDLE_CODES[2]} moved by {shifts} after the last pass")

        # Fit the model at the core's ports, map it and refine on the core, in the same session
        fitted_model, model_map = model.fitted(plant, text, model.ALONE, corner.folder, node="filt", log=say)
        result = trim.search(model_map, lambda codes: plant.plant(*codes, *trim.REFINE_SWEEP), log=say)
    finally:
        plant.close()
    say(f"codes: coarse {result.coarse} fcode {result.fcode} qcode {result.qcode}, "
        f"notch {result.centre_hz / 1e6:.3f} MHz; model fitted from {fitted_model.runs} AC runs of the core, "
        f"refined with {result.runs}")
    report(rejection_db=result.rejection_db, notch_mhz=result.centre_hz / 1e6, gain_db=result.gain_db,
           depth_db=result.depth_db, coarse_code=result.coarse, fcode_code=result.fcode, qcode_code=result.qcode,
           fdac_ua=1e6 * plant.fdac.current(result.fcode), qdac_ua=1e6 * plant.qdac.current(result.qcode),
           model_rejection_db=result.predicted_db, transistor_runs=result.runs, ac_runs=plant.runs)


def main():
    from .model import ModelError

    corner = Corner.from_environment()
    try:
        bench_core(corner)
    except (CoreError, ModelError, trim.TrimError, spice.SpiceError) as error:
        say(f"core at {corner.name} failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
