"""Behavioural model of the filter: fit, map and check"""

from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from numpy.polynomial import Polynomial

from . import core, measure, spice, trim
from .corner import ROOT, Corner, report, say

MODEL_SOURCE = ROOT / "models" / "nandu_notch.va"
MODEL_OSDI = ROOT / "build" / "model" / "nandu_notch.osdi"
MODEL_NAME = "nandu_notch_model"

# Each fit run is one AC sweep of the extracted core at its ports
FIT_SWEEP = (850e6, 1350e6, 11)
BASE = (0, 16, 8)
FCODE_POINTS = (0, 16, 31)
QCODE_POINTS = (0, 4, 8, 12, 15)
FIT_RUNS = 2 + 3 + (len(FCODE_POINTS) - 1) + (len(QCODE_POINTS) - 1)
# Frequencies are scaled by W0 in the fits, so capacitances become conductances
W0 = 2 * np.pi * 1e9

GYRATOR_ROLES = {"gm6": ("n3", {"vdd", "n1"}), "gm7": ("n1", {"n4", "s7"}), "gm8": ("vbias4", {"n3", "n4"})}


class ModelError(RuntimeError):
    pass


def gyrator_devices(text, prefix="xcore"):
    """{'gm6': [ngspice names], ...}: the fingers of M6, M7 and M8 in the core that text defines,
    flat as extracted (nets xgyrator_n3 and the like) or with its gyrator cell."""
    cells = core.subcircuits(text)
    if core.core_view(text) == "extracted":
        body, path, strip = cells["nandu_core"], prefix, "xgyrator_"
    else:
        if "nandu_gyrator" not in cells:
            raise ModelError("the netlist defines no subcircuit nandu_gyrator")
        body, path, strip = cells["nandu_gyrator"], f"{prefix}.xgyrator", ""

    found = {role: [] for role in GYRATOR_ROLES}
    for words in body.instances:
        model = core.model_of(words)
        if not model.startswith("sky130_fd_pr__nfet") or len(words) < 5:
            continue
        drain, gate, source = (word.lower().removeprefix(strip) for word in words[1:4])
        for role, (gate_net, ends) in GYRATOR_ROLES.items():
            if gate == gate_net and {drain, source} == ends:
                found[role].append(f"m.{path}.{words[0].lower()}.m{model}")
    missing = [role[2:] for role, names in found.items() if not names]
    if missing:
        raise ModelError(f"no device of M{', M'.join(missing)} found in the core")
    return found


@dataclass(frozen=True)
class CorePorts:
    """Where the core's ports and gyrator sit in a loaded deck."""
    filt: str
    n1: str
    prefix: str

    def source(self):
        """The deck line of the current source that drives N1 in the port runs."""
        return f"{PORT_SOURCE} 0 {self.n1} dc 0 ac 0\n"


PORT_SOURCE = "iport"
# The core inside the whole filter, and the core alone on the core's bench
IN_FILTER = CorePorts("xdut.filt", "xdut.n1", "xdut.xcore")
ALONE = CorePorts("filt", "n1", "xcore")


def port_run(plant, ports: CorePorts, devices, codes, drive):
    """(frequencies, node voltages, transconductances) of one AC run at codes, RFIN driven
    through its source or a current driven into N1. plant is a loaded deck with set_codes,
    a session, a run count and the port source; RFIN drives it again afterwards."""
    plant.set_codes(*codes)
    session = plant.session
    if drive == "n1":
        session.command("alter vsrc acmag=0")
        session.command(f"alter {PORT_SOURCE} acmag=1")
    try:
        start, stop, points = FIT_SWEEP
        session.command(f"ac lin {points} {start:.6g} {stop:.6g}")
        plant.runs += 1
    finally:
        if drive == "n1":
            session.command(f"alter {PORT_SOURCE} acmag=0")
            session.command("alter vsrc acmag=1")
    freq = np.real(session.vector("frequency"))
    volts = {"rfin": session.vector("v(rfin)"), "out": session.vector("v(out)"),
             "filt": session.vector(f"v({ports.filt})"), "n1": session.vector(f"v({ports.n1})")}
    # The run's operating point gives each gyrator device's gm, summed over its fingers. ngspice
    # cuts long print commands short, so the fingers are printed a few at a time.
    gms = {}
    for role, names in devices.items():
        keys = [f"@{name}[gm]" for name in names]
        gms[role] = 0.0
        for start in range(0, len(keys), 4):
            group = keys[start:start + 4]
            gms[role] += sum(spice.values(session.command("print " + " ".join(group)), names=group).values())
    return freq, volts, gms


