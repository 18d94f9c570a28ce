"""Trim search on a synthetic model and synthetic transistors"""

import numpy as np
import pytest

from conftest import biquad_db
from nandu import trim
from nandu.measure import notch_centre, rejection_db
from nandu.model import MAP_SWEEPS, ModelMap

CODES = [(coarse, fcode, qcode) for coarse in range(4) for fcode in range(32) for qcode in range(16)]


def centre_of(codes, offset=0.0):
    """Notch centre that rises 1.6 MHz a FCODE step, falls 40 MHz a COARSE step and 3 MHz a QCODE step."""
    coarse, fcode, qcode = codes
    return (1089e6 + 1.6e6 * (fcode - 16) - 40e6 * (coarse - 1) - 3e6 * (qcode - 6)) * (1 + offset)


def response(freq, codes, offset=0.0, best_qcode=6, floor_db=60.0):
    """Gain of a biquad notch whose depth peaks at best_qcode and falls 6 dB a QCODE step."""
    depth = floor_db - 6.0 * abs(codes[2] - best_qcode)
    q_pole = 4.0
    return biquad_db(freq, centre_of(codes, offset), q_pole * 10 ** (depth / 20), q_pole, 2.0)


def model_map(offset=0.0, best_qcode=6, floor_db=60.0, codes=CODES):
    """A ModelMap of the synthetic notch, built from the same sweeps as the model's."""
    swept = {}
    for name, (start, stop, points) in MAP_SWEEPS.items():
        freq = np.linspace(start, stop, points)
        swept[name] = (freq, {code: response(freq, code, offset, best_qcode, floor_db) for code in codes})
    centres, depths = {}, {}
    wide_freq, wide = swept["wide"]
    for code in codes:
        try:
            centres[code] = notch_centre(wide_freq, wide[code])
            depths[code] = 40.0
        except ValueError:
            centres[code], depths[code] = None, None
    return ModelMap(centres, depths, swept["image"], swept["passband"])


def transistors(offset, best_qcode=6, floor_db=60.0):
    calls = []

    def run(codes):
        calls.append(codes)
        freq = np.linspace(*trim.REFINE_SWEEP)
        return freq, response(freq, codes, offset, best_qcode, floor_db)

    return run, calls


def best_rejection(offset, best_qcode, codes):
    freq = np.linspace(*trim.REFINE_SWEEP)
    return max(rejection_db(freq, response(freq, code, offset, best_qcode), window=(1088.9e6, 1089.1e6))
               for code in codes)


@pytest.fixture(scope="module")
def nominal():
    print("mapping the synthetic model")
    return model_map()


def test_measurement_reads_centre_and_rejection():
    freq = np.linspace(*trim.REFINE_SWEEP)
    gain = response(freq, (1, 16, 6))
    found = trim.measurement((1, 16, 6), freq, gain)
    print(f"centre {found.centre_hz / 1e6:.3f} MHz, rejection {found.rejection_db:.2f} dB, gain {found.gain_db:.2f} dB")
    assert found.centre_hz == pytest.approx(1089e6, abs=0.02e6)
    assert found.gain_db == pytest.approx(np.interp(947e6, freq, gain), abs=1e-9)
    assert found.rejection_db > 55
    shifted = trim.measurement((1, 17, 6), freq, response(freq, (1, 17, 6)))
    assert shifted.centre_hz == pytest.approx(1090.6e6, abs=0.02e6)
    assert shifted.rejection_db < found.rejection_db - 15


def test_search_finds_the_best_codes_with_an_exact_model(nominal):
    run, calls = transistors(0.0)
    result = trim.search(nominal, run)
    print(f"codes {result.coarse} {result.fcode} {result.qcode}, {result.rejection_db:.1f} dB in {result.runs} runs")
    assert (result.coarse, result.fcode, result.qcode) == (1, 16, 6)
    assert result.runs == len(calls) == 1
    assert result.predicted_db == pytest.approx(result.rejection_db, abs=1.0)


def test_search_corrects_a_model_off_in_frequency_and_loss(nominal):
    # The transistors sit 0.4 % higher (one FCODE step is 0.15 %) and null their loss one
    # QCODE away from the model
    offset, best_qcode = 0.004, 7
    run, calls = transistors(offset, best_qcode)
    result = trim.search(nominal, run)
    best = best_rejection(offset, best_qcode, CODES)
    print(f"codes {result.coarse} {result.fcode} {result.qcode}, {result.rejection_db:.1f} dB "
          f"(exhaustive best {best:.1f} dB) in {result.runs} runs: {calls}")
    assert len(calls) == result.runs <= trim.TRANSISTOR_RUNS
    assert len(set(calls)) == len(calls)
    assert result.rejection_db >= 40.0
    assert result.rejection_db > best - 10.0
    assert result.centre_hz == pytest.approx(1089e6, abs=0.5e6)
    # The first run alone, taken at the model's codes, misses by the offset
    first = result.measured[calls[0]]
    assert abs(first.centre_hz - 1089e6) > 3e6


def test_search_spends_every_run_below_enough(nominal):
    # Loss nowhere nulled: no code reaches ENOUGH_DB, so every run is used
    run, calls = transistors(0.0, floor_db=30.0)
    result = trim.search(nominal, run)
    print(f"{result.rejection_db:.1f} dB after {result.runs} runs")
    assert result.runs == trim.TRANSISTOR_RUNS
    assert result.rejection_db < trim.ENOUGH_DB


def test_model_without_a_code_fails():
    far = model_map(codes=[code for code in CODES if code[0] == 3 and code[1] < 4])
    print("model whose notches all lie below 1089 MHz by more than the reach")
    run, calls = transistors(0.0)
    with pytest.raises(trim.TrimError, match="no code"):
        trim.search(far, run)
    assert not calls


def test_transistors_that_contradict_the_model_fail(nominal):
    # The same plant 2.2 % higher than the model, its notches still inside the runs' sweep
    run, calls = transistors(0.022)
    with pytest.raises(trim.TrimError, match="from the model") as raised:
        trim.search(nominal, run)
    print(f"failed after {len(calls)} run: {raised.value}")
    assert len(calls) == 1 and calls[0] in raised.value.measured


def test_transistors_without_a_notch_fail(nominal):
    calls = []

    def flat(codes):
        calls.append(codes)
        freq = np.linspace(*trim.REFINE_SWEEP)
        return freq, np.full(freq.size, 3.0)

    with pytest.raises(trim.TrimError, match="none of the 5"):
        trim.search(nominal, flat)
    print(f"{len(calls)} runs without a notch")
    assert len(calls) == trim.TRANSISTOR_RUNS


def test_corrected_rejection_follows_the_scale(nominal):
    # A model 0.3 % low, scaled by the measured ratio, predicts the transistors' rejection
    low = model_map(offset=-0.003, codes=[(1, fcode, 6) for fcode in range(10, 23)])
    freq = np.linspace(*trim.REFINE_SWEEP)
    for fcode in (14, 16, 18):
        codes = (1, fcode, 6)
        truth = rejection_db(freq, response(freq, codes), window=(1088.9e6, 1089.1e6))
        corrected = low.rejection(codes, 1 / 0.997)
        print(f"fcode {fcode}: transistors {truth:.1f} dB, corrected model {corrected:.1f} dB, "
              f"uncorrected {low.rejection(codes):.1f} dB")
        assert corrected == pytest.approx(truth, abs=3.0)
