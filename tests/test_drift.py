"""Drift figures"""

import math

import pytest

from nandu.drift import drift_figures

CENTRE_HZ = 1089e6
PER_MV_HZ = 0.135e6
PER_C_HZ = -1.97e6


def points(rejections, slope, steps):
    """{step: (rejection, centre)} with the centre linear in the step."""
    return {step: (rejections[step], CENTRE_HZ + slope * step) for step in steps}


def supply_points(slope=PER_MV_HZ):
    rejections = {-10: 31.0, 10: 28.5, -20: 22.0, 20: 24.5}
    return points(rejections, slope, (-10, 10, -20, 20))


def temperature_points(slope=PER_C_HZ):
    return points({-3: 19.0, 3: 21.5}, slope, (-3, 3))


def test_known_drift():
    print("centres linear in supply and temperature give their slopes, and each pair its worse rejection")
    figures = drift_figures(supply_points(), temperature_points())
    assert math.isclose(figures["notch_mhz_per_mv"], 0.135)
    assert math.isclose(figures["notch_mhz_per_c"], -1.97)
    # The worse side is +10 mV, -20 mV and -3 C, so both orders are covered
    assert figures["drift_10mv_db"] == 28.5
    assert figures["drift_20mv_db"] == 22.0
    assert figures["drift_3c_db"] == 19.0


def test_falling_notch_gives_a_negative_slope():
    print("a notch that falls with supply and rises with temperature changes both signs")
    figures = drift_figures(supply_points(-PER_MV_HZ), temperature_points(-PER_C_HZ))
    assert math.isclose(figures["notch_mhz_per_mv"], -0.135)
    assert math.isclose(figures["notch_mhz_per_c"], 1.97)


def test_lost_notch_leaves_the_rejection():
    print("a lost notch at +10 mV makes the supply slope NaN and keeps the rejections")
    supply = supply_points()
    supply[10] = (12.0, math.nan)
    figures = drift_figures(supply, temperature_points())
    assert math.isnan(figures["notch_mhz_per_mv"])
    assert figures["drift_10mv_db"] == 12.0
    assert math.isclose(figures["notch_mhz_per_c"], -1.97)


@pytest.mark.parametrize("garble", ["missing", "text", "infinite", "nan_rejection", "single"])
def test_garbled_points_fail(garble):
    print(f"garbled supply points ({garble}) must fail")
    supply = supply_points()
    if garble == "missing":
        del supply[20]
    elif garble == "text":
        supply[-10] = ("31 dB", CENTRE_HZ)
    elif garble == "infinite":
        supply[10] = (28.5, math.inf)
    elif garble == "nan_rejection":
        supply[-20] = (math.nan, CENTRE_HZ)
    else:
        supply[10] = 28.5
    with pytest.raises(ValueError):
        drift_figures(supply, temperature_points())
