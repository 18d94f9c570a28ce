"""Shared test helpers"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

CASES = Path(__file__).resolve().parent / "cases"


def biquad_db(freq, f0, q_zero, q_pole, gain=1.0):
    """Gain in dB of gain * (s^2 + s w0/Qz + w0^2) / (s^2 + s w0/Qp + w0^2)."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    w0 = 2 * np.pi * f0
    h = gain * (s * s + s * w0 / q_zero + w0 * w0) / (s * s + s * w0 / q_pole + w0 * w0)
    return 20 * np.log10(np.abs(h))


@pytest.fixture
def cases():
    return CASES
