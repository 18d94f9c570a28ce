"""Trim search for the notch codes: the model's map, refined on transistors"""

from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

import numpy as np

from .measure import PASSBAND_HZ, NoNotch, gain_at, notch, rejection_db

COARSE_CODES = range(4)
FCODE_MAX = 31
QCODE_MAX = 15
TARGET_HZ = 1089e6
WINDOW_HALF = 0.1e6

# Sweeps as (start, stop, points)
WIDE_SWEEP = (850e6, 1350e6, 501)
# Half width of the narrow sweep that is tried before the wide one; a notch is
# located only 20 MHz or more inside a sweep's ends, so a guess within 20 MHz is found
NARROW_HALF = 40e6
# One transistor run of the search: 947 MHz, the image window on its own points, and
# a notch up to 26 MHz either side of the image
REFINE_SWEEP = (945e6, 1135e6, 1901)
TRANSISTOR_RUNS = 5
# Codes whose model notch lies this close to the target are the candidates
REACH = 0.03
# A transistor notch this far from the model's at the same codes ends the search
CONTRADICTION = 0.02
# Once a run reaches 5 dB above the rejection row and the corrected model's best codes
# are measured, the search stops; below it, the rest of the runs go to the next codes
ENOUGH_DB = 35.0


def narrow_sweep(guess):
    """(start, stop, points) of NARROW_HALF either side of guess, on the wide sweep's
    own points and inside it.

    The notch found there is the one the wide sweep finds, from the same points,
    as long as the filter has one notch in the wide sweep; a narrow sweep with no
    notch in it says nothing, and the wide sweep follows.
    """
    start, stop, points = WIDE_SWEEP
    step = (stop - start) / (points - 1)
    half = int(round(NARROW_HALF / step))
    first = int(np.clip(round((guess - start) / step) - half, 0, points - 1 - 2 * half))
    return start + first * step, start + (first + 2 * half) * step, 2 * half + 1


def locate(sweep, guess, **options):
    """Notch centre from sweep(start, stop, points) -> (freq, gain_db), or None: from the
    narrow sweep around guess when it shows the notch, else from the wide sweep.
    options go to measure.notch (depth)."""
    bands = ([narrow_sweep(guess)] if guess is not None else []) + [WIDE_SWEEP]
    for band in bands:
        try:
            return notch(*sweep(*band), **options)[0]
        except NoNotch:
            continue
    return None


class TrimError(RuntimeError):
    """The search found no codes; measured holds what its transistor runs showed."""

    def __init__(self, message, measured=None):
        super().__init__(message)
        self.measured = measured or {}


@dataclass
class Measurement:
    """What one transistor run shows at its codes; centre and depth are None without a notch."""
    codes: tuple
    centre_hz: float | None
    rejection_db: float
    gain_db: float
    depth_db: float | None


def measurement(codes, freq, gain_db, target=TARGET_HZ) -> Measurement:
    """The figures of one REFINE_SWEEP run."""
    rejection = rejection_db(freq, gain_db, window=(target - WINDOW_HALF, target + WINDOW_HALF))
    passband = gain_at(freq, gain_db, PASSBAND_HZ)
    try:
        centre, least = notch(freq, gain_db)
    except NoNotch:
        centre, least = None, None
    return Measurement(tuple(codes), centre, rejection, passband, None if least is None else passband - least)


@dataclass
class TrimResult:
    coarse: int
    fcode: int
    qcode: int
    centre_hz: float
    rejection_db: float
    gain_db: float
    depth_db: float
    runs: int
    predicted_db: float
    corrected_db: float
    measured: dict


def _distance(one, other):
    """How far apart two codes are for the model's errors: COARSE first, then QCODE and FCODE."""
    return 100 * abs(one[0] - other[0]) + 2 * abs(one[2] - other[2]) + abs(one[1] - other[1])


