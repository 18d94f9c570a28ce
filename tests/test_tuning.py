"""Tuning figures from notch centres"""

import math

import numpy as np

from conftest import biquad_db
from nandu import trim
from nandu.bench import device_of, locate, next_centre, tuning_figures


def test_tuning_range_step_and_gap():
    print("two coarse spans with one wide step and a hole inside the band")
    centres = {(0, 0): 1100e6, (0, 1): 1102e6, (0, 2): 1110e6,
               (1, 0): 1030e6, (1, 1): 1050e6, (1, 2): 1052e6}
    figures = tuning_figures(centres)
    assert math.isclose(figures["low_mhz"], 1030.0)
    assert math.isclose(figures["high_mhz"], 1110.0)
    assert math.isclose(figures["step_mhz"], 20.0)
    # 1052 to 1100 is the widest spacing inside 1040 to 1140, and 1110 to the band edge is 30
    assert math.isclose(figures["gap_mhz"], 48.0)


def test_tuning_gap_order_does_not_matter():
    print("the same centres given in the other order")
    centres = {(1, 2): 1052e6, (1, 1): 1050e6, (1, 0): 1030e6,
               (0, 2): 1110e6, (0, 1): 1102e6, (0, 0): 1100e6}
    assert math.isclose(tuning_figures(centres)["gap_mhz"], 48.0)


def test_unreachable_code_counts_as_a_step_across_it():
    print("a code with no notch between two reached codes")
    centres = {(0, 0): 1100e6, (0, 2): 1106e6, (0, 3): 1107e6}
    assert math.isclose(tuning_figures(centres)["step_mhz"], 6.0)


def test_band_edge_gap_when_nothing_reaches_below():
    print("no centre below 1040 MHz, so the gap starts at the band edge")
    centres = {(0, 0): 1060e6, (0, 1): 1150e6}
    assert math.isclose(tuning_figures(centres)["gap_mhz"], 80.0)


def test_noise_vector_names():
    print("noise vectors map to their instances")
    assert device_of("onoise.m.xdut.xbuffer.xmf.msky130_fd_pr__nfet_01v8") == "xdut.xbuffer.xmf"
    assert device_of("onoise.m.xdut.xbuffer.xmf.msky130_fd_pr__nfet_01v8.id") is None
    assert device_of("onoise_r.xdut.xcore.xgyrator.xr5.rbody") == "xdut.xcore.xgyrator.xr5"
    assert device_of("onoise_rsrc") == "rsrc"
    assert device_of("onoise_rsrc_thermal") is None
    assert device_of("onoise_spectrum") is None


def test_next_centre_extends_the_two_codes_below():
    print("the guess for the next FCODE follows the last two located codes of the same coarse code")
    centres = {(0, 3): 1000e6, (0, 5): 1004e6, (0, 6): 1006e6, (1, 7): 1200e6}
    assert math.isclose(next_centre(centres, 0, 8), 1010e6)
    assert math.isclose(next_centre(centres, 1, 9), 1200e6)
    assert next_centre(centres, 2, 0) is None


def test_locate_falls_back_to_the_wide_sweep():
    print("a narrow sweep that misses the notch is followed by the wide one; no notch gives None")
    calls = []

    def plant(coarse, fcode, qcode, start, stop, points):
        calls.append((start, stop, points))
        freq = np.linspace(start, stop, points)
        return freq, biquad_db(freq, 1100e6, 4.0 * 100, 4.0, 2.0)

    assert abs(locate(Plant(plant), (0, 0, 8), 1250e6) - 1100e6) < 0.05e6
    assert len(calls) == 2 and calls[-1] == trim.WIDE_SWEEP
    calls.clear()
    assert abs(locate(Plant(plant), (0, 0, 8), 1105e6) - 1100e6) < 0.05e6
    assert len(calls) == 1 and calls[0][2] < trim.WIDE_SWEEP[2]

    def flat(coarse, fcode, qcode, start, stop, points):
        return np.linspace(start, stop, points), np.zeros(points)

    assert locate(Plant(flat), (0, 0, 8), 1100e6) is None


class Plant:
    """The plant method of a Filter, over a function."""

    def __init__(self, function):
        self.plant = function
