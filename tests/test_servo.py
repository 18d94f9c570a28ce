"""Servo loop measurements"""

import math

import numpy as np
import pytest

from nandu import servo, spice
from nandu.servo import ServoError

# A loop with one controlled source: the MOS drives OUT, and GFB feeds OUT back to its gate PG3
# through a pole at the gate and one in the sensing path
LOOP_CELL = """.subckt loop vdd in out
m1 out pg3 0 0 ntest w=10u l=1u
rl vdd out 10k
rin in out 10k
esense sense 0 out 0 1
rsense sense slow 1k
csense slow 0 10p
gfb 0 pg3 slow ref 1m
rpg pg3 bias 100k
cpg pg3 0 100p
vbias bias 0 0.8
vref ref 0 1.5
.ends
"""


def loop_deck(cell, source="ac 0", control=""):
    return ("servo loop test\n.model ntest nmos level=1 vto=0.5 kp=100u\n" + cell +
            f"vdd vdd 0 3\nvin in 0 dc 1.5 {source}\nxloop vdd in out loop\n" + control + ".end\n")


def admittance_runs(ya, yb, g):
    """Probe voltage and probe current of both injections for a known loop at the break."""
    probe = ya / (ya + yb + g)
    current = (ya + g) / (ya + yb + g)
    return probe, current


def test_middlebrook_gives_the_return_ratio():
    print("two injections into a loop of known admittances give g / (Ya + Yb)")
    s = 2j * np.pi * np.logspace(3, 9, 61)
    ya = 2e-6 + s * 3.6e-12
    yb = 1e-5 + s * 0.3e-12
    g = 1e-4 / (1 + s / (2 * np.pi * 20e6))
    loop = servo.middlebrook(*admittance_runs(ya, yb, g))
    assert np.allclose(loop, g / (ya + yb), rtol=1e-9)

    # Swapping the two runs must not pass for the same answer
    probe, current = admittance_runs(ya, yb, g)
    assert not np.allclose(servo.middlebrook(current, probe), g / (ya + yb), rtol=1e-2)


def test_middlebrook_refuses_bad_runs():
    print("runs of unequal length, NaN, or a probe that sees no admittance must fail")
    with pytest.raises(ServoError):
        servo.middlebrook(np.ones(3), np.ones(4))
    with pytest.raises(ServoError):
        servo.middlebrook(np.array([0.5, np.nan]), np.array([0.5, 0.5]))
    with pytest.raises(ServoError):
        servo.middlebrook(np.array([0.2, 0.5]), np.array([0.5, 1.5]))


def two_pole(freq, gain, first, second):
    s = 2j * np.pi * freq
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_phase_margin_of_a_two_pole_loop():
    print("two-pole loop: crossing and margin against the closed form")
    freq = np.logspace(0, 10, 2001)
    gain, first, second = 3000.0, 2e3, 20e6
    margin = servo.phase_margin(freq, two_pole(freq, gain, first, second))

    # Solve |T| = 1 by bisection on the closed form
    low, high = first, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(np.array([middle]), gain, first, second)[0]) > 1:
            low = middle
        else:
            high = middle
    expected = 180 - math.degrees(math.atan(low / first) + math.atan(low / second))
    print(f"  {margin.phase_deg:.2f} deg at {margin.crossing_hz / 1e6:.3f} MHz, expected {expected:.2f} deg")
    assert margin.phase_deg == pytest.approx(expected, abs=0.2)
    assert margin.crossing_hz == pytest.approx(low, rel=0.01)
    assert margin.dc_gain_db == pytest.approx(20 * math.log10(gain), abs=0.01)


def test_phase_margin_goes_negative_past_180_degrees():
    print("three coincident poles with gain 100: unstable, so the margin must be negative")
    freq = np.logspace(0, 9, 901)
    s = 2j * np.pi * freq
    margin = servo.phase_margin(freq, 100 / (1 + s / 1e6) ** 3)
    assert margin.phase_deg < -20