def _solve(rows, right):
    """Least squares of complex rows against right for real unknowns, columns scaled."""
    matrix = np.vstack([rows.real, rows.imag])
    target = np.concatenate([right.real, right.imag])
    scale = np.linalg.norm(matrix, axis=0)
    scale[scale == 0] = 1.0
    solution, *_ = np.linalg.lstsq(matrix / scale, target, rcond=None)
    solution = solution / scale
    error = np.linalg.norm(matrix @ solution - target) / max(np.linalg.norm(target), 1e-30)
    return solution, error


def port_split(rfin_drive, n1_drive):
    """(Y_in, Y_b, Y_g, J) at each frequency from the two drives at one setting.

    FILT and N1 are coupled by the bank alone, which is reciprocal, so the
    filt voltage per ampere into N1 is also the n1 voltage per ampere of J, the
    current that the RFIN drive puts into filt.
    """
    v1a, v2a = rfin_drive["filt"], rfin_drive["n1"]
    z12, z22 = n1_drive["filt"], n1_drive["n1"]
    current = v2a / z12
    z11 = v1a / current
    determinant = z11 * z22 - z12 * z12
    y11, y12, y22 = z22 / determinant, -z12 / determinant, z11 / determinant
    return y11 + y12, -y12, y22 + y12, current


def fit_bank(freq, admittance):
    """(c_n, g_n, r_n) of c_n in series with r_n, beside g_n, fitted to the bank's admittance."""
    x = freq * 2 * np.pi / W0
    rows = np.column_stack([np.ones_like(x), 1j * x, x * x]).astype(complex)
    (g_n, c_hat, rho), _ = _solve(rows, admittance)
    c_n = c_hat / W0
    return c_n, g_n, max(rho / (c_hat * c_hat), 0.0)


def fit_coarse(freq, volts, current, y_in, y_g):
    """Bank and shunts of one COARSE code from one RFIN drive, the input stage and the
    gyrator known: (c_n, g_n, r_n, c_f, g_f, c_sw, g_sw) and the relative residual.
    Every change that the code makes is booked here: the bank from filt to n1, and
    what the switches add at filt and at n1."""
    x = freq * 2 * np.pi / W0
    v1, v2 = volts["filt"], volts["n1"]
    zero = np.zeros_like(v1)
    bank = [v1 - v2, 1j * x * (v1 - v2), x * x * (v1 - v2)]
    filt_rows = np.column_stack([v1, 1j * x * v1, *bank, zero, zero])
    n1_rows = np.column_stack([zero, zero, *(-column for column in bank), v2, 1j * x * v2])
    rows = np.vstack([filt_rows, n1_rows])
    right = np.concatenate([current - y_in * v1, -y_g * v2])
    (g_f, c_f, g_n, c_hat, rho, g_sw, c_sw), error = _solve(rows, right)
    return dict(c_n=c_hat / W0, g_n=g_n, r_n=max(rho / (c_hat * c_hat), 0.0), c_f=c_f / W0, g_f=g_f,
                c_sw=c_sw / W0, g_sw=g_sw), error


def rational(freq, admittance, numerator=3, denominator=2):
    """Coefficients (n, e) of sum n_k x^k / (x^d + sum e_k x^k), x = s / W0, by Levy's linear fit."""
    x = 2j * np.pi * freq / W0
    rows = np.column_stack([x ** k for k in range(numerator + 1)] +
                           [-admittance * x ** k for k in range(denominator)])
    solution, error = _solve(rows, admittance * x ** denominator)
    return solution[:numerator + 1], solution[numerator + 1:], error


