"""Trim search on synthetic plants"""

import numpy as np
import pytest

from conftest import biquad_db
from nandu import trim as trimming
from nandu.measure import NoNotch, notch_centre, rejection_db

BEST_QCODE = 12


def make_plant(qcode_shift=3e6, coupling=0.02, best_qcode=BEST_QCODE, offset=0.2e6, depth_slope=4):
    """Biquad notch whose centre moves 1.5 FCODE steps per QCODE step (a little more
    at high FCODE) and whose depth peaks at best_qcode."""
    calls = []

    def centre(coarse, fcode, qcode):
        q_steps = qcode - best_qcode
        return (1089e6 + offset + 2e6 * (fcode - 20) - 50e6 * (coarse - 1)
                + qcode_shift * q_steps * (1 + coupling * (fcode - 20)))

    def plant(coarse, fcode, qcode, start, stop, points):
        calls.append((coarse, fcode, qcode, start, stop, points))
        freq = np.linspace(start, stop, points)
        depth = 60 - depth_slope * abs(qcode - best_qcode)
        q_pole = 4.0
        return freq, biquad_db(freq, centre(coarse, fcode, qcode), q_pole * 10 ** (depth / 20), q_pole, 2.0)

    return plant, calls, centre


def exhaustive(plant):
    freq = np.concatenate([np.linspace(946e6, 948e6, 3), np.linspace(1088.9e6, 1089.1e6, 5)])
    table = {}
    for coarse in range(4):
        for fcode in range(32):
            for qcode in range(16):
                gain = np.concatenate([plant(coarse, fcode, qcode, 946e6, 948e6, 3)[1],
                                       plant(coarse, fcode, qcode, 1088.9e6, 1089.1e6, 5)[1]])
                table[(coarse, fcode, qcode)] = rejection_db(freq, gain, max_gap=1e9)
    return table


def searches(calls):
    """The plant calls less the 3-point passband sweeps: the passband and the image
    window are two short AC runs that count once, as the single long sweep did"""
    return [call for call in calls if not (call[5] == 3 and call[3] < trimming.PASSBAND_HZ < call[4])]


def test_trim_reaches_best_qcode():
    plant, calls, centre = make_plant()
    table = exhaustive(plant)
    ranked = sorted(table, key=table.get, reverse=True)
    print(f"exhaustive best {ranked[0]} at {table[ranked[0]]:.2f} dB, next {ranked[1]} at {table[ranked[1]]:.2f} dB")
    assert ranked[0][2] == BEST_QCODE and table[ranked[0]] - table[ranked[1]] > 0.5

    calls.clear()
    result = trimming.trim(plant)
    print(f"trim: {result}")
    assert (result.coarse, result.fcode, result.qcode) == ranked[0]
    assert abs(result.centre_hz - 1089e6) < 0.5e6
    assert abs(result.centre_hz - centre(result.coarse, result.fcode, result.qcode)) < 0.05e6
    assert result.rejection_db == pytest.approx(table[ranked[0]], abs=0.1)
    assert result.calls == len(calls) == len(set(calls))
    assert len(searches(calls)) <= 60

    # Without the refinement rounds the same plant ends elsewhere
    single = trimming.trim(plant, rounds=0, log=lambda text: None)
    print(f"single pass: coarse {single.coarse} fcode {single.fcode} qcode {single.qcode}, "
          f"{single.centre_hz / 1e6:.2f} MHz, {single.rejection_db:.1f} dB")
    assert single.qcode != BEST_QCODE
    assert single.rejection_db < result.rejection_db - 1


def test_trim_without_qcode_shift():
    print("notch that ignores QCODE: nearest FCODE and the depth peak")
    plant, calls, centre = make_plant(qcode_shift=0.0, best_qcode=5, offset=-0.7e6)
    result = trimming.trim(plant, log=lambda text: None)
    print(f"  {result}")
    assert (result.coarse, result.fcode, result.qcode) == (1, 20, 5)
    assert result.centre_hz == pytest.approx(1088.3e6, abs=0.05e6)
    assert result.calls == len(calls)
    assert len(searches(calls)) <= 60


