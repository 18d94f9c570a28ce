"""Model fit, its equations and its comparison codes"""

import re

import numpy as np
import pytest

from nandu import model, spice
from nandu.model import FIT_SWEEP, Fit, ModelMap

FREQ = np.linspace(*FIT_SWEEP)
S = 2j * np.pi * FREQ
GMS = dict(gm6=19.4e-3, gm7=1.94e-3, gm8=1.54e-3)
GYRATOR = dict(c_1=339e-15, c_q=59e-15, c_4=53e-15, c_n3=556e-15, g_1=-14.4e-3, g_3=26.9e-6)
STAGE = dict(gm_in=24.5e-3, r_l=126.0, c_p=728e-15, a_buf=0.83, tau_buf=20e-12)
BANK = dict(c_n=558e-15, g_n=13e-6, r_n=2.0, c_f=-14e-15, g_f=1e-6, c_sw=36e-15, g_sw=20e-6)


def solve(y_in, y_b, y_g, drive):
    """Filt and n1 voltages of the three arms for a current drive (into filt, into n1)."""
    matrix = np.array([[y_in + y_b, -y_b], [-y_b, y_b + y_g]]).transpose(2, 0, 1)
    return np.linalg.solve(matrix, np.stack(drive, axis=-1)[..., None])[..., 0]


def test_gyrator_fit_recovers_its_values():
    admittance = model.gyrator_admittance(FREQ, **GMS, **GYRATOR)
    values, error = model.fit_gyrator(FREQ, admittance, **GMS)
    print({key: f"{value:.4g}" for key, value in values.items()}, f"residual {error:.1e}")
    assert error < 1e-8
    for key, value in GYRATOR.items():
        assert values[key] == pytest.approx(value, rel=1e-5), key


def test_gyrator_fit_follows_a_changed_value():
    # A factor of 2 in c_q must come back as such, not be taken up elsewhere
    doubled = dict(GYRATOR, c_q=2 * GYRATOR["c_q"])
    values, _ = model.fit_gyrator(FREQ, model.gyrator_admittance(FREQ, **GMS, **doubled), **GMS)
    print(f"c_q {1e15 * values['c_q']:.2f} fF")
    assert values["c_q"] == pytest.approx(2 * GYRATOR["c_q"], rel=1e-5)
    assert values["c_n3"] == pytest.approx(GYRATOR["c_n3"], rel=1e-5)


def test_gyrator_fit_refuses_an_admittance_it_cannot_hold():
    with pytest.raises(model.ModelError):
        model.fit_gyrator(FREQ, 1 / (50.0 + S * 10e-9), **GMS)


def test_port_split_recovers_the_arms_and_the_drive():
    y_in = 1 / 126.0 + S * 728e-15
    y_b = 30e-6 + S * 486e-15
    y_g = model.gyrator_admittance(FREQ, **GMS, **GYRATOR)
    current = 23e-3 * np.exp(-1j * (np.pi - 0.4 - S.imag * 20e-12))
    zero = np.zeros_like(current)
    v_rfin = solve(y_in, y_b, y_g, (current, zero))
    v_n1 = solve(y_in, y_b, y_g, (zero, zero + 1))
    found = model.port_split({"filt": v_rfin[:, 0], "n1": v_rfin[:, 1]}, {"filt": v_n1[:, 0], "n1": v_n1[:, 1]})
    for name, got, want in zip(("Y_in", "Y_b", "Y_g", "J"), found, (y_in, y_b, y_g, current)):
        print(f"{name}: largest relative error {np.max(np.abs(got / want - 1)):.1e}")
        np.testing.assert_allclose(got, want, rtol=1e-9)


def test_coarse_fit_books_every_change_to_the_bank():
    y_in = 1 / 126.0 + S * 728e-15
    y_g = model.gyrator_admittance(FREQ, **GMS, **GYRATOR)
    y_b = BANK["g_n"] + 1 / (BANK["r_n"] + 1 / (S * BANK["c_n"]))
    current = 23e-3 * np.exp(-1j * 2.8)
    volts = solve(y_in + BANK["g_f"] + S * BANK["c_f"], y_b, y_g + BANK["g_sw"] + S * BANK["c_sw"],
                  (current + 0 * S, 0 * S))
    bank, error = model.fit_coarse(FREQ, {"filt": volts[:, 0], "n1": volts[:, 1]}, current, y_in, y_g)
    print({key: f"{value:.4g}" for key, value in bank.items()}, f"residual {error:.1e}")
    assert error < 1e-3
    for key in ("c_n", "c_f", "c_sw"):
        assert bank[key] == pytest.approx(BANK[key], rel=1e-3), key
    assert bank["r_n"] == pytest.approx(BANK["r_n"], rel=0.02)
    for key in ("g_n", "g_f", "g_sw"):
        assert bank[key] == pytest.approx(BANK[key], abs=0.5e-6), key


