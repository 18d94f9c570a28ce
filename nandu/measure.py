"""Filter figures from sweeps and waveforms"""

from __future__ import annotations

import math

import numpy as np

PASSBAND_HZ = 947e6
IMAGE_WINDOW_HZ = (1088.9e6, 1089.1e6)


class NoNotch(ValueError):
    pass


def _sweep(freq, gain_db):
    freq = np.asarray(freq, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if freq.ndim != 1 or freq.shape != gain_db.shape or freq.size < 3:
        raise ValueError("freq and gain_db must be equal 1-D arrays of at least 3 points")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("freq must rise strictly")
    if not np.all(np.isfinite(gain_db)):
        raise ValueError("gain_db holds a NaN or infinity")
    return freq, gain_db


def gain_at(freq, gain_db, f):
    """Gain at f, linear in dB between sweep points."""
    freq, gain_db = _sweep(freq, gain_db)
    f_array = np.asarray(f, dtype=float)
    if np.any(f_array < freq[0]) or np.any(f_array > freq[-1]):
        raise ValueError(f"{f} Hz lies outside the sweep {freq[0]:.6g} to {freq[-1]:.6g} Hz")
    result = np.interp(f_array, freq, gain_db)
    return float(result) if result.ndim == 0 else result


def _vertex(freq, gain_db, k):
    """Centre and least gain of the parabola through points k-1..k+1 in linear power.

    Near a notch |H|^2 is close to a parabola in frequency, whereas the dB
    curve is closer to a V, so the fit is done on power. The least gain of a
    notch much deeper than about 60 dB is less certain, because the fit then
    subtracts nearly equal numbers.
    """
    x = freq[k - 1:k + 2] - freq[k]
    y = 10.0 ** (gain_db[k - 1:k + 2] / 10.0)
    a, b, c = np.polyfit(x, y, 2)
    if a <= 0:
        return float(freq[k]), float(gain_db[k])
    offset = float(np.clip(-b / (2 * a), x[0], x[2]))
    least = c - b * b / (4 * a)
    least_db = 10.0 * math.log10(least) if least > 0 else gain_db[k]
    return float(freq[k] + offset), float(min(least_db, gain_db[k]))


def notch(freq, gain_db, side=20e6, depth=10.0):
    """(centre, least gain) of the deepest interior minimum that lies at least depth dB
    below the gain side Hz away on both sides."""
    freq, gain_db = _sweep(freq, gain_db)
    interior = np.arange(1, freq.size - 1)
    minima = interior[(gain_db[interior] <= gain_db[interior - 1]) &
                      (gain_db[interior] <= gain_db[interior + 1])]
    reasons = []
    for k in minima[np.argsort(gain_db[minima])]:
        if freq[k] - side < freq[0] or freq[k] + side > freq[-1]:
            reasons.append(f"minimum at {freq[k] / 1e6:.3f} MHz is within {side / 1e6:g} MHz of a sweep end")
            continue
        sides = np.interp([freq[k] - side, freq[k] + side], freq, gain_db)
        if np.min(sides) - gain_db[k] < depth:
            reasons.append(f"minimum at {freq[k] / 1e6:.3f} MHz is only "
                           f"{np.min(sides) - gain_db[k]:.1f} dB deep")
            continue
        return _vertex(freq, gain_db, k)
    if not reasons:
        edge = "first" if gain_db[0] <= gain_db[-1] else "last"
        reasons.append(f"least gain lies on the {edge} sweep point")
    raise NoNotch("no notch: " + reasons[0])


def notch_centre(freq, gain_db, side=20e6, depth=10.0):
    """Notch centre in Hz. Good to 0.05 MHz with sweep steps of 0.5 MHz or less."""
    return notch(freq, gain_db, side, depth)[0]


def depth_db(freq, gain_db, passband=PASSBAND_HZ):
    """Gain at the passband frequency minus the least gain of the notch."""
    return gain_at(freq, gain_db, passband) - notch(freq, gain_db)[1]


def rejection_db(freq, gain_db, passband=PASSBAND_HZ, window=IMAGE_WINDOW_HZ, max_gap=1e6):
    """Gain at the passband frequency minus the largest gain across the window.

    The sweep may be two bands joined (one around the passband, one across the
    window). A window bridged by a sweep interval wider than max_gap raises.
    """
    freq, gain_db = _sweep(freq, gain_db)
    low, high = window
    if low < freq[0] or high > freq[-1]:
        raise ValueError(f"window {low / 1e6:.3f} to {high / 1e6:.3f} MHz is not covered by the sweep")
    first = np.searchsorted(freq, low, side="right") - 1
    last = np.searchsorted(freq, high, side="left")
    if np.max(np.diff(freq[first:last + 1]), initial=0.0) > max_gap:
        raise ValueError(f"sweep has a gap wider than {max_gap / 1e6:g} MHz across the window")
    inside = gain_db[(freq >= low) & (freq <= high)]
    edges = np.interp([low, high], freq, gain_db)
    largest = max(np.max(edges), np.max(inside, initial=-np.inf))
    return float(gain_at(freq, gain_db, passband) - largest)


def noise_figure_db(total_density, source_density, source_temp_k, reference_temp_k=290.0):
    """Noise figure from output noise densities (V^2/Hz).

    The simulator ran the source resistor at source_temp_k, so its share is
    rescaled to the reference temperature before forming the ratio.
    """
    total = np.asarray(total_density, dtype=float)
    source = np.asarray(source_density, dtype=float)
    if np.any(source <= 0) or np.any(total < source):
        raise ValueError("noise densities need 0 < source <= total")
    source_reference = source * reference_temp_k / source_temp_k
    result = 10.0 * np.log10(1.0 + (total - source) / source_reference)
    return float(result) if result.ndim == 0 else result


def tone_amplitudes(time, signal, freqs, start, stop):
    """Peak amplitudes of tones at freqs, by a least-squares fit of a DC term and a cosine
    and sine per tone over start..stop.

    Each sample is weighted by the time it stands for, so that uneven simulator
    steps approximate the integral over the window. Any tone left out of freqs
    leaks into the fit unless the window holds whole periods of it.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    keep = (time >= start) & (time <= stop)
    t = time[keep] - start
    y = signal[keep]
    if t.size < 2 * len(freqs) + 2:
        raise ValueError("too few samples in the fit window")

    edges = np.concatenate(([t[0]], 0.5 * (t[1:] + t[:-1]), [t[-1]]))
    root_weight = np.sqrt(np.diff(edges))
    basis = [np.ones_like(t)]
    for f in freqs:
        basis += [np.cos(2 * np.pi * f * t), np.sin(2 * np.pi * f * t)]
    matrix = np.column_stack(basis) * root_weight[:, None]
    solution, *_ = np.linalg.lstsq(matrix, y * root_weight, rcond=None)
    return np.hypot(solution[1::2], solution[2::2])


def p1db_dbm(pin_dbm, pout_dbm, small_signal_steps=3):
    """Input power where the gain has fallen 1 dB below its value at the lowest steps."""
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    order = np.argsort(pin)
    pin, gain = pin[order], (pout - pin)[order]
    if pin.size < small_signal_steps + 1:
        raise ValueError("too few power steps")
    compressed = gain - (np.mean(gain[:small_signal_steps]) - 1.0)
    below = np.nonzero(compressed <= 0)[0]
    if below.size == 0:
        raise ValueError("gain never falls by 1 dB")
    k = below[0]
    if k == 0:
        raise ValueError("gain is already compressed at the lowest step")
    return float(pin[k - 1] + (pin[k] - pin[k - 1]) * compressed[k - 1] / (compressed[k - 1] - compressed[k]))


def worst(values, kind):
    """(label, value) of the worst case: least for a min limit, largest for a max limit.
    A NaN counts as worst, since it stands for a failed measurement."""
    if kind not in ("min", "max"):
        raise ValueError(f"kind must be 'min' or 'max', not {kind!r}")
    if not values:
        raise ValueError("no values")
    for label, value in values.items():
        if math.isnan(value):
            return label, value
    pick = min if kind == "min" else max
    label = pick(values, key=values.get)
    return label, values[label]


def dbm_to_peak_volts(p_dbm, r=50.0):
    """Peak EMF of a source of resistance r whose available power is p_dbm."""
    power = 1e-3 * 10.0 ** (np.asarray(p_dbm, dtype=float) / 10.0)
    result = 2.0 * np.sqrt(2.0 * r * power)
    return float(result) if result.ndim == 0 else result


def peak_volts_to_dbm(v_peak, r=50.0):
    """Available power in dBm of a source of resistance r with peak EMF v_peak."""
    power = (np.asarray(v_peak, dtype=float) / 2.0) ** 2 / (2.0 * r)
    result = 10.0 * np.log10(power / 1e-3)
    return float(result) if result.ndim == 0 else result