def test_trim_without_notch():
    print("a flat plant has no notch and must raise")

    def flat(coarse, fcode, qcode, start, stop, points):
        freq = np.linspace(start, stop, points)
        return freq, np.full(points, 6.0)

    with pytest.raises(trimming.TrimError):
        trimming.trim(flat, log=lambda text: None)


def test_trim_starts_from_a_qcode_end_when_qcode_8_hides_the_notch():
    print("notch 4 dB deep at QCODE 8 and 60 dB at QCODE 15")
    plant, calls, centre = make_plant(best_qcode=15, depth_slope=8)
    freq, gain = plant(1, 20, 8, *trimming.WIDE_SWEEP)
    with pytest.raises(NoNotch):
        notch_centre(freq, gain)
    result = trimming.trim(plant)
    print(f"trim: {result}")
    assert result.qcode == 15
    assert abs(result.centre_hz - 1089e6) < 0.5e6
    assert result.rejection_db > 45


def test_trim_fails_when_no_qcode_shows_a_notch():
    print("notch too shallow at every QCODE")
    plant, calls, centre = make_plant(best_qcode=40, depth_slope=2)
    with pytest.raises(trimming.TrimError):
        trimming.trim(plant)


def test_narrow_sweeps_find_what_the_wide_sweep_finds(monkeypatch):
    print("the same search with every notch located from the wide sweep alone")
    plant, calls, centre = make_plant()
    result = trimming.trim(plant, log=lambda text: None)
    points = sum(call[5] for call in calls)
    monkeypatch.setattr(trimming._Probe, "guess", lambda self, coarse, fcode, qcode: None)
    calls.clear()
    wide = trimming.trim(plant, log=lambda text: None)
    wide_points = sum(call[5] for call in calls)
    print(f"  narrow first: {result.calls} AC runs, {points} points; wide only: {wide.calls} AC runs, {wide_points} points")
    assert (result.coarse, result.fcode, result.qcode) == (wide.coarse, wide.fcode, wide.qcode)
    assert result.centre_hz == pytest.approx(wide.centre_hz, abs=1.0)
    assert result.rejection_db == pytest.approx(wide.rejection_db, abs=1e-9)
    assert points < wide_points


def test_a_wrong_guess_falls_back_to_the_wide_sweep(monkeypatch):
    print("a guess 100 MHz off shows no notch in the narrow sweep, and the wide sweep finds it")
    plant, calls, centre = make_plant()
    probe = trimming._Probe(plant, trimming.TARGET_HZ)
    monkeypatch.setattr(trimming._Probe, "guess", lambda self, coarse, fcode, qcode: centre(coarse, fcode, qcode) + 100e6)
    found = probe.centre(1, 20, 12)
    assert [call[3:] for call in calls][-1] == trimming.WIDE_SWEEP and len(calls) == 2
    assert found == pytest.approx(centre(1, 20, 12), abs=0.05e6)
    # A code located once is not swept again
    assert probe.centre(1, 20, 12) == found and len(calls) == 2


def test_narrow_sweep_lies_on_the_wide_sweep_points():
    print("narrow sweeps share the wide sweep's 1 MHz points and stay inside it")
    start, stop, points = trimming.WIDE_SWEEP
    grid = np.linspace(start, stop, points)
    for guess in (700e6, 851.3e6, 1089.4e6, 1349e6, 1500e6):
        low, high, count = trimming.narrow_sweep(guess)
        narrow = np.linspace(low, high, count)
        assert start <= low and high <= stop
        assert np.allclose(narrow, grid[np.searchsorted(grid, low - 1):][:count], rtol=0, atol=1e-3)
        assert high - low == pytest.approx(2 * trimming.NARROW_HALF)