def gyrator_admittance(freq, gm6, gm7, gm8, c_1, c_q, c_4, c_n3, g_1, g_3):
    """Admittance into n1 of the gyrator of the model."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    v4 = (s * c_q - gm7) / (gm8 + s * (c_4 + c_q))
    v3 = gm8 * v4 / (s * c_n3 + g_3)
    return gm6 * (1 - v3) + g_1 + s * c_1 + s * c_q * (1 - v4)


def fit_gyrator(freq, admittance, gm6, gm7, gm8, near=None):
    """Capacitances and conductances of the gyrator that reproduce admittance, the gm of M6,
    M7 and M8 given: the third-order fit gives six coefficients, which fix the six values.

    Among the exact solutions the one nearest near (a dict of c_q) is taken, else the one
    with the smallest c_q.
    """
    (n0, n1, n2, n3), (e0, e1), error = rational(freq, admittance)
    poles = np.roots([1.0, e1, e0])
    if np.any(np.abs(np.imag(poles)) > 1e-9 * np.max(np.abs(poles))) or np.any(np.real(poles) >= 0):
        raise ModelError(f"the gyrator's poles {poles * W0 / 2 / np.pi / 1e9} GHz are not two real left-half-plane poles")
    fast, slow = sorted(-np.real(poles), reverse=True)
    k4 = gm8 / fast

    # With q = c_q (scaled): sigma = c_1 + c_q, G = g_1 + gm6, m = 1 / c_n3
    q = Polynomial([0.0, 1.0])
    sigma = n3 + q * q / k4
    big_g = n2 - (fast + slow) * n3 - fast * q * q / k4 - gm7 * q / k4
    m = (n0 - fast * slow * big_g) / (fast * gm6 * gm7)
    balance = (fast + slow) * big_g + fast * slow * sigma + slow * gm7 * q / k4 - q * fast * gm6 * m - n1
    solutions = []
    for root in balance.roots():
        if abs(root.imag) > 1e-9 * max(abs(root), 1e-30):
            continue
        c_q = root.real
        values = dict(c_1=sigma(c_q) - c_q, c_q=c_q, c_4=k4 - c_q, c_n3=1 / m(c_q), g_1=big_g(c_q) - gm6,
                      g_3=slow / m(c_q))
        if min(values["c_1"], values["c_q"], values["c_4"], values["c_n3"]) > 0:
            solutions.append({key: (value / W0 if key.startswith("c_") else value) for key, value in values.items()})
    if not solutions:
        raise ModelError("no gyrator with positive capacitances reproduces the admittance")
    pick = min(solutions, key=lambda values: abs(values["c_q"] - near["c_q"]) if near else values["c_q"])
    return pick, error


def quadratic(xs, ys, x):
    """The parabola through three points, at x."""
    return float(np.polyval(np.polyfit(xs, ys, 2), x))


def local_cubic(xs, ys, x):
    """The cubic through the four points nearest x (from the ones given, in rising order), at x."""
    xs, ys = np.asarray(xs, dtype=float), np.asarray(ys, dtype=float)
    first = int(np.clip(np.searchsorted(xs, x) - 2, 0, len(xs) - 4))
    return float(np.polyval(np.polyfit(xs[first:first + 4], ys[first:first + 4], 3), x))


@dataclass
class Fit:
    """What the port runs gave at one corner, and the model's parameters at any code."""
    stage: dict
    banks: dict
    gyrators: dict
    runs: int
    residuals: dict = field(default_factory=dict)

    def gyrator(self, fcode, qcode):
        """Gyrator values at any code: quadratic along FCODE at the base QCODE, piecewise
        cubic along QCODE at the base FCODE, added. Both DACs are binary with unit cells,
        so their currents step evenly with the code."""
        base = self.gyrators[BASE[1], BASE[2]]
        values = {}
        for key in base:
            along_f = quadratic(FCODE_POINTS, [self.gyrators[f, BASE[2]][key] for f in FCODE_POINTS], fcode)
            along_q = local_cubic(QCODE_POINTS, [self.gyrators[BASE[1], q][key] for q in QCODE_POINTS], qcode)
            values[key] = along_f + along_q - base[key]
        return values

    def parameters(self, coarse, fcode, qcode):
        """Instance parameters of the model at the codes."""
        return {**self.stage, **self.banks[coarse], **self.gyrator(fcode, qcode)}


