"""Notch drift bench"""

from __future__ import annotations

import dataclasses
import math
import sys

from . import measure, model, spice, trim
from .bench import Corner, Filter, report, trimmed, write_columns

SUPPLY_STEPS_MV = (-10, 10, -20, 20)
TEMP_STEPS_C = (-3, 3)


def _number(value, what, allow_nan=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{what} is not a number: {value!r}") from None
    if math.isinf(number) or (math.isnan(number) and not allow_nan):
        raise ValueError(f"{what} is not finite: {value!r}")
    return number


def _pair(points, step, unit):
    """(rejection, centre) at -step and +step, checked."""
    pair = []
    for signed in (-step, step):
        if signed not in points:
            raise ValueError(f"no point at {signed:+g} {unit}")
        try:
            rejection, centre = points[signed]
        except (TypeError, ValueError):
            raise ValueError(f"the point at {signed:+g} {unit} is not (rejection, centre)") from None
        pair.append((_number(rejection, f"rejection at {signed:+g} {unit}"),
                     _number(centre, f"notch centre at {signed:+g} {unit}", allow_nan=True)))
    return pair


def drift_figures(supply, temperature):
    """Drift figures from {step: (rejection_db, centre_hz)}, supply steps in mV and temperature steps in C.

    Each pair keeps its worse rejection. The sensitivities are slopes between the
    centres at -step and +step of the smaller pair, in MHz per mV and per C. A
    centre of NaN stands for a lost notch and makes its sensitivity NaN.
    """
    figures = {}
    for step in (10, 20):
        low, high = _pair(supply, step, "mV")
        figures[f"drift_{step}mv_db"] = measure.worst({"low": low[0], "high": high[0]}, "min")[1]
    low, high = _pair(temperature, 3, "C")
    figures["drift_3c_db"] = measure.worst({"low": low[0], "high": high[0]}, "min")[1]

    low, high = _pair(supply, 10, "mV")
    figures["notch_mhz_per_mv"] = (high[1] - low[1]) / 1e6 / 20
    low, high = _pair(temperature, 3, "C")
    figures["notch_mhz_per_c"] = (high[1] - low[1]) / 1e6 / 6
    return figures


def measured(plant: Filter, codes):
    """(rejection, notch centre) at codes, from one sweep as the trim's runs take it."""
    found = trim.measurement(codes, *plant.plant(*codes, *trim.REFINE_SWEEP))
    if found.centre_hz is None:
        print("  notch lost: no notch of full depth in the sweep", flush=True)
        return found.rejection_db, math.nan
    return found.rejection_db, found.centre_hz


def show(label, point, nominal):
    rejection, centre = point
    print(f"{label}: rejection {rejection:.2f} dB, notch {centre / 1e6:.3f} MHz "
          f"({(centre - nominal[1]) / 1e6:+.3f} MHz)", flush=True)


def run(corner: Corner):
    plant, result, _ = trimmed(corner)
    codes = (result.coarse, result.fcode, result.qcode)
    nominal = (result.rejection_db, result.centre_hz)
    show(f"trimmed at {corner.vdd:g} V, {corner.temp:g} C", nominal, nominal)

    # Step the temperature in the trim session
    temperature = {}
    try:
        for step in TEMP_STEPS_C:
            plant.session.command(f"option temp={corner.temp + step:g}")
            temperature[step] = measured(plant, codes)
            show(f"{step:+d} C", temperature[step], nominal)
    finally:
        plant.close()

    # Step the supply in a deck of its own, code levels following it
    supply = {}
    for step in SUPPLY_STEPS_MV:
        shifted = dataclasses.replace(corner, vdd=corner.vdd + step / 1000,
                                      folder=corner.folder / f"vdd_{step:+d}mv")
        plant = Filter(shifted)
        try:
            supply[step] = measured(plant, codes)
        finally:
            plant.close()
        show(f"{step:+d} mV", supply[step], nominal)

    # Keep every point for the datasheet
    points = [(0, 0, nominal)] + [(step, 0, supply[step]) for step in sorted(supply)]
    points += [(0, step, temperature[step]) for step in sorted(temperature)]
    rows = [(supply_step, temp_step, rejection, centre / 1e6) for supply_step, temp_step, (rejection, centre) in points]
    write_columns(corner.folder / "drift.csv", ["supply_mv", "temp_c", "rejection_db", "notch_mhz"], list(zip(*rows)))
    return drift_figures(supply, temperature)


def main():
    corner = Corner.from_environment()
    print(f"drift at {corner.name}", flush=True)
    try:
        figures = run(corner)
    except (spice.SpiceError, trim.TrimError, model.ModelError) as failure:
        print(f"drift bench failed: {failure}", flush=True)
        return 1
    report(**figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
