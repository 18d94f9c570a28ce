"""Trim search for the notch codes"""

from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

import numpy as np

from .measure import PASSBAND_HZ, NoNotch, gain_at, notch, rejection_db

COARSE_CODES = range(4)
FCODE_MAX = 31
QCODE_MAX = 15
QCODE_START = 8
# A loss far off the middle of the Q DAC hides the notch at QCODE 8, so the ends are tried next
START_QCODES = (QCODE_START, QCODE_MAX, 0, 12, 4)
TARGET_HZ = 1089e6
PROFILE_QCODES = (0, 4, 8, 12, 15)
AMBIGUITY = 0.2
# A shallow notch still shows where the centre lies, so the search locates with
# a smaller depth than the notch definition; the chosen codes must meet the full one
LOCATE_DEPTH = 3.0
# FCODEs this close to an end leave too little room for the Q trim's shift, so the next span is tried too
END_CODES = 2

# Sweeps as (start, stop, points)
WIDE_SWEEP = (850e6, 1350e6, 501)
# Half width of the narrow sweep that is tried before the wide one; a notch is
# located only 20 MHz or more inside a sweep's ends, so a guess within 20 MHz is found
NARROW_HALF = 40e6
FINE_SPAN = 25e6
FINE_POINTS = 201
WINDOW_STEP = 0.1e6
WINDOW_HALF = 0.1e6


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


Plant = Callable[[int, int, int, float, float, int], tuple[np.ndarray, np.ndarray]]


class TrimError(RuntimeError):
    pass


@dataclass
class TrimResult:
    coarse: int
    fcode: int
    qcode: int
    centre_hz: float
    rejection_db: float
    gain_db: float
    depth_db: float
    calls: int


class _Probe:
    """Cached plant sweeps and the figures taken from them."""

    def __init__(self, plant: Plant, target: float):
        self.plant = plant
        self.target = target
        self.cache = {}
        self.calls = 0
        # Notch centres, {(coarse, fcode, qcode): centre or None}, each found once
        self.located = {}
        # The passband gain and the image window come from two short sweeps, three
        # points around 947 MHz and the window at WINDOW_STEP, joined: the points
        # between them, which a single sweep at WINDOW_STEP would also compute,
        # carry nothing that the figures use. Overlapping bands take one sweep.
        if abs(target - PASSBAND_HZ) > WINDOW_HALF + 2 * WINDOW_STEP:
            window_points = int(round(2 * WINDOW_HALF / WINDOW_STEP)) + 1
            self.window_sweeps = ((PASSBAND_HZ - WINDOW_STEP, PASSBAND_HZ + WINDOW_STEP, 3),
                                  (target - WINDOW_HALF, target + WINDOW_HALF, window_points))
        else:
            low = min(PASSBAND_HZ, target) - WINDOW_HALF
            points = int(round((max(PASSBAND_HZ, target) + WINDOW_HALF - low) / WINDOW_STEP)) + 1
            self.window_sweeps = ((low, low + (points - 1) * WINDOW_STEP, points),)

    def sweep(self, coarse, fcode, qcode, start, stop, points):
        key = (coarse, fcode, qcode, round(start), round(stop), points)
        if key not in self.cache:
            self.calls += 1
            freq, gain = self.plant(coarse, fcode, qcode, start, stop, points)
            self.cache[key] = (np.asarray(freq, dtype=float), np.asarray(gain, dtype=float))
        return self.cache[key]

    def guess(self, coarse, fcode, qcode):
        """Notch centre expected from those located at this coarse code, or None.

        The nearest located centre, moved along FCODE and QCODE by the median slope
        of the located pairs that differ along that axis alone; None where a slope
        is needed and no such pair gives it.
        """
        known = [(f, q, centre) for (c, f, q), centre in self.located.items()
                 if c == coarse and centre is not None]
        if not known:
            return None
        f0, q0, c0 = min(known, key=lambda point: abs(point[0] - fcode) + 2 * abs(point[1] - qcode))
        slopes = []
        for axis, delta in ((0, fcode - f0), (1, qcode - q0)):
            if delta == 0:
                slopes.append(0.0)
                continue
            # Slope along this axis from pairs that differ only along it
            pairs = [(b[2] - a[2]) / (b[axis] - a[axis]) for a in known for b in known
                     if a[1 - axis] == b[1 - axis] and b[axis] != a[axis]]
            if not pairs:
                return None
            slopes.append(float(np.median(pairs)))
        return c0 + slopes[0] * (fcode - f0) + slopes[1] * (qcode - q0)

    def centre(self, coarse, fcode, qcode):
        """Notch centre, or None when not even a shallow notch shows: from a narrow sweep
        around the guessed centre when it shows the notch, else from the wide sweep."""
        key = (coarse, fcode, qcode)
        if key not in self.located:
            self.located[key] = locate(lambda *band: self.sweep(coarse, fcode, qcode, *band),
                                       self.guess(coarse, fcode, qcode), depth=LOCATE_DEPTH)
        return self.located[key]

    def fine(self, coarse, fcode, qcode):
        """(centre, least gain) from a sweep of +-FINE_SPAN around the located centre."""
        rough = self.centre(coarse, fcode, qcode)
        if rough is None:
            raise TrimError(f"no notch at coarse {coarse} fcode {fcode} qcode {qcode}")
        middle = round(rough / 0.25e6) * 0.25e6
        return notch(*self.sweep(coarse, fcode, qcode, middle - FINE_SPAN, middle + FINE_SPAN, FINE_POINTS))

    def window(self, coarse, fcode, qcode):
        """(freq, gain) holding the passband frequency and the image window, in rising order."""
        parts = sorted((self.sweep(coarse, fcode, qcode, *band) for band in self.window_sweeps),
                       key=lambda part: part[0][0])
        return np.concatenate([part[0] for part in parts]), np.concatenate([part[1] for part in parts])

    def rejection(self, coarse, fcode, qcode):
        freq, gain = self.window(coarse, fcode, qcode)
        window = (self.target - WINDOW_HALF, self.target + WINDOW_HALF)
        return rejection_db(freq, gain, window=window)

    def passband_gain(self, coarse, fcode, qcode):
        return gain_at(*self.window(coarse, fcode, qcode), PASSBAND_HZ)


