"""Series branch of the bank and the gyrator, seen from filt"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice

COMBINED = "sky130A/libs.tech/combined"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = {"nom": ("nom", "typical", "typical"), "high": ("high", "high", "high"), "low": ("low", "low", "low")}


@dataclass(frozen=True)
class Point:
    """A process, passive, supply and temperature point, with an optional mismatch seed."""
    name: str
    process: str = "tt"
    passives: str = "nom"
    vdd: float = 1.8
    temp: float = 27.0
    seed: int = 0


# Locked corners and the crossings that the supply and temperature ranges allow
CORNERS = (Point("tt"), Point("ss_cold", "ss", "high", 1.62, -40), Point("ff_hot", "ff", "low", 1.98, 85))
CROSSINGS = (Point("ss_hot_lowv_high", "ss", "high", 1.62, 85),
             Point("ff_cold_highv_low", "ff", "low", 1.98, -40),
             Point("ff_hot_lowv_low", "ff", "low", 1.62, 85),
             Point("ss_cold_lowv_low", "ss", "low", 1.62, -40),
             Point("ff_hot_highv_high", "ff", "high", 1.98, 85))


def header(point: Point, pdk_root: str) -> str:
    """Model includes for a point, in the form signoff writes them."""
    if point.process not in PROCESSES or point.passives not in PASSIVES:
        raise ValueError(f"unknown point {point}")
    base = f"{pdk_root}/{COMBINED}"
    res, rescap_res, rescap_cap = PASSIVES[point.passives]
    cap = res
    lines = [f"* {point.name}",
             f".param MC_MM_SWITCH={1 if point.seed else 0}",
             ".param MC_PR_SWITCH=0",
             ".param corner_factor=1",
             ".param process_mc_factor=1",
             ".param mismatch_factor=1",
             f".include {base}/continuous/parameters_fet_{point.process}.spice",
             f".include {base}/continuous/parameters_res_{res}.spice",
             f".include {base}/continuous/parameters_cap_{cap}.spice",
             *(f".include {base}/continuous/models_{kind}.spice"
               for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
             f".include {base}/corners/{point.process}.spice",
             f".include {base}/corners/{point.process}/specialized_cells.spice",
             f".include {base}/rescap/res_{rescap_res}__cap_{rescap_cap}.spice",
             f".include {base}/rescap/res_{rescap_res}__cap_{rescap_cap}__lin.spice",
             f".option seed={point.seed or 1}",
             f".temp {point.temp:g}",
             f".param vdd={point.vdd:g}"]
    return "\n".join(lines) + "\n"


def branch_deck(header_text: str, netlists, vdd: float, codes=(0, 16, 8)) -> str:
    """Bias, DACs, bank and gyrator as in the filter, with filt driven by a 1 V AC source."""
    coarse, fcode, qcode = codes
    bits = {"c": [coarse >> k & 1 for k in range(2)], "f": [fcode >> k & 1 for k in range(5)],
            "q": [qcode >> k & 1 for k in range(4)]}
    lines = ["* nandu-notch branch", header_text.rstrip(), *(f'.include "{path}"' for path in netlists),
             f"vdd vdd 0 {vdd:g}",
             "iref vdd iref 10u",
             "rref vdd iref 1meg",
             "xbias vdd 0 iref ib_in ib_buf ib_gyr ib_fdac ib_qdac nandu_bias",
             "xload_in ib_in ib_in 0 0 sky130_fd_pr__nfet_01v8 l=1 w=8",
             "xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 l=1 w=8",
             "xfdac vdd 0 ib_fdac " + " ".join(f"f{k}" for k in range(5)) + " vbias3 nandu_fdac",
             "xqdac vdd 0 ib_qdac " + " ".join(f"q{k}" for k in range(4)) + " vbias4 nandu_qdac",
             "xbank filt n1 c0 c1 0 nandu_bank",
             "xgyrator vdd 0 n1 ib_gyr vbias3 vbias4 nandu_gyrator",
             "cwire_n1 n1 0 6f",
             "vfilt filt 0 dc 0 ac 1"]
    for group, values in bits.items():
        lines += [f"v{group}{k} {group}{k} 0 {vdd * bit:g}" for k, bit in enumerate(values)]
    return "\n".join(lines) + "\n.end\n"


def series_resonance(freq, impedance):
    """(f_s, R_s): where the branch reactance crosses zero going up, and its resistance there.

    A branch whose loss keeps its reactance from reaching zero gives the point
    of least reactance instead, so a missing notch still gives a number.
    """
    reactance = np.imag(impedance)
    rising = np.nonzero((reactance[:-1] < 0) & (reactance[1:] >= 0))[0]
    if not len(rising):
        k = int(np.argmin(np.abs(reactance)))
        if k == 0 or k == len(reactance) - 1:
            raise spice.SpiceError("branch reactance is least at the sweep edge")
        return float(freq[k]), float(np.real(impedance[k]))
    k = rising[0]
    share = -reactance[k] / (reactance[k + 1] - reactance[k])
    fs = freq[k] + share * (freq[k + 1] - freq[k])
    rs = np.real(impedance[k]) + share * (np.real(impedance[k + 1]) - np.real(impedance[k]))
    return float(fs), float(rs)


def set_codes(session, vdd, coarse, fcode, qcode=None):
    """Drive the code sources vc0, vf0, vq0 and the like of a loaded deck; QCODE is left
    as it is when qcode is None."""
    values = {"c": (coarse, 2), "f": (fcode, 5)}
    if qcode is not None:
        values["q"] = (qcode, 4)
    for group, (code, width) in values.items():
        for k in range(width):
            session.command(f"alter v{group}{k} dc={vdd * (code >> k & 1):g}")


def resonance(session, start=600e6, stop=1800e6, points=1201):
    """(f_s, R_s) of the branch deck loaded in session, at its present codes."""
    session.command(f"ac lin {points} {start:.6g} {stop:.6g}")
    freq = np.real(session.vector("frequency"))
    return series_resonance(freq, -1.0 / session.vector("i(vfilt)"))


class Branch:
    """One ngspice session on the branch deck, for f_s and R_s at any codes."""

    def __init__(self, header_text, netlists, vdd, folder: Path, name="branch"):
        self.vdd = vdd
        self.session = spice.Session(branch_deck(header_text, netlists, vdd), folder, name=name)
        self.codes = None

    def set_codes(self, coarse, fcode, qcode):
        set_codes(self.session, self.vdd, coarse, fcode, qcode)
        self.codes = (coarse, fcode, qcode)

    def resonance(self, codes, start=600e6, stop=1800e6, points=1201):
        self.set_codes(*codes)
        return resonance(self.session, start, stop, points)

    def operating_point(self, names):
        """Values of @device[param] or v(node) expressions after an operating point."""
        self.session.command("op")
        printed = self.session.command("print " + " ".join(names))
        return spice.values(printed, names=names)

    def close(self):
        self.session.close()
