"""ngspice runners and readers"""

import numpy as np
import pytest

from nandu import spice
from nandu.spice import SpiceError

RC_DECK = """tiny rc
v1 in 0 dc 0 ac 1 sin(0 1 1meg)
r1 in out 1k
c1 out 0 159p
.control
set wr_vecnames
set wr_singlescale
ac lin 5 100k 2meg
wrdata ac.txt v(out) v(in)
noise v(out) v1 lin 5 100k 2meg
setplot noise1
wrdata noise.txt onoise_spectrum
tran 10n 2u
wrdata tran.txt v(out)
meas tran vmax max v(out)
meas tran never when v(out)=5
echo "corner_gain = 1.25"
.endc
.end
"""


def rc_gain(freq, r=1e3, c=159e-12):
    return 1 / (1 + 2j * np.pi * freq * r * c)


def test_run_and_tables(tmp_path):
    print("RC deck in batch: AC, noise and tran tables, printed values")
    log = spice.run(RC_DECK, tmp_path, "rc", timeout=60, allowed_measures=["never"])
    assert (tmp_path / ".spiceinit").read_text().startswith("set num_threads=1")

    ac = spice.read_table(tmp_path / "ac.txt", ["v(out)", "v(in)"], rows=5)
    assert np.iscomplexobj(ac["v(out)"])
    assert np.allclose(ac["frequency"], np.linspace(100e3, 2e6, 5))
    assert np.allclose(ac["v(out)"], rc_gain(ac["frequency"]), rtol=1e-6)

    # Output noise of an RC is the resistor's 4kTR shaped by the same pole
    noise = spice.read_table(tmp_path / "noise.txt", ["onoise_spectrum"], rows=5)
    expected = np.sqrt(4 * 1.380649e-23 * 300.15 * 1e3) * np.abs(rc_gain(noise["frequency"]))
    assert np.allclose(noise["onoise_spectrum"], expected, rtol=1e-3)

    tran = spice.read_table(tmp_path / "tran.txt", ["v(out)"], rows=100)
    assert tran["time"][-1] == pytest.approx(2e-6)
    assert np.isrealobj(tran["v(out)"])

    found = spice.values(log, ["corner_gain", "vmax"])
    print(f"  values {found}")
    assert found["corner_gain"] == 1.25
    assert found["vmax"] == pytest.approx(np.max(tran["v(out)"]), rel=1e-3)
    with pytest.raises(SpiceError):
        spice.values(log, ["never"])


def test_run_failures(tmp_path):
    print("batch runs that must raise: unknown subcircuit, failed measure, missing vector")
    broken = RC_DECK.replace("c1 out 0 159p", "x1 out 0 nosuchsub")
    with pytest.raises(SpiceError, match="nosuchsub"):
        spice.run(broken, tmp_path, "broken", timeout=60)
    with pytest.raises(SpiceError, match="never"):
        spice.run(RC_DECK, tmp_path, "strict", timeout=60)
    missing = RC_DECK.replace("wrdata tran.txt v(out)", "wrdata tran.txt v(nowhere)")
    with pytest.raises(SpiceError):
        spice.run(missing, tmp_path, "missing", timeout=60, allowed_measures=["never"])


def test_table_cases(cases):
    print("stored wrdata tables: good, cut mid-line or mid-field, garbled, NaN, short, wrong name")
    good = spice.read_table(cases / "ac_good.txt", ["V(OUT)"], rows=5)
    assert good["v(out)"][0] == pytest.approx(0.990118088 - 0.0989154172j)
    for name in ("ac_cut.txt", "ac_cut_field.txt", "ac_garbled.txt", "ac_nan.txt", "absent.txt"):
        with pytest.raises(SpiceError):
            spice.read_table(cases / name, ["v(out)"])
    with pytest.raises(SpiceError):
        spice.read_table(cases / "ac_good.txt", ["v(out)"], rows=6)
    with pytest.raises(SpiceError):
        spice.read_table(cases / "ac_good.txt", ["v(mid)"])


def test_log_cases(cases):
    print("stored logs: error line, failed measures, garbled and missing values")
    assert spice.error_lines((cases / "unknown_subckt.log").read_text())
    measured = (cases / "measure_failed.log").read_text()
    failed = ["t1", "t2", "t3", "t4", "c1", "c2"]
    assert spice.error_lines(measured, failed) == []
    assert any("t3" in line for line in spice.error_lines(measured, failed[:2] + failed[3:]))
    assert spice.values(measured, ["ok1", "c3"])["ok1"] == pytest.approx(0.9981536)
    with pytest.raises(SpiceError):
        spice.values(measured, ["t2"])
    with pytest.raises(SpiceError):
        spice.values((cases / "value_garbled.log").read_text(), ["ok1"])


def test_session(tmp_path):
    print("shared-library session: AC, alter, fresh vectors, errors")
    deck = "\n".join(RC_DECK.splitlines()[:4]) + "\n.end\n"
    with spice.Session(deck, tmp_path) as session:
        session.command("ac lin 5 100k 2meg")
        freq = session.vector("frequency")
        assert np.allclose(session.vector("v(out)"), rc_gain(freq), rtol=1e-6)

        session.command("alter r1 = 2k")
        session.command("ac lin 7 100k 2meg")
        freq = session.vector("frequency")
        assert freq.size == 7
        assert np.allclose(session.vector("v(out)"), rc_gain(freq, r=2e3), rtol=1e-6)

        # A failed analysis must not leave the last vectors readable
        with pytest.raises(SpiceError):
            session.command("dc vnosuch 0 1 0.1")
        with pytest.raises(SpiceError):
            session.vector("v(out)")
        with pytest.raises(SpiceError):
            session.command("alter rnosuch = 1k")
        with pytest.raises(SpiceError):
            spice.Session(deck, tmp_path / "second")

        session.command("noise v(out) v1 lin 3 100k 2meg")
        assert session.vector("noise1.onoise_spectrum").size == 3

    # A new session can start once the first is closed
    with spice.Session(deck, tmp_path) as session:
        session.command("op")
        assert session.vector("v(out)")[0] == pytest.approx(0.0)
    assert "Circuit: tiny rc" in (tmp_path / "session.log").read_text()