def _nearest_fcode(probe: _Probe, coarse, qcode, guess, log):
    """FCODE whose notch lies nearest the target, by bracketing from guess and bisecting.

    The notch rises with FCODE. The bracket grows 1, 2, 4... codes from the
    guess, which costs fewer sweeps than a full bisection when the guess is close.
    """
    def centre(fcode):
        value = probe.centre(coarse, fcode, qcode)
        if value is None:
            raise TrimError(f"no notch at coarse {coarse} fcode {fcode} qcode {qcode}")
        return value

    guess = int(np.clip(guess, 0, FCODE_MAX))
    centres = {guess: centre(guess)}
    direction = 1 if centres[guess] < probe.target else -1
    low = high = guess
    step = 1

    # Grow the bracket until the target is inside or a code end is reached
    while True:
        edge = int(np.clip((high if direction > 0 else low) + direction * step, 0, FCODE_MAX))
        if edge in centres:
            break
        centres[edge] = centre(edge)
        if direction > 0:
            low, high = high, edge
            if centres[edge] >= probe.target:
                break
        else:
            low, high = edge, low
            if centres[edge] < probe.target:
                break
        step *= 2

    # Bisect inside the bracket
    if centres[low] < probe.target <= centres[high]:
        while high - low > 1:
            middle = (low + high) // 2
            centres[middle] = centre(middle)
            if centres[middle] < probe.target:
                low = middle
            else:
                high = middle

    best = min((low, high), key=lambda code: abs(centres[code] - probe.target))
    log(f"  fcode {best} at qcode {qcode}: notch {centres[best] / 1e6:.2f} MHz")
    step = (centres[high] - centres[low]) / (high - low) if high > low else None
    return best, step


def _qcode_profile(probe: _Probe, coarse, fcode, qcodes):
    """Notch shift against QCODE at a fixed FCODE, as (qcodes, shifts) to interpolate."""
    points = [(q, probe.centre(coarse, fcode, q)) for q in qcodes]
    points = [(q, centre) for q, centre in points if centre is not None]
    if len(points) < 2:
        return np.array([0.0, QCODE_MAX]), np.zeros(2)
    qcodes, centres = map(np.array, zip(*points))
    return qcodes, centres - centres[0]


def _shift(profile, qcode):
    """Profile value at qcode, extended linearly past its ends."""
    qcodes, shifts = profile
    k = int(np.clip(np.searchsorted(qcodes, qcode) - 1, 0, len(qcodes) - 2))
    slope = (shifts[k + 1] - shifts[k]) / (qcodes[k + 1] - qcodes[k])
    return shifts[k] + slope * (qcode - qcodes[k])