def test_phase_margin_takes_the_worst_crossing():
    print("a loop that crosses unity down twice reports its least margin, whichever crossing comes first")
    decades = np.linspace(0, 9, 901)
    gain_db = np.interp(decades, [0, 5, 6.5, 7, 7.5, 9], [40, 10, -10, 6, -20, -60])
    first, last = 5.75, 7 + 6 / 26 * 0.5
    for phases, worst in (([-90, -130, -150, -170], last), ([-90, -150, -130, -170], first)):
        phase = np.interp(decades, [0, first, last, 9], phases)
        loop = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))
        margin = servo.phase_margin(10 ** decades, loop)
        print(f"  {margin.phase_deg:.2f} deg at 10^{np.log10(margin.crossing_hz):.3f} Hz")
        assert margin.phase_deg == pytest.approx(30, abs=0.05)
        assert np.log10(margin.crossing_hz) == pytest.approx(worst, abs=1e-3)


def test_phase_margin_refuses_what_it_cannot_judge():
    print("never crossing, positive feedback, NaN and a falling frequency axis must fail")
    freq = np.logspace(0, 9, 91)
    with pytest.raises(ServoError, match="never crosses"):
        servo.phase_margin(freq, two_pole(freq, 0.5, 1e3, 1e7))
    with pytest.raises(ServoError, match="negative feedback"):
        servo.phase_margin(freq, two_pole(freq, -300, 1e3, 1e7))
    broken = two_pole(freq, 300, 1e3, 1e7)
    broken[40] = np.nan
    with pytest.raises(ServoError):
        servo.phase_margin(freq, broken)
    with pytest.raises(ServoError):
        servo.phase_margin(freq[::-1], two_pole(freq, 300, 1e3, 1e7))


def test_sensitivity_peak():
    print("|1/(1+T)| of a loop gain that passes -0.5 peaks at 6.02 dB")
    assert servo.sensitivity_peak_db(np.array([10, 1 + 0j, -0.5, 0.01])) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(ServoError):
        servo.sensitivity_peak_db(np.array([10, np.nan]))


def test_low_frequency_peak():
    print("a 9 dB bump at 14 MHz over a 3 dB passband reads 6 dB; a higher point past 500 MHz is ignored")
    freq = np.logspace(5, 9.3, 431)
    gain = 3 + 6 * np.exp(-np.log(freq / 14e6) ** 2) + np.where(freq > 600e6, 20, 0)
    peak, where = servo.low_frequency_peak(freq, gain, 3.0)
    assert peak == pytest.approx(6.0, abs=0.01)
    assert where == pytest.approx(14e6, rel=0.03)

    # A falling bump leaves the largest gain at the band's low edge
    peak, where = servo.low_frequency_peak(freq, 10 - np.log10(freq), 0.0)
    assert where == pytest.approx(1e6, rel=0.03)
    assert peak == pytest.approx(4.0, abs=0.01)
    with pytest.raises(ServoError):
        servo.low_frequency_peak(freq[freq > 2e6], gain[freq > 2e6], 3.0)
    with pytest.raises(ServoError):
        servo.low_frequency_peak(freq, np.where(freq > 1e8, np.nan, gain), 3.0)


def test_break_moves_only_the_gate(cases):
    print("hierarchical netlist: the M3 gate moves, the drains and CF on PG3 stay, PG30 is another net")
    text = (cases / "servo_hierarchy.spice").read_text()
    broken, found = servo.break_loop(text)
    assert (found.subcircuit, found.net, found.devices) == ("stage", "PG3", ["XM3"])
    lines = broken.splitlines()
    moved = [line for line in lines if line.startswith("XM3 ")]
    assert moved[0].split()[:5] == ["XM3", "FILT", "servo_probe", "S3", "S3"]
    assert "as='int((nf+2)/2) * W/nf * 0.29'" in moved[0]
    assert not any(line.startswith("+ as=") for line in lines)
    for name in ("XMB PG3", "XML2 PG3", "XCF PG3", "XMX VSS PG30"):
        assert any(line.startswith(name) for line in lines)

    # The probe sits just before the end of the stage subcircuit
    ends = lines.index(".ends")
    assert lines[ends - 2:ends] == ["vservo_probe servo_probe PG3 dc 0 ac 0", "iservo_probe 0 servo_probe dc 0 ac 0"]
    assert "servo_probe" not in text
    assert servo.instance_path([broken], found.subcircuit) == "xdut.xcore.xinput"


