"""Figure extraction on synthetic data"""

import math

import numpy as np
import pytest

from conftest import biquad_db
from nandu import measure
from nandu.measure import NoNotch


@pytest.mark.parametrize("f0, q_zero, q_pole", [(1089.37e6, 300.0, 3.0), (1101.11e6, 2000.0, 1.5)])
def test_notch_centre_depth_rejection(f0, q_zero, q_pole):
    print(f"biquad notch at {f0 / 1e6:.2f} MHz, Qz {q_zero:g}, Qp {q_pole:g}")
    freq = np.arange(850e6, 1350e6 + 1, 0.25e6)
    gain = biquad_db(freq, f0, q_zero, q_pole, gain=2.0)

    centre = measure.notch_centre(freq, gain)
    print(f"  centre {centre / 1e6:.4f} MHz")
    assert abs(centre - f0) < 0.05e6

    passband = biquad_db(947e6, f0, q_zero, q_pole, gain=2.0)
    least = 20 * math.log10(2.0 * q_pole / q_zero)
    depth = measure.depth_db(freq, gain)
    print(f"  depth {depth:.3f} dB, analytic {passband - least:.3f} dB")
    assert abs(depth - (passband - least)) < 0.1

    # Rejection from a passband band and a dense window band, as the trim asks for
    bands = np.concatenate([np.linspace(946e6, 948e6, 3), np.linspace(1088.9e6, 1089.1e6, 21)])
    window_max = np.max(biquad_db(np.linspace(1088.9e6, 1089.1e6, 2001), f0, q_zero, q_pole, gain=2.0))
    rejection = measure.rejection_db(bands, biquad_db(bands, f0, q_zero, q_pole, gain=2.0))
    print(f"  rejection {rejection:.3f} dB, analytic {passband - window_max:.3f} dB")
    assert abs(rejection - (passband - window_max)) < 0.1


def test_rejection_needs_window():
    print("rejection raises when the sweep misses the window or bridges it with a gap")
    freq = np.linspace(900e6, 1089.0e6, 1891)
    with pytest.raises(ValueError):
        measure.rejection_db(freq, np.zeros_like(freq))
    freq = np.array([946e6, 947e6, 948e6, 1089.05e6, 1089.2e6])
    with pytest.raises(ValueError):
        measure.rejection_db(freq, np.zeros_like(freq))


def test_gain_at():
    print("gain_at interpolates inside the sweep and raises outside")
    freq = np.array([1e9, 2e9, 3e9])
    gain = np.array([0.0, -10.0, -30.0])
    assert measure.gain_at(freq, gain, 1.5e9) == pytest.approx(-5.0)
    assert measure.gain_at(freq, gain, 2.75e9) == pytest.approx(-25.0)
    with pytest.raises(ValueError):
        measure.gain_at(freq, gain, 0.99e9)


@pytest.mark.parametrize("f0, q_zero, q_pole, why", [
    (1400e6, 300.0, 3.0, "outside the sweep above"),
    (800e6, 300.0, 3.0, "outside the sweep below"),
    (1340e6, 300.0, 3.0, "upper side point off the sweep"),
    (860e6, 300.0, 3.0, "lower side point off the sweep"),
    (1089e6, 6.0, 3.0, "only 6 dB deep"),
])
def test_no_notch(f0, q_zero, q_pole, why):
    print(f"notch {why} must raise NoNotch")
    freq = np.linspace(850e6, 1350e6, 2001)
    with pytest.raises(NoNotch):
        measure.notch_centre(freq, biquad_db(freq, f0, q_zero, q_pole))


def test_notch_depth_threshold():
    print("a notch 13 dB below its 20 MHz sides passes the 10 dB test and fails a 15 dB one")
    freq = np.linspace(850e6, 1350e6, 2001)
    gain = biquad_db(freq, 1089e6, 300.0, 60.0)
    assert abs(measure.notch_centre(freq, gain) - 1089e6) < 0.05e6
    with pytest.raises(NoNotch):
        measure.notch_centre(freq, gain, depth=15.0)