def _best_qcode(probe: _Probe, coarse, fcode, qcode, qcodes, fcode_step, profile, log,
                ambiguity=AMBIGUITY):
    """(fcode, qcode) of the largest rejection among qcodes.

    Each QCODE is tried at the FCODE that brings its notch back to the target,
    predicted from the notch at (fcode, qcode). Without this the notch shift
    would dominate the rejection and the scan would keep the QCODE it started
    at. A prediction that falls near the middle between two FCODEs tries both.
    """
    here = probe.centre(coarse, fcode, qcode)
    rejections = {}
    for candidate in qcodes:
        moved = here + _shift(profile, candidate) - _shift(profile, qcode)
        exact = fcode + (probe.target - moved) / fcode_step
        shifts = {round(exact)}
        if abs(exact - np.floor(exact) - 0.5) < ambiguity:
            shifts |= {int(np.floor(exact)), int(np.ceil(exact))}
        for shifted in sorted({int(np.clip(shift, 0, FCODE_MAX)) for shift in shifts}):
            rejections[(shifted, candidate)] = probe.rejection(coarse, shifted, candidate)
    best = max(rejections, key=rejections.get)
    listing = " ".join(f"{q}/{f}:{value:.1f}" for (f, q), value in rejections.items())
    log(f"  rejection in dB by qcode/fcode: {listing}")
    log(f"  best qcode {best[1]} at fcode {best[0]}")
    return best


def _coarse_spans(probe: _Probe, log):
    """{coarse: (margin, qcode)}: the target's margin inside each span, at the first start
    QCODE that shows a notch at both FCODE ends; codes with none are left out."""
    spans = {}
    for coarse in COARSE_CODES:
        for qcode in START_QCODES:
            low = probe.centre(coarse, 0, qcode)
            high = probe.centre(coarse, FCODE_MAX, qcode) if low is not None else None
            if low is not None and high is not None:
                spans[coarse] = (min(probe.target - low, high - probe.target), qcode)
                log(f"coarse {coarse}: {low / 1e6:.1f} to {high / 1e6:.1f} MHz at qcode {qcode}, "
                    f"margin {spans[coarse][0] / 1e6:.1f} MHz")
                break
        else:
            log(f"coarse {coarse}: no notch at an fcode end at any start qcode")
    return spans


def _walk_qcodes(probe: _Probe, coarse, fcode, start, log):
    """(fcode, qcode) of the best rejection, stepping QCODE out from start on each side.

    Each QCODE gets its FCODE re-centred from the one before, and both FCODEs that
    straddle the target are tried. A side ends where its notch can no longer be
    located or its rejection has fallen 6 dB below the best so far.
    """
    rejections = {}
    for direction in (-1, 1):
        here = fcode
        qcode = start if direction < 0 else start + 1
        while 0 <= qcode <= QCODE_MAX:
            try:
                here, _ = _nearest_fcode(probe, coarse, qcode, here, lambda text: None)
            except TrimError:
                break
            centre = probe.centre(coarse, here, qcode)
            other = here + (1 if centre < probe.target else -1)
            for candidate in {here, int(np.clip(other, 0, FCODE_MAX))}:
                rejections[(candidate, qcode)] = probe.rejection(coarse, candidate, qcode)
            if rejections and max(rejections.values()) - max(
                    value for (f, q), value in rejections.items() if q == qcode) > 6.0:
                break
            qcode += direction
    if not rejections:
        raise TrimError(f"no notch to re-centre at coarse {coarse} from qcode {start}")
    listing = " ".join(f"{q}/{f}:{value:.1f}" for (f, q), value in sorted(rejections.items(), key=lambda item: item[0][1]))
    log(f"  walked, rejection in dB by qcode/fcode: {listing}")
    best = max(rejections, key=rejections.get)
    log(f"  best qcode {best[1]} at fcode {best[0]}")
    return best


def _search_coarse(probe: _Probe, coarse, start, log, rounds):
    """(fcode, qcode) of the best rejection at one coarse code, starting at QCODE start."""
    target = probe.target

    # Centre FCODE at the start QCODE, guessing from the span ends
    low = probe.centre(coarse, 0, start)
    high = probe.centre(coarse, FCODE_MAX, start)
    if low is None or high is None:
        raise TrimError(f"no notch at an fcode end at coarse {coarse} qcode {start}")
    fcode_step = (high - low) / FCODE_MAX
    if fcode_step <= 0:
        raise TrimError(f"notch does not rise with fcode at coarse {coarse}")
    fcode, _ = _nearest_fcode(probe, coarse, start, round((target - low) / fcode_step), log)

    # Scan every QCODE, predicting each one's FCODE from the notch shift; where too few
    # QCODEs show a notch to predict from, walk out from the start and re-centre at each
    profile = _qcode_profile(probe, coarse, fcode, PROFILE_QCODES)
    shifts = " ".join(f"{q}:{shift / 1e6:+.1f}" for q, shift in zip(*profile))
    log(f"  notch moves {fcode_step / 1e6:.2f} MHz per fcode, by qcode (MHz) {shifts}")
    if len(profile[0]) >= 3:
        fcode, qcode = _best_qcode(probe, coarse, fcode, start, range(QCODE_MAX + 1),
                                   fcode_step, profile, log)
    else:
        fcode, qcode = _walk_qcodes(probe, coarse, fcode, start, log)

    # Re-centre FCODE and rescan nearby QCODEs until both settle
    for round_index in range(rounds):
        log(f"round {round_index + 1}")
        centred, local_step = _nearest_fcode(probe, coarse, qcode, fcode, log)
        nearby = range(max(0, qcode - 2), min(QCODE_MAX, qcode + 2) + 1)
        # The QCODE shift can depend on FCODE, so measure it again here
        local = _qcode_profile(probe, coarse, centred, sorted({nearby[0], qcode, nearby[-1]}))
        step = local_step if local_step and local_step > 0 else fcode_step
        best = _best_qcode(probe, coarse, centred, qcode, nearby, step, local, log)
        settled = best == (centred, qcode)
        fcode, qcode = best
        if settled:
            break
    else:
        if rounds:
            log(f"codes still moving after {rounds} rounds")
    return fcode, qcode