def fit(plant, text, ports: CorePorts, log=print) -> Fit:
    """Fit the model from FIT_RUNS AC runs of the core at its ports in the loaded deck plant,
    whose netlist text names the gyrator's devices."""
    devices = gyrator_devices(text, ports.prefix)
    first = plant.runs

    def run(codes, drive="rfin"):
        return port_run(plant, ports, devices, codes, drive)

    # Base setting: both drives split the core into its three arms
    freq, rfin_drive, gms = run(BASE)
    _, n1_drive, _ = run(BASE, "n1")
    y_in, y_b, y_g, current = port_split(rfin_drive, n1_drive)
    x = freq * 2 * np.pi / W0
    (g_l, c_hat), input_error = _solve(np.column_stack([np.ones_like(x), 1j * x]).astype(complex), y_in)
    gain_in = float(np.median(np.abs(current / rfin_drive["rfin"])))
    (inverse, tau), buffer_error = _solve(np.column_stack([np.ones_like(x), 1j * x]).astype(complex),
                                          rfin_drive["filt"] / rfin_drive["out"])
    stage = dict(gm_in=gain_in, r_l=1 / g_l, c_p=c_hat / W0, a_buf=1 / inverse, tau_buf=tau / inverse / W0)
    c_n, g_n, r_n = fit_bank(freq, y_b)
    banks = {0: dict(c_n=c_n, g_n=g_n, r_n=r_n, c_f=0.0, g_f=0.0, c_sw=0.0, g_sw=0.0)}
    residuals = {"input stage": input_error, "buffer": buffer_error}
    log(f"input stage: gm {1e3 * gain_in:.2f} mS, R_L {1 / g_l:.1f} ohm, c_p {1e15 * stage['c_p']:.1f} fF; "
        f"buffer {stage['a_buf']:.3f} with a {1e12 * stage['tau_buf']:.1f} ps pole")

    # Gyrator at the base
    gyrators = {}
    values, error = fit_gyrator(freq, y_g, **gms)
    gyrators[BASE[1], BASE[2]] = {**gms, **values}
    residuals[f"gyrator {BASE[1]}/{BASE[2]}"] = error

    # Other COARSE codes: one RFIN drive each, the gyrator at the base known
    for coarse in range(1, 4):
        _, volts, _ = run((coarse, *BASE[1:]))
        banks[coarse], residuals[f"coarse {coarse}"] = fit_coarse(freq, volts, current, y_in, y_g)
    for coarse, bank in banks.items():
        log(f"coarse {coarse}: c_n {1e15 * bank['c_n']:.1f} fF, r_n {bank['r_n']:.2f} ohm, "
            f"g_n {1e6 * bank['g_n']:.1f} uS, at filt {1e15 * bank['c_f']:+.1f} fF, at n1 {1e15 * bank['c_sw']:+.1f} fF")

    # Gyrator along FCODE and QCODE at COARSE 0: the filt to n1 ratio across the known bank
    settings = [(f, BASE[2]) for f in FCODE_POINTS] + [(BASE[1], q) for q in QCODE_POINTS]
    for fcode, qcode in settings:
        if (fcode, qcode) in gyrators:
            continue
        _, volts, gms = run((0, fcode, qcode))
        admittance = y_b * (volts["filt"] - volts["n1"]) / volts["n1"]
        values, error = fit_gyrator(freq, admittance, **gms, near=gyrators[BASE[1], BASE[2]])
        gyrators[fcode, qcode] = {**gms, **values}
        residuals[f"gyrator {fcode}/{qcode}"] = error
    for (fcode, qcode), values in sorted(gyrators.items()):
        log(f"gyrator at fcode {fcode} qcode {qcode}: gm6 {1e3 * values['gm6']:.2f}, gm7 {1e3 * values['gm7']:.2f}, "
            f"gm8 {1e3 * values['gm8']:.2f} mS, c_1 {1e15 * values['c_1']:.1f}, c_q {1e15 * values['c_q']:.1f}, "
            f"c_4 {1e15 * values['c_4']:.1f}, c_n3 {1e15 * values['c_n3']:.1f} fF, g_1 {1e3 * values['g_1']:.3f} mS, "
            f"g_3 {1e6 * values['g_3']:.1f} uS")
    runs = plant.runs - first
    worst = max(residuals, key=residuals.get)
    log(f"model fitted from {runs} AC runs of the core; largest relative residual {residuals[worst]:.1e} ({worst})")
    return Fit(stage, banks, gyrators, runs, residuals)


# Model sweeps: the wide one finds each notch; the image and passband ones give the
# rejection, also with the model's frequencies scaled by the transistor runs
MAP_SWEEPS = {"wide": trim.WIDE_SWEEP, "image": (1040e6, 1140e6, 401), "passband": (915e6, 980e6, 131)}
INSTANCE_KEYS = ("gm_in", "r_l", "c_p", "c_n", "r_n", "g_n", "c_f", "g_f", "c_sw", "g_sw", "gm6", "gm7", "gm8",
                 "c_1", "c_q", "c_4", "c_n3", "g_1", "g_3", "a_buf", "tau_buf")