def test_p1db_tanh():
    gain = 4.0
    limit = 0.3
    theta = np.linspace(0, 2 * np.pi, 4096, endpoint=False)

    def pout_dbm(pin_dbm):
        amplitude = measure.dbm_to_peak_volts(pin_dbm) / 2
        output = limit * np.tanh(gain * amplitude * np.sin(theta) / limit)
        fundamental = 2 * np.mean(output * np.sin(theta))
        return 10 * np.log10(fundamental ** 2 / (2 * 50) / 1e-3)

    # Reference point by bisection on the continuous curve
    small = 20 * np.log10(gain)
    low, high = -60.0, 10.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        if pout_dbm(middle) - middle > small - 1:
            low = middle
        else:
            high = middle
    print(f"tanh stage, reference P1dB {low:.3f} dBm")

    pin = np.arange(-50.0, 0.0, 0.5)
    found = measure.p1db_dbm(pin, [pout_dbm(p) for p in pin])
    print(f"  from 0.5 dB steps {found:.3f} dBm")
    assert abs(found - low) < 0.2

    # Shuffled steps give the same answer; a linear stage never compresses
    order = np.random.default_rng(3).permutation(pin.size)
    assert measure.p1db_dbm(pin[order], np.array([pout_dbm(p) for p in pin])[order]) == pytest.approx(found)
    with pytest.raises(ValueError):
        measure.p1db_dbm(pin, pin + 12.0)


def test_tone_amplitudes():
    print("two tones with DC and noise on uneven time steps, amplitudes to 0.1 %")
    rng = np.random.default_rng(7)
    steps = rng.uniform(5e-12, 15e-12, 30000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    tones = {947e6: 0.12, 1089e6: 0.01}
    signal = 0.9 + rng.normal(0, 1e-4, time.size)
    for (f, amplitude), phase in zip(tones.items(), (0.4, 2.1)):
        signal += amplitude * np.cos(2 * np.pi * f * time + phase)
    found = measure.tone_amplitudes(time, signal, list(tones), 20e-9, 280e-9)
    for (f, amplitude), value in zip(tones.items(), found):
        print(f"  {f / 1e6:.0f} MHz: {value:.6f} V, set {amplitude} V")
        assert abs(value / amplitude - 1) < 1e-3


@pytest.mark.parametrize("order", [1, -1])
def test_worst(order):
    print(f"worst case, labels in {'given' if order > 0 else 'reverse'} order")
    items = [("tt", 31.2), ("ss_cold", 30.4), ("ff_hot", 33.0)][::order]
    values = dict(items)
    assert measure.worst(values, "min") == ("ss_cold", 30.4)
    assert measure.worst(values, "max") == ("ff_hot", 33.0)
    assert measure.worst(dict(items + [("mc3", float("nan"))]), "min")[0] == "mc3"
    with pytest.raises(ValueError):
        measure.worst(values, "least")


def test_noise_figure():
    print("noise figure with the source at 290 K and at twice that")
    assert measure.noise_figure_db(1e-18, 1e-18, 290.0) == pytest.approx(0.0, abs=1e-12)
    assert measure.noise_figure_db(2e-18, 1e-18, 290.0) == pytest.approx(10 * math.log10(2))
    # The source at 580 K gives twice the 290 K density, so the excess counts double
    assert measure.noise_figure_db(2e-18, 1e-18, 580.0) == pytest.approx(10 * math.log10(3))
    with pytest.raises(ValueError):
        measure.noise_figure_db(0.5e-18, 1e-18, 290.0)


def test_power_conversion():
    print("0 dBm available from 50 ohm is 0.632 V peak EMF")
    assert measure.dbm_to_peak_volts(0.0) == pytest.approx(2 * math.sqrt(2 * 50 * 1e-3))
    assert measure.dbm_to_peak_volts(-20.0) == pytest.approx(0.0632456, rel=1e-5)
    assert measure.peak_volts_to_dbm(measure.dbm_to_peak_volts(-27.5)) == pytest.approx(-27.5)