def trim(plant: Plant, target: float = TARGET_HZ, log: Callable[[str], None] = print,
         rounds: int = 4) -> TrimResult:
    """Search COARSE, FCODE and QCODE for the largest rejection at target.

    plant(coarse, fcode, qcode, start_hz, stop_hz, points) returns (freq, gain_db)
    of a linear AC sweep. Five sweeps are asked for: a wide one (850 to 1350 MHz)
    to find the notch, or first a narrow one on its points (+-40 MHz) around where
    the notches found so far put it, a fine one (+-25 MHz at 0.25 MHz) around it for the final
    centre, and two short ones at 0.1 MHz steps, three points around 947 MHz and
    the image window, that give the passband gain and the rejection. Every coarse
    code whose span holds the target is searched, because the loss left after
    the Q trim differs between them; without one, the code with the least
    shortfall is. rounds bounds the FCODE and QCODE refinements after the first
    QCODE scan (0 gives a single pass).
    """
    probe = _Probe(plant, target)

    # Map the spans, each at a QCODE that shows its notch, and pick those holding the target
    spans = _coarse_spans(probe, log)
    if not spans:
        raise TrimError("no coarse code shows a notch at both fcode ends at any start qcode")
    holding = [coarse for coarse in spans if spans[coarse][0] >= 0]
    if not holding:
        holding = [max(spans, key=lambda coarse: spans[coarse][0])]
        log(f"coarse {holding[0]}: target lies outside every span, fcode will sit at an end")

    # Search each, and the next span when the search ends at an FCODE end, because
    # the Q trim moves the notch further than the span margins at the start QCODE
    found, searched, pending = {}, set(), list(holding)
    while pending:
        coarse = pending.pop(0)
        searched.add(coarse)
        if coarse not in spans:
            log(f"coarse {coarse}: not searched, no span was found")
            continue
        start = spans[coarse][1]
        log(f"coarse {coarse} searched from qcode {start}")
        # A span can lose its notch at codes far from the target, so one coarse
        # code failing leaves the others to decide
        try:
            fcode, qcode = _search_coarse(probe, coarse, start, log, rounds)
            centre, least = probe.fine(coarse, fcode, qcode)
        except (TrimError, NoNotch) as error:
            log(f"coarse {coarse}: search failed, {error or 'no notch of full depth'}")
            neighbours = (coarse - 1, coarse + 1)
        else:
            found[(coarse, fcode, qcode)] = (probe.rejection(coarse, fcode, qcode), centre, least)
            log(f"coarse {coarse}: fcode {fcode} qcode {qcode}, rejection {found[(coarse, fcode, qcode)][0]:.1f} dB")
            neighbours = ((coarse - 1,) if fcode >= FCODE_MAX - END_CODES else
                          (coarse + 1,) if fcode <= END_CODES else ())
        pending += [other for other in neighbours
                    if other in COARSE_CODES and other not in searched and other not in pending]
    if not found:
        raise TrimError(f"the search failed at every coarse code tried ({sorted(searched)})")
    coarse, fcode, qcode = max(found, key=lambda codes: found[codes][0])
    rejection, centre, least = found[(coarse, fcode, qcode)]

    # Report the chosen codes
    passband = probe.passband_gain(coarse, fcode, qcode)
    result = TrimResult(coarse=coarse, fcode=fcode, qcode=qcode, centre_hz=centre,
                        rejection_db=rejection, gain_db=passband,
                        depth_db=passband - least, calls=probe.calls)
    log(f"trim: coarse {coarse} fcode {fcode} qcode {qcode}, notch {centre / 1e6:.3f} MHz, "
        f"rejection {result.rejection_db:.1f} dB, {probe.calls} sweeps")
    return result
