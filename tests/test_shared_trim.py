"""Trim results shared between the benches of one run"""

import pytest

from nandu import bench, trim

RESULT = trim.TrimResult(coarse=1, fcode=8, qcode=3, centre_hz=1089.2e6, rejection_db=44.3,
                         gain_db=3.2, depth_db=50.0, calls=45)


class FakeFilter:
    """Stands in for the loaded ngspice filter; counts nothing but its closing."""

    def __init__(self, corner):
        self.corner = corner
        self.runs = 45
        self.closed = False

    def plant(self, *arguments):
        raise AssertionError("the fake search never sweeps")

    def close(self):
        self.closed = True


@pytest.fixture
def shared(tmp_path, monkeypatch):
    """A corner written to tmp_path, with the shared folder there and a counting search."""
    monkeypatch.setattr(bench, "SHARED_TRIMS", tmp_path / "trim")
    monkeypatch.setattr(bench, "Filter", FakeFilter)
    searches = []

    def search(plant, log=print, **keywords):
        searches.append(plant.__self__.corner.netlist.read_text())
        log("search line")
        return RESULT

    monkeypatch.setattr(trim, "trim", search)
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* tt\n.temp 27\n")
    netlist.write_text(".subckt nandu_core a b\n.ends\n")
    corner = bench.Corner("tt", 1.8, 27.0, header, netlist, tmp_path / "run")
    return corner, searches


def test_second_bench_takes_the_first_result(shared, capsys):
    print("a second bench on the same deck takes the kept result and its log without searching again")
    corner, searches = shared
    first = bench.trimmed(corner)[1]
    second = bench.trimmed(corner)[1]
    assert len(searches) == 1
    assert first == second == RESULT
    printed = capsys.readouterr().out
    assert printed.count("search line") == 2
    assert "its result is taken" in printed


@pytest.mark.parametrize("text, searches_expected, what", [
    (".subckt nandu_core a b\nr1 a b 1k\n.ends\n", 2, "a changed cell netlist, as a planted fault gives, runs its own search"),
    ("* The cells of bench tune\n.subckt nandu_core a b\n.ends\n", 1,
     "the cells file of another bench differs only in its comment lines and shares the search"),
])
def test_second_cells_file(shared, text, searches_expected, what):
    print(what)
    corner, searches = shared
    bench.trimmed(corner)
    corner.netlist.write_text(text)
    bench.trimmed(corner)
    assert len(searches) == searches_expected


def test_other_temperature_searches_again(shared):
    print("the same files at another temperature run their own search")
    corner, searches = shared
    bench.trimmed(corner)
    bench.trimmed(bench.Corner("tt", 1.8, 30.0, corner.header, corner.netlist, corner.folder))
    assert len(searches) == 2


def test_failed_search_keeps_nothing(shared, monkeypatch):
    print("a search that fails leaves no result behind, and the next bench searches again")
    corner, searches = shared

    def failing(plant, log=print, **keywords):
        searches.append("failed")
        raise trim.TrimError("no notch")

    monkeypatch.setattr(trim, "trim", failing)
    with pytest.raises(trim.TrimError):
        bench.trimmed(corner)
    with pytest.raises(trim.TrimError):
        bench.trimmed(corner)
    assert searches == ["failed", "failed"]