def model_osdi():
    if not MODEL_OSDI.is_file():
        raise ModelError(f"{MODEL_OSDI} is missing; run make model")
    return MODEL_OSDI


def model_deck(fit: Fit, codes, sweeps, node="out"):
    """A deck of one model instance for each code, driven from one source, that writes
    each sweep of sweeps {name: (start, stop, points)} to name.raw."""
    # ngspice takes a limited number of words a command, so the vectors are saved in groups
    vectors = [f"v({node}{index})" for index in range(len(codes))]
    lines = ["* nandu-notch model", ".control", f"pre_osdi {model_osdi()}"]
    lines += [f"save {' '.join(vectors[start:start + 100])}" for start in range(0, len(vectors), 100)]
    for name, (start, stop, points) in sweeps.items():
        # Only the saved vectors are written
        lines += [f"ac lin {points} {start:.6g} {stop:.6g}", "set filetype=binary", f"write {name}.raw"]
    lines += [".endc", f".model notch {MODEL_NAME}", "vsrc rfin 0 dc 0 ac 1"]
    for index, codes_here in enumerate(codes):
        values = fit.parameters(*codes_here)
        settings = " ".join(f"{key}={values[key]:.9g}" for key in INSTANCE_KEYS)
        lines.append(f"n{index} rfin filt{index} out{index} notch {settings}")
    return "\n".join(lines) + "\n.end\n"


def simulate(fit: Fit, codes, folder: Path, sweeps=None, node="out", name="model"):
    """{sweep: (freq, {code: gain_db})} of the model at every code, in one batch run."""
    sweeps = sweeps or MAP_SWEEPS
    codes = list(codes)
    folder = Path(folder)
    spice.run(model_deck(fit, codes, sweeps, node), folder, name=name)
    result = {}
    for sweep in sweeps:
        table = spice.read_raw(folder / f"{sweep}.raw", [f"v({node}{index})" for index in range(len(codes))])
        result[sweep] = (table["frequency"], {code: 20 * np.log10(np.abs(table[f"v({node}{index})"]))
                                              for index, code in enumerate(codes)})
    return result


ALL_CODES = tuple((coarse, fcode, qcode) for coarse in trim.COARSE_CODES
                  for fcode in range(trim.FCODE_MAX + 1) for qcode in range(trim.QCODE_MAX + 1))


@dataclass
class ModelMap:
    """The model's notch, depth and image response at every code."""
    centres: dict
    depths: dict
    image: tuple
    passband: tuple

    @classmethod
    def run(cls, fit: Fit, folder: Path, codes=ALL_CODES, node="out"):
        swept = simulate(fit, codes, folder, node=node)
        wide_freq, wide = swept["wide"]
        centres, depths = {}, {}
        for code, gain in wide.items():
            try:
                centre, least = measure.notch(wide_freq, gain)
            except measure.NoNotch:
                centre, least = None, None
            centres[code] = centre
            depths[code] = None if centre is None else measure.gain_at(wide_freq, gain, measure.PASSBAND_HZ) - least
        return cls(centres, depths, swept["image"], swept["passband"])

    def rejection(self, code, scale=1.0, target=trim.TARGET_HZ):
        """Rejection at target with the model's frequencies scaled by scale."""
        (passband_freq, passband), (image_freq, image) = self.passband, self.image
        freq = scale * np.concatenate([passband_freq, image_freq])
        return measure.rejection_db(freq, np.concatenate([passband[code], image[code]]),
                                    window=(target - trim.WINDOW_HALF, target + trim.WINDOW_HALF))


def fitted(plant, text, ports: CorePorts, folder: Path, node="out", log=say):
    """The model fitted at the ports of the loaded deck plant, and its map of every code."""
    result = fit(plant, text, ports, log=log)
    return result, ModelMap.run(result, Path(folder) / "model", node=node)


# Codes compared beyond the trim's own: every COARSE code at three FCODEs between those
# of the fit, at the QCODE of its deepest notch on the model, and once more at the middle
# FCODE with the QCODE furthest from it that still keeps a notch this deep
COMPARE_FCODES = (4, 12, 24)
COMPARE_DEPTH_DB = 25.0


