"""Device walk for the headroom bench"""

from pathlib import Path

import pytest

from nandu.bench import SWITCH, transistors
from nandu.spice import SpiceError

CASES = Path(__file__).parent / "cases"


def test_every_transistor_is_found_with_its_full_name():
    print("two leaf instances and one device at the top")
    names = transistors([(CASES / "hierarchy.spice").read_text()], top="top", prefix="xdut")
    assert names == ["m.xdut.xleft.xm1.msky130_fd_pr__nfet_01v8",
                     "m.xdut.xmp.msky130_fd_pr__pfet_01v8_lvt",
                     "m.xdut.xright.xm1.msky130_fd_pr__nfet_01v8"]


def test_missing_top_fails():
    print("a netlist without the top cell must fail")
    with pytest.raises(SpiceError):
        transistors([(CASES / "hierarchy.spice").read_text()], top="nandu_notch")


def test_switches_are_told_apart():
    print("DAC and bank switches and the always-on copy are left out, the buffer sink is not")
    assert SWITCH.search("m.xdut.xfdac.xms3.msky130_fd_pr__nfet_01v8")
    assert SWITCH.search("m.xdut.xcore.xbank.xms0.msky130_fd_pr__nfet_01v8")
    assert not SWITCH.search("m.xdut.xbuffer.xmsk.msky130_fd_pr__nfet_01v8")
    assert SWITCH.search("m.xdut.xfdac.xmsm.msky130_fd_pr__nfet_01v8")
