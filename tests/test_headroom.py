"""Device walk for the headroom bench"""

from pathlib import Path

import pytest

from nandu.bench import SWITCH, gyrator_devices, transistors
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
    assert SWITCH.search("m.xdut.xqdac.xmsq.msky130_fd_pr__nfet_01v8")
    assert not SWITCH.search("m.xdut.xqdac.xmpq.msky130_fd_pr__pfet_01v8_lvt")


def test_gyrator_devices_in_a_flat_core():
    print("gyrator devices are told by their nets once the core is flat")
    text = (CASES / "flat_core.spice").read_text()
    names = [f"m.xdut.xcore.x{k}.msky130_fd_pr__nfet_01v8" for k in range(5)]
    assert gyrator_devices([text], names) == [names[0], names[2], names[4]]


def test_gyrator_devices_in_the_schematic():
    print("in the hierarchy the instance path names the gyrator")
    names = ["m.xdut.xcore.xgyrator.xm7.msky130_fd_pr__nfet_01v8_lvt",
             "m.xdut.xcore.xinput.xm1.msky130_fd_pr__nfet_01v8"]
    assert gyrator_devices([""], names) == names[:1]
