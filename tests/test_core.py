"""Core bench netlist readers and DAC mappings"""

from pathlib import Path

import pytest

from nandu import core, spice
from nandu.bench import Corner
from nandu.core import CoreError

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_lvt"

# Master of width 10 with its switch copy, a base unit of 40, bits of 1, 2 and 4 behind
# their switches, summed into a 1:2 PMOS mirror onto IOUT
SOURCING_DAC = f""".subckt src_dac VDD VSS IB CODE0 CODE1 CODE2 IOUT
xmaster IB IB sm VSS {NFET} L=1 W=10 nf=2 m=1
xcopy sm VDD VSS VSS {NFET} L=0.15 W=1 nf=1 m=1
xbase sum IB VSS VSS {NFET} L=1 W=40 nf=8 m=1
xunit0 sum IB s0 VSS {NFET} L=1 W=1 nf=1 m=1
xunit1 sum IB s1 VSS {NFET} L=1 W=1 nf=1 m=2
xunit2 sum IB s2 VSS {NFET} L=1 W=4 nf=1
+ m=1
xswitch0 s0 CODE0 VSS VSS {NFET} L=0.15 W=1 nf=1 m=1
xswitch1 s1 CODE1 VSS VSS {NFET} L=0.15 W=1 nf=1 m=1
xswitch2 s2 CODE2 VSS VSS {NFET} L=0.15 W=2 nf=1 m=1
xdiode sum sum VDD VDD {PFET} L=1 W=10 nf=2 m=1
xout IOUT sum VDD VDD {PFET} L=1 W=20 nf=4 m=1
.ends
.end
"""

# Master of width 5 and two bits of 1 and 2 sinking from IOUT, with no base
SINKING_DAC = f""".subckt sink_dac VDD VSS IB QCODE0 QCODE1 IOUT
xmaster IB IB VSS VSS {NFET} L=1 W=5 nf=1 m=1
xunit1 IOUT IB n1 VSS {NFET} L=1 W=2 nf=1 m=1
xunit0 IOUT IB n0 VSS {NFET} L=1 W=1 nf=1 m=1
xswitch1 n1 QCODE1 VSS VSS {NFET} L=0.15 W=1 nf=1 m=1
xswitch0 n0 QCODE0 VSS VSS {NFET} L=0.15 W=1 nf=1 m=1
.ends
"""

SCHEMATIC_CORE = """.subckt nandu_input VDD VSS RFIN FILT IB
.ends
.subckt nandu_bank FILT N1 COARSE0 COARSE1 VSS
.ends
.subckt nandu_gyrator VDD VSS N1 IB VBIAS3 VBIAS4
.ends
.subckt nandu_core VDD VSS RFIN FILT N1 COARSE0 COARSE1 IB_IN IB_GYR VBIAS3 VBIAS4
xinput VDD VSS RFIN FILT IB_IN nandu_input
xbank FILT N1 COARSE0 COARSE1 VSS nandu_bank
xgyrator VDD VSS N1 IB_GYR VBIAS3 VBIAS4 nandu_gyrator
.ends nandu_core
"""

EXTRACTED_CORE = f"""* nandu_core, extracted
.subckt nandu_core VDD VSS RFIN FILT N1 COARSE0 COARSE1 IB_IN IB_GYR VBIAS3 VBIAS4
X0 FILT FILT VDD VDD {PFET} ad=0.8 pd=5.3 as=0.8 ps=5.3 w=5 l=0.15
X1 N1 FILT sky130_fd_pr__cap_mim_m3_1 l=13.36 w=13.36
.ends
"""

BUFFER = f""".subckt nandu_buffer VDD VSS IN OUT IB
XMF VDD IN OUT VSS {NFET} L=0.15 W=40 nf=8 m=1
.ends
"""


def corner(tmp_path):
    return Corner("tt", 1.8, 27.0, Path("/kit/header.spice"), Path("/run/cells.spice"), tmp_path)


def test_sourcing_dac_follows_its_widths():
    print("a sourcing DAC of known widths gives 20 uA x 2 x width / 10 at each code")
    dac = core.read_dac(SOURCING_DAC, "src_dac", "CODE", reference_amps=20e-6)
    assert dac.sources
    assert len(dac.amps) == 8
    assert dac.current(0) == pytest.approx(160e-6)
    assert dac.current(1) == pytest.approx(164e-6)
    assert dac.current(2) == pytest.approx(168e-6)
    assert dac.current(4) == pytest.approx(176e-6)
    assert dac.current(5) == pytest.approx(180e-6)
    assert dac.current(7) == pytest.approx(188e-6)
    assert dac.describe("CODE") == "160.00 uA + CODE x 4.000 uA"