def test_break_in_a_flat_extracted_core(cases):
    print("flat core: both pieces of M3 on xinput_PG3 move to the probe")
    broken, found = servo.break_loop((cases / "servo_flat.spice").read_text())
    assert (found.subcircuit, found.net, found.devices) == ("nandu_core", "xinput_PG3", ["X0", "X1"])
    gates = [line.split()[2] for line in broken.splitlines() if line.startswith(("X0 ", "X1 ", "X2 "))]
    assert gates == ["servo_probe", "servo_probe", "xinput_ND"]
    assert "vservo_probe servo_probe xinput_PG3 dc 0 ac 0" in broken
    assert servo.instance_path([broken], found.subcircuit) == "xdut.xcore"


def test_break_fails_plainly(cases):
    print("no gate on the net, two such nets, a taken probe name, a port, or a placed-twice cell must fail")
    text = (cases / "servo_hierarchy.spice").read_text()
    with pytest.raises(ServoError, match="no MOS gate"):
        servo.break_loop(text.replace("PG3", "PGATE"))
    with pytest.raises(ServoError, match="more than one net"):
        servo.break_loop(text.replace("XM4 FILT FILT", "XM5 FILT xother_PG3 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1\nXM4 FILT FILT"))
    with pytest.raises(ServoError):
        servo.break_loop(text + "vx servo_probe 0 0\n")
    with pytest.raises(ServoError, match="port"):
        servo.break_loop(text.replace(".subckt stage VDD VSS FILT IB", ".subckt stage VDD VSS FILT IB PG3"))
    broken, found = servo.break_loop(text)
    twice = broken.replace("xinput VDD VSS FILT IB stage", "xinput VDD VSS FILT IB stage\nxspare VDD VSS FILT IB stage")
    with pytest.raises(ServoError, match="2 times"):
        servo.instance_path([twice], found.subcircuit)


def test_injections_in_ngspice_match_the_closed_loop(tmp_path):
    print("small loop in ngspice: 1/(1+T) from the injections equals closed over held response")
    broken, found = servo.break_loop(LOOP_CELL)
    assert found.devices == ["m1"]
    freq, loop = servo.injection_runs(loop_deck(broken), tmp_path, "xloop", sweep="dec 20 10 1g")

    # The same loop driven from IN, closed and with the gate held
    responses = []
    for name, cell in (("closed", LOOP_CELL), ("held", servo.hold_loop(broken))):
        control = f".control\nset wr_vecnames\nac dec 20 10 1g\nwrdata {name}.txt v(out)\n.endc\n"
        spice.run(loop_deck(cell, "ac 1", control), tmp_path, name)
        responses.append(spice.read_table(tmp_path / f"{name}.txt", ["v(out)"])["v(out)"])
    # Compare from 1 MHz, where the 1 uF hold is a short against the gate node
    ratio = responses[0] / responses[1]
    above = freq >= 1e6
    assert np.allclose(ratio[above], 1 / (1 + loop[above]), rtol=2e-3, atol=1e-6)

    # gm 0.55 mS into 5 kohm, then 1 mS into 100 kohm
    margin = servo.phase_margin(freq, loop)
    print(f"  T(0) {margin.dc_gain_db:.1f} dB, margin {margin.phase_deg:.1f} deg at {margin.crossing_hz / 1e6:.2f} MHz")
    assert margin.dc_gain_db == pytest.approx(20 * math.log10(0.548e-3 * 5e3 * 100), abs=0.3)
    assert 60 < margin.phase_deg < 85
