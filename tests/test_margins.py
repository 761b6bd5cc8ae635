# ==================================================================
# test_margins.py  margins table
# ==================================================================
import pathlib

import pytest

from melcor import margins

CASES = pathlib.Path(__file__).parent / "cases"


def rows_of(lines):
    return {line.split(" | ")[0].strip("| "): line.split(" | ") for line in lines[2:]}


def test_known_margins():
    limits = margins.read_limits(CASES / "margins_limits.toml")
    lines = margins.table(limits, [("run A", margins.read_values(CASES / "margins_values.csv"))])
    rows = rows_of(lines)
    # ratio: 8.10 lies 0.02 under the max, nearer than 7.95 to the min (0.07)
    assert rows["ratio"][2] == "8.1" and rows["ratio"][4] == "ss_hot"
    assert float(rows["ratio"][5]) == pytest.approx(0.02)
    assert float(rows["noise"][5]) == pytest.approx(90)
    assert rows["noise"][6] == "extracted"
    assert float(rows["margin_deg"][5]) == pytest.approx(3.5)
    assert rows["margin_deg"][4] == "ff_hot temp=-40"
    assert float(rows["noise_stretch (stretch)"][5]) == pytest.approx(-10)
    assert rows["dr"][2] == "not measured"


def test_worst_found_in_either_order(tmp_path):
    limits = margins.read_limits(CASES / "margins_limits.toml")
    first = [("ratio", "tt", 7.90, "schematic"), ("ratio", "ss_hot", 8.05, "schematic")]
    for values in (first, list(reversed(first))):
        rows = rows_of(margins.table(limits, [("run", values)]))
        assert rows["ratio"][4] == "tt"
        assert float(rows["ratio"][5]) == pytest.approx(0.02)


def test_two_runs_named():
    limits = margins.read_limits(CASES / "margins_limits.toml")
    runs = [("CI", [("noise", "tt", 150.0, "extracted")]), ("make decide-corners", [("noise", "ss_hot", 250.0, "extracted")])]
    rows = rows_of(margins.table(limits, runs))
    assert rows["noise"][7].strip(" |") == "make decide-corners"


def test_garbled_and_missing_inputs_fail(tmp_path):
    with pytest.raises(margins.MarginError):
        margins.read_values(CASES / "margins_garbled.csv")
    with pytest.raises(margins.MarginError):
        margins.read_values(CASES / "margins_no_netlist.csv")
    with pytest.raises(margins.MarginError):
        margins.read_values(tmp_path / "absent.csv")
    with pytest.raises(margins.MarginError):
        margins.read_limits(tmp_path / "absent.toml")
    with pytest.raises(margins.MarginError):
        margins.fill("no markers here", [], "note")