def test_sinking_dac_follows_its_widths():
    print("a sinking DAC with its bits listed high first gives 4 uA per LSB and nothing at code 0")
    dac = core.read_dac(SINKING_DAC, "sink_dac", "QCODE", reference_amps=20e-6)
    assert not dac.sources
    assert dac.amps == pytest.approx((0.0, 4e-6, 8e-6, 12e-6))


def test_dac_refuses_codes_outside_its_range():
    print("codes below 0, past the top, fractional or boolean must fail")
    dac = core.read_dac(SOURCING_DAC, "src_dac", "CODE")
    for code in (-1, 8, 2.0, 2.5, True, "3", None):
        with pytest.raises(ValueError):
            dac.current(code)


def test_dac_reader_refuses_broken_netlists():
    print("a missing cell, master, switch or bit, a stray unit or a missing mirror must fail")
    with pytest.raises(CoreError, match="no subcircuit"):
        core.read_dac(SOURCING_DAC, "other_dac", "CODE")
    with pytest.raises(CoreError, match="diode on IB"):
        core.read_dac(SOURCING_DAC.replace("xmaster IB IB", "xmaster IB nb"), "src_dac", "CODE")
    with pytest.raises(CoreError, match="no switch"):
        core.read_dac(SOURCING_DAC, "src_dac", "FCODE")
    with pytest.raises(CoreError, match="not 0 to n-1"):
        core.read_dac(SOURCING_DAC.replace("xswitch1 s1 CODE1", "xswitch1 s1 CODE3"), "src_dac", "CODE")
    with pytest.raises(CoreError, match="neither VSS nor a switch"):
        core.read_dac(SOURCING_DAC.replace("xbase sum IB VSS", "xbase sum IB sx"), "src_dac", "CODE")
    with pytest.raises(CoreError, match="PMOS mirror"):
        core.read_dac(SOURCING_DAC.replace("xout IOUT", "xout OTHER"), "src_dac", "CODE")
    with pytest.raises(CoreError, match="plain number"):
        core.read_dac(SOURCING_DAC.replace("W=40", "W='40*2'"), "src_dac", "CODE")


def test_dac_reader_refuses_a_cell_with_its_own_master():
    print("units on a master of the cell's own, as in the Q DAC with its Vbe / R generator, give no currents by width")
    own = (SINKING_DAC.replace("xunit1 IOUT IB", "xunit1 IOUT qm").replace("xunit0 IOUT IB", "xunit0 IOUT qm")
           .replace(".ends", f"xown qm qm VSS VSS {NFET} L=1 W=5 nf=1 m=1\n.ends"))
    with pytest.raises(CoreError, match="no unit is gated by IB"):
        core.read_dac(own, "sink_dac", "QCODE")


def test_core_view_tells_schematic_from_extracted():
    print("a hierarchical core reads as the schematic, a flat one as extracted")
    assert core.core_view(SCHEMATIC_CORE + BUFFER) == "schematic"
    assert core.core_view(EXTRACTED_CORE) == "extracted"


def test_core_view_refuses_a_netlist_without_the_core_or_its_parts():
    print("no core, or a schematic core missing a child cell, must fail")
    with pytest.raises(CoreError, match="nandu_core"):
        core.core_view(BUFFER)
    without_bank = SCHEMATIC_CORE.replace(".subckt nandu_bank", ".subckt nandu_other")
    with pytest.raises(CoreError, match="nandu_bank"):
        core.core_view(without_bank)
    without_instance = SCHEMATIC_CORE.replace("xgyrator VDD VSS N1 IB_GYR VBIAS3 VBIAS4 nandu_gyrator\n", "")
    with pytest.raises(CoreError, match="nandu_gyrator"):
        core.core_view(without_instance)


def test_dac_deck_holds_one_copy_at_each_code(tmp_path):
    print("the deck instantiates a copy per code with its code pins on the rails")
    deck, codes = core.dac_deck(corner(tmp_path), SINKING_DAC, "sink_dac", "QCODE", 1.2)
    assert codes == 4
    assert "x2 vdd 0 ib2 0 vdd iout2 sink_dac" in deck
    assert "x1 vdd 0 ib1 vdd 0 iout1 sink_dac" in deck
    assert "vout3 iout3 0 1.2" in deck
    assert deck.count(".end\n") == 1
    with pytest.raises(CoreError, match="port"):
        core.dac_deck(corner(tmp_path), SINKING_DAC.replace("IOUT\n", "OUT\n", 1), "sink_dac", "QCODE", 1.2)