def test_bank_fit():
    c_n, g_n, r_n = model.fit_bank(FREQ, 34e-6 + S * 486.4e-15)
    print(f"c_n {1e15 * c_n:.2f} fF, g_n {1e6 * g_n:.2f} uS, r_n {r_n:.3f} ohm")
    assert c_n == pytest.approx(486.4e-15, rel=1e-9)
    assert g_n == pytest.approx(34e-6, rel=1e-6)
    assert r_n == pytest.approx(0, abs=1e-9)


def test_interpolation_is_exact_on_its_polynomials():
    assert model.quadratic([0, 16, 31], [1.0, 3.0, 2.0], 16) == pytest.approx(3.0)
    cubic = np.poly1d([0.01, -0.2, 1.0, 5.0])
    points = [0, 4, 8, 12, 15]
    for code in range(16):
        assert model.local_cubic(points, cubic(points), code) == pytest.approx(cubic(code), rel=1e-9)
    # Below QCODE 8 the cubic takes the four lowest points alone, above it the four highest
    moved_top = np.array(cubic(points)) + np.array([0, 0, 0, 0, 1.0])
    moved_bottom = np.array(cubic(points)) + np.array([1.0, 0, 0, 0, 0])
    assert model.local_cubic(points, moved_top, 2) == pytest.approx(cubic(2), rel=1e-9)
    assert model.local_cubic(points, moved_bottom, 13) == pytest.approx(cubic(13), rel=1e-9)
    assert model.local_cubic(points, moved_top, 13) != pytest.approx(cubic(13), rel=1e-3)


def fit_of(gyrators=None):
    """A Fit whose gyrator holds the test's values at every fitted setting, c_q moving with QCODE."""
    settings = [(f, model.BASE[2]) for f in model.FCODE_POINTS] + [(model.BASE[1], q) for q in model.QCODE_POINTS]
    gyrators = gyrators or {setting: {**GMS, **GYRATOR, "c_q": GYRATOR["c_q"] * (1 + 0.02 * setting[1])}
                            for setting in settings}
    banks = {coarse: dict(BANK, c_n=BANK["c_n"] * (1 + 0.15 * coarse)) for coarse in range(4)}
    return Fit(dict(STAGE), banks, gyrators, runs=model.FIT_RUNS)


def test_fit_parameters_name_every_model_parameter():
    source = model.MODEL_SOURCE.read_text()
    declared = set(re.findall(r"parameter\s+real\s+(\w+)", source))
    parameters = fit_of().parameters(2, 7, 11)
    print(sorted(declared))
    assert declared == set(model.INSTANCE_KEYS) == set(parameters)
    assert parameters["c_q"] == pytest.approx(GYRATOR["c_q"] * 1.22, rel=1e-9)
    assert parameters["c_n"] == pytest.approx(BANK["c_n"] * 1.3, rel=1e-9)


def closed_form(parameters, freq):
    """Gain RFIN to OUT of the model's equations, written out."""
    s = 2j * np.pi * freq
    p = parameters
    y_in = 1 / p["r_l"] + s * p["c_p"] + p["g_f"] + s * p["c_f"]
    y_b = p["g_n"] + 1 / (p["r_n"] + 1 / (s * p["c_n"]))
    gyrator = {key: p[key] for key in (*GMS, *GYRATOR)}
    y_g = model.gyrator_admittance(freq, **gyrator) + p["g_sw"] + s * p["c_sw"]
    filt = -p["gm_in"] * (y_b + y_g) / (y_in * (y_b + y_g) + y_b * y_g)
    return filt * p["a_buf"] / (1 + s * p["tau_buf"])