def comparison_codes(model_map: ModelMap):
    """The spread of codes held against the transistors, from the model's map alone."""
    picked = []
    for coarse in trim.COARSE_CODES:
        deep = {}
        for fcode in COMPARE_FCODES:
            notched = [(model_map.depths[coarse, fcode, q], q) for q in range(trim.QCODE_MAX + 1)
                       if model_map.depths[coarse, fcode, q] is not None]
            if notched:
                deep[fcode] = max(notched)[1]
                picked.append((coarse, fcode, deep[fcode]))
        middle = COMPARE_FCODES[1]
        if middle in deep:
            others = [q for q in range(trim.QCODE_MAX + 1)
                      if (model_map.depths[coarse, middle, q] or 0) >= COMPARE_DEPTH_DB]
            if others:
                far = max(others, key=lambda q: (abs(q - deep[middle]), q))
                if far != deep[middle]:
                    picked.append((coarse, middle, far))
    return picked


def bench_model(corner: Corner):
    """The model against the transistors of the whole filter at the trim's codes and a spread of others."""
    from .bench import Filter

    plant = Filter(corner, extra=IN_FILTER.source())
    transistor = {}
    try:
        fitted_model, model_map = fitted(plant, corner.netlist.read_text(), IN_FILTER, corner.folder)

        # The trim's own runs measure the notch at the codes it tries
        try:
            result = trim.search(model_map, lambda codes: plant.plant(*codes, *trim.REFINE_SWEEP), log=say)
            say(f"trim picks coarse {result.coarse} fcode {result.fcode} qcode {result.qcode}")
            measured = result.measured
        except trim.TrimError as error:
            say(f"the trim search gave no codes: {error}")
            measured = error.measured
        transistor.update({codes: found.centre_hz for codes, found in measured.items() if found.centre_hz is not None})

        for codes in comparison_codes(model_map):
            if codes in transistor:
                continue
            centre = trim.locate(lambda *band: plant.plant(*codes, *band), model_map.centres[codes])
            if centre is None:
                raise ModelError(f"the filter shows no notch at coarse {codes[0]} fcode {codes[1]} qcode {codes[2]}, "
                                 f"where the model has one at {model_map.centres[codes] / 1e6:.2f} MHz")
            transistor[codes] = centre
    finally:
        plant.close()

    errors = {}
    for codes, centre in sorted(transistor.items()):
        errors[codes] = 100 * (model_map.centres[codes] - centre) / centre
        say(f"coarse {codes[0]} fcode {codes[1]} qcode {codes[2]}: transistors {centre / 1e6:.2f} MHz, "
            f"model {model_map.centres[codes] / 1e6:.2f} MHz, {errors[codes]:+.3f} %")
    covered = {codes[0] for codes in errors}
    if covered != set(trim.COARSE_CODES):
        raise ModelError(f"codes were compared at COARSE {sorted(covered)} only")
    worst = max(errors, key=lambda codes: abs(errors[codes]))
    say(f"{len(errors)} codes compared; largest error at coarse {worst[0]} fcode {worst[1]} qcode {worst[2]}")
    report(centre_error_pct=abs(errors[worst]), compared_codes=len(errors), fit_runs=fitted_model.runs)


def bench_map(corner: Corner):
    """Every code on the model, written to map.csv in the run folder."""
    from .bench import Filter

    plant = Filter(corner, extra=IN_FILTER.source())
    try:
        fitted_model, model_map = fitted(plant, corner.netlist.read_text(), IN_FILTER, corner.folder)
    finally:
        plant.close()
    lines = ["coarse,fcode,qcode,centre_mhz,depth_db"]
    for codes in ALL_CODES:
        centre = model_map.centres[codes]
        values = ("none", "none") if centre is None else (f"{centre / 1e6:.3f}", f"{model_map.depths[codes]:.2f}")
        lines.append(",".join([*(str(code) for code in codes), *values]))
    (corner.folder / "map.csv").write_text("\n".join(lines) + "\n")
    notched = [codes for codes in ALL_CODES if model_map.centres[codes] is not None]
    centres = [model_map.centres[codes] / 1e6 for codes in notched]
    say(f"{len(notched)} of {len(ALL_CODES)} codes show a notch on the model, from {min(centres):.1f} "
        f"to {max(centres):.1f} MHz")
    report(notched_codes=len(notched), fit_runs=fitted_model.runs)


BENCHES = {"check": bench_model, "map": bench_map}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m nandu.model {{{','.join(BENCHES)}}}")
    corner = Corner.from_environment()
    say(f"model {argv[0]} at {corner.name}")
    try:
        BENCHES[argv[0]](corner)
    except (ModelError, core.CoreError, spice.SpiceError) as error:
        say(f"model {argv[0]} at {corner.name} failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