def test_dac_amps_reads_both_directions():
    print("sourced currents read positive, sunk ones negative, and the wrong sign fails")
    log = "".join(f"i(vout{code}) = {value}\n" for code, value in enumerate(("-0.0", "-2.0e-06", "-4.1e-06")))
    log += "v(ib0) = 0.71\n"
    dac, volts = core.dac_amps(log, 3, sources=False)
    assert dac.amps == pytest.approx((0.0, 2e-6, 4.1e-6))
    assert volts == pytest.approx(0.71)
    with pytest.raises(CoreError, match="sinks"):
        core.dac_amps(log, 3, sources=True)


def test_dac_amps_refuses_a_short_or_garbled_log():
    print("a log without every code, without the reference voltage or with a garbled number must fail")
    with pytest.raises(spice.SpiceError):
        core.dac_amps("i(vout0) = 1e-4\nv(ib0) = 0.7\n", 2, sources=True)
    with pytest.raises(spice.SpiceError):
        core.dac_amps("i(vout0) = 1e-4\ni(vout1) = 1.2e-4\n", 2, sources=True)
    with pytest.raises(spice.SpiceError):
        core.dac_amps("i(vout0) = 1e-4\ni(vout1) = 1.2e-4x\nv(ib0) = 0.7\n", 2, sources=True)


BIAS = """.subckt nandu_bias VDD VSS IREF IB_IN IB_BUF IB_GYR
xmirror IREF IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 m=1
.ends
.end
"""


def test_bias_deck_holds_every_output(tmp_path):
    print("each bias output gets its own holding source at its voltage, and a missing one fails")
    hold = {"ib_in": 0.71, "ib_buf": 0.65, "ib_gyr": 0.69}
    deck, outputs = core.bias_deck(corner(tmp_path), BIAS, hold)
    assert outputs == ["ib_in", "ib_buf", "ib_gyr"]
    assert "xbias vdd 0 iref ib_in ib_buf ib_gyr nandu_bias" in deck
    assert "vib_buf ib_buf 0 0.65" in deck
    assert "iref vdd iref 1e-05" in deck
    assert "print i(vib_in) i(vib_buf) i(vib_gyr)" in deck
    assert deck.count(".end\n") == 1
    with pytest.raises(CoreError, match="outputs"):
        core.bias_deck(corner(tmp_path), BIAS, {"ib_in": 0.71, "ib_gyr": 0.69})


def test_bias_amps_refuses_a_starved_output_or_a_short_log():
    print("the currents read back by name, a starved output or a missing one fails")
    log = "i(vib_in) = 1.98e-05\ni(vib_buf) = 1.68e-05\ni(vib_gyr) = 2.03e-05\n"
    amps = core.bias_amps(log, ["ib_in", "ib_buf", "ib_gyr"])
    assert amps == pytest.approx({"ib_in": 19.8e-6, "ib_buf": 16.8e-6, "ib_gyr": 20.3e-6})
    with pytest.raises(CoreError, match="ib_buf"):
        core.bias_amps(log.replace("1.68e-05", "-1.68e-05"), ["ib_in", "ib_buf", "ib_gyr"])
    with pytest.raises(spice.SpiceError):
        core.bias_amps(log, ["ib_in", "ib_buf", "ib_gyr", "ib_fdac"])


def test_core_deck_drives_the_core_and_loads_it_with_the_buffer(tmp_path):
    print("the core deck holds the stand-ins at the given codes and the buffer's own netlist once")
    dac = core.read_dac(SOURCING_DAC, "src_dac", "CODE", reference_amps=20e-6)
    sink = core.read_dac(SINKING_DAC, "sink_dac", "QCODE", reference_amps=20e-6)
    deck = core.core_deck(corner(tmp_path), dac, sink, codes=(2, 5, 3), buffer=BUFFER + ".end\n")
    assert "xcore vdd 0 rfin filt n1 coarse0 coarse1 ib_in ib_gyr vbias3 vbias4 nandu_core" in deck
    assert "xbuffer vdd 0 filt out ib_buf nandu_buffer" in deck
    assert deck.count(".subckt nandu_buffer") == 1
    assert deck.count(".end\n") == 1
    assert "ifdac vdd vbias3 0.00018" in deck
    assert "iqdac vbias4 0 1.2e-05" in deck
    assert "vcoarse0 coarse0 0 dc 0" in deck and "vcoarse1 coarse1 0 dc 1.8" in deck
    assert "rsrc src rfin 50" in deck
    with pytest.raises(ValueError):
        core.core_deck(corner(tmp_path), dac, sink, codes=(0, 8, 0))