def test_verilog_a_model_follows_its_equations(tmp_path):
    fitted = fit_of()
    codes = [(0, 16, 8), (3, 2, 13)]
    sweeps = {"check": (900e6, 1300e6, 41)}
    print(f"simulating {model.MODEL_OSDI.name} at {codes}")
    swept = model.simulate(fitted, codes, tmp_path, sweeps)
    freq, gains = swept["check"]
    for code in codes:
        expected = 20 * np.log10(np.abs(closed_form(fitted.parameters(*code), freq)))
        print(f"{code}: largest difference {np.max(np.abs(gains[code] - expected)):.2e} dB")
        np.testing.assert_allclose(gains[code], expected, atol=1e-6)


def test_gyrator_devices_in_both_views(cases):
    flat = model.gyrator_devices((cases / "gyrator_flat.spice").read_text(), "xdut.xcore")
    print(flat)
    assert flat == {"gm6": ["m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8_lvt", "m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8_lvt"],
                    "gm7": ["m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8_lvt", "m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8_lvt"],
                    "gm8": ["m.xdut.xcore.x4.msky130_fd_pr__nfet_01v8_lvt"]}
    hierarchy = model.gyrator_devices((cases / "gyrator_hierarchy.spice").read_text())
    assert hierarchy == {"gm6": ["m.xcore.xgyrator.xm6.msky130_fd_pr__nfet_01v8_lvt"],
                         "gm7": ["m.xcore.xgyrator.xm7.msky130_fd_pr__nfet_01v8_lvt"],
                         "gm8": ["m.xcore.xgyrator.xm8.msky130_fd_pr__nfet_01v8_lvt"]}


def test_gyrator_devices_missing_fail(cases):
    text = (cases / "gyrator_flat.spice").read_text()
    without = "\n".join(line for line in text.splitlines() if not line.startswith("X4 "))
    with pytest.raises(model.ModelError, match="M8"):
        model.gyrator_devices(without)


def depths_map(deepest):
    """A ModelMap with depths only: 40 dB at deepest[coarse], 30 dB one QCODE either side."""
    depths = {}
    for coarse in range(4):
        for fcode in range(32):
            for qcode in range(16):
                step = abs(qcode - deepest[coarse])
                depths[coarse, fcode, qcode] = {0: 40.0, 1: 30.0, 2: 26.0}.get(step)
    return ModelMap({code: (1e9 if depth else None) for code, depth in depths.items()}, depths, None, None)


def test_comparison_codes_spread_over_every_coarse_code():
    picked = model.comparison_codes(depths_map({0: 6, 1: 3, 2: 2, 3: 0}))
    print(picked)
    assert len(picked) >= 12
    assert {code[0] for code in picked} == {0, 1, 2, 3}
    assert {code[1] for code in picked} == set(model.COMPARE_FCODES)
    assert (1, 12, 3) in picked and (1, 12, 5) in picked and (3, 12, 2) in picked
    assert not set(model.FCODE_POINTS) & {code[1] for code in picked}


def test_raw_reader(cases):
    table = spice.read_raw(cases / "ac_small.raw", ["v(a)", "V(B)"])
    print(table["frequency"], table["v(b)"])
    np.testing.assert_allclose(table["frequency"], np.linspace(1e8, 5e8, 5))
    np.testing.assert_allclose(table["v(a)"], np.ones(5))
    expected = 1 / (1 + 2j * np.pi * table["frequency"] * 1e3 * 1e-12)
    np.testing.assert_allclose(table["v(b)"], expected, rtol=1e-9)


@pytest.mark.parametrize("damage", ["cut", "header", "count", "nan", "missing"])
def test_raw_reader_refuses_a_damaged_file(cases, tmp_path, damage):
    data = (cases / "ac_small.raw").read_bytes()
    names = ["v(a)", "v(b)"]
    if damage == "cut":
        data = data[:-8]
    elif damage == "header":
        data = data.replace(b"\t1\tv(a)\tvoltage", b"\tv(a)\tvoltage")
    elif damage == "count":
        data = data.replace(b"No. Points: 5", b"No. Points: 6")
    elif damage == "nan":
        data = data[:-8] + np.array([np.nan]).tobytes()
    else:
        names.append("v(c)")
    path = tmp_path / "damaged.raw"
    path.write_bytes(data)
    with pytest.raises(spice.SpiceError) as raised:
        spice.read_raw(path, names)
    print(f"{damage}: {raised.value}")
