# ==================================================================
# test_merge.py  parallel fingers of an extracted netlist as one device
# ==================================================================
import os

import pytest

from melcor import merge

CASES = os.path.join(os.path.dirname(__file__), "cases")


def merged(name, tmp_path):
    out = tmp_path / "out.spice"
    assert merge.main([os.path.join(CASES, name), str(out)]) == 0
    return out.read_text().splitlines()


def params(line):
    return dict(item.split("=") for item in line.split()[6:])


def test_three_fingers_one_device(tmp_path):
    lines = merged("merge_fingers.spice", tmp_path)
    mos = [line for line in lines if "sg13_hv_nmos" in line]
    assert len(mos) == 2
    first = mos[0].split()
    assert first[:6] == ["X0", "A", "G", "B", "VSS", "sg13_hv_nmos"]
    p = params(mos[0])
    assert p["ng"] == "3"
    assert merge.number(p["w"]) == pytest.approx(7.5e-6)
    assert merge.number(p["l"]) == pytest.approx(10e-6)
    # X1 lies the other way round: its as (0.7p) is drain area, its ad (0.3p) source area
    assert merge.number(p["ad"]) == pytest.approx((0.4 + 0.7 + 0.5) * 1e-12)
    assert merge.number(p["as"]) == pytest.approx((0.9 + 0.3 + 0.6) * 1e-12)
    assert merge.number(p["pd"]) == pytest.approx((2 + 4 + 3) * 1e-6)
    assert merge.number(p["ps"]) == pytest.approx((5 + 1 + 6) * 1e-6)
    # another length stays a device of its own; capacitors are copied
    assert params(mos[1])["ng"] == "1" and mos[1].split()[0] == "X3"
    assert "X4 A B cap_cmim l=9.08u w=9.08u" in lines
    assert "C0 A B 1.5f" in lines
    assert lines[0].startswith("* written by python3 -m melcor.merge") and "4 MOS fingers as 2 devices" in lines[0]


def test_flipped_first_finger_either_order():
    forward = ["X0 A G B VSS sg13_hv_nmos ad=1p as=2p pd=1u ps=2u w=1u l=1u\n",
               "X1 B G A VSS sg13_hv_nmos ad=3p as=4p pd=3u ps=4u w=1u l=1u\n"]
    text, _, devices = merge.merge(forward)
    assert devices == 1
    p = params(text[0])
    assert merge.number(p["ad"]) == pytest.approx(5e-12) and merge.number(p["as"]) == pytest.approx(5e-12)
    text, _, _ = merge.merge(list(reversed(forward)))
    p = params(text[0])
    assert text[0].split()[1] == "B"
    assert merge.number(p["ad"]) == pytest.approx(5e-12)
    asym = ["X0 A G B VSS sg13_hv_nmos ad=1p as=2p w=1u l=1u\n", "X1 A G B VSS sg13_hv_nmos ad=5p as=7p w=1u l=1u\n"]
    for order in (asym, list(reversed(asym))):
        p = params(merge.merge(order)[0][0])
        assert merge.number(p["ad"]) == pytest.approx(6e-12) and merge.number(p["as"]) == pytest.approx(9e-12)


def test_other_gate_or_width_not_joined():
    lines = ["X0 A G B VSS sg13_hv_nmos w=1u l=1u\n", "X1 A H B VSS sg13_hv_nmos w=1u l=1u\n",
             "X2 A G B VSS sg13_hv_nmos w=2u l=1u\n"]
    assert merge.merge(lines)[2] == 3


def test_garbled_input_fails(tmp_path):
    assert merge.main([os.path.join(CASES, "merge_garbled.spice"), str(tmp_path / "o.spice")]) == 2


def test_missing_input_fails(tmp_path):
    assert merge.main([str(tmp_path / "none.spice"), str(tmp_path / "o.spice")]) == 2


def test_no_mos_fails(tmp_path):
    empty = tmp_path / "caps.spice"
    empty.write_text(".subckt c A B\nC0 A B 1f\n.ends c\n")
    assert merge.main([str(empty), str(tmp_path / "o.spice")]) == 2


def test_continuation_line_fails():
    lines = ["X0 A G B VSS sg13_hv_nmos w=1u l=1u\n", "+ ad=1p as=1p\n"]
    with pytest.raises(ValueError, match="continuation"):
        merge.merge(lines)