def search(model_map, run: Callable[[tuple], tuple], target: float = TARGET_HZ, runs: int = TRANSISTOR_RUNS,
           log: Callable[[str], None] = print) -> TrimResult:
    """Codes of the largest rejection at target, from the model's map and at most runs
    transistor runs.

    model_map has centres {codes: Hz or None} and rejection(codes, scale), the model's
    rejection with its frequencies scaled. run(codes) returns (freq, gain_db) of a
    REFINE_SWEEP. Each run measures the notch at the codes the model ranks best, and
    scales the model's frequencies near those codes by what it measured, so that the
    next pick comes from the corrected model. The search stops when the corrected
    model's best codes have been measured and a run has reached ENOUGH_DB, or after
    runs runs.
    """
    candidates = [codes for codes, centre in model_map.centres.items()
                  if centre is not None and abs(centre / target - 1) <= REACH]
    if not candidates:
        raise TrimError(f"the model shows no code with a notch within {100 * REACH:g} % of {target / 1e6:g} MHz")
    log(f"model: {len(candidates)} codes with a notch within {100 * REACH:g} % of {target / 1e6:g} MHz")

    measured, scales = {}, {}

    def scale(codes):
        # The scale of the nearest measured codes, COARSE first
        if not scales:
            return 1.0
        return scales[min(scales, key=lambda other: _distance(codes, other))]

    def ranked():
        return sorted(candidates, key=lambda codes: (-model_map.rejection(codes, scale(codes)), codes))

    while len(measured) < runs:
        order = ranked()
        if order[0] in measured:
            best = max((found.rejection_db for found in measured.values() if found.centre_hz is not None),
                       default=-np.inf)
            if best >= ENOUGH_DB:
                log(f"the corrected model's best codes {order[0]} are measured")
                break
            order = [codes for codes in order if codes not in measured]
            if not order:
                break
        codes = order[0]
        predicted = model_map.rejection(codes, scale(codes))
        found = measurement(codes, *run(codes), target=target)
        measured[codes] = found
        if found.centre_hz is None:
            log(f"run {len(measured)}: coarse {codes[0]} fcode {codes[1]} qcode {codes[2]}: no notch, "
                f"rejection {found.rejection_db:.1f} dB (model {predicted:.1f} dB)")
            continue
        scales[codes] = found.centre_hz / model_map.centres[codes]
        log(f"run {len(measured)}: coarse {codes[0]} fcode {codes[1]} qcode {codes[2]}: notch "
            f"{found.centre_hz / 1e6:.2f} MHz (model {model_map.centres[codes] / 1e6:.2f} MHz), "
            f"rejection {found.rejection_db:.1f} dB (model {predicted:.1f} dB)")
        if abs(scales[codes] - 1) > CONTRADICTION:
            raise TrimError(f"the transistors put the notch at coarse {codes[0]} fcode {codes[1]} qcode {codes[2]} "
                            f"{100 * (scales[codes] - 1):+.1f} % from the model's, beyond {100 * CONTRADICTION:g} %",
                            measured)

    notched = {codes: found for codes, found in measured.items() if found.centre_hz is not None}
    if not notched:
        raise TrimError(f"none of the {len(measured)} transistor runs shows a notch", measured)
    best = max(notched, key=lambda codes: notched[codes].rejection_db)
    found = notched[best]
    result = TrimResult(coarse=best[0], fcode=best[1], qcode=best[2], centre_hz=found.centre_hz,
                        rejection_db=found.rejection_db, gain_db=found.gain_db, depth_db=found.depth_db,
                        runs=len(measured), predicted_db=model_map.rejection(best),
                        corrected_db=model_map.rejection(best, scales[best]), measured=measured)
    log(f"trim: coarse {best[0]} fcode {best[1]} qcode {best[2]}, notch {found.centre_hz / 1e6:.3f} MHz, "
        f"rejection {found.rejection_db:.1f} dB measured, {result.predicted_db:.1f} dB on the model "
        f"({result.corrected_db:.1f} dB with its frequencies corrected), {len(measured)} transistor AC runs")
    return result
