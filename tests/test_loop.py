"""melcor.loop: the loop break in the core's netlist and its wiring capacitance."""

import pytest

from melcor.loop import NetlistError, break_loop, main, net_caps

EXTRACTED = """* core, extracted
.subckt core COL OUT VREF VDDA VSS
X0 xota_tail vg xota_foldb xota_tail sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.6u
X1 xota_foldb vg xota_tail xota_tail sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.6u
X2 xota_tail VREF xota_folda xota_tail sg13_hv_pmos w=10u l=0.6u
X3 vg RST_H OUT VSS sg13_hv_nmos w=0.3u l=0.6u
X4 vg COL cap_cmim l=9.08u w=9.08u
Cw1 vg VSS 2.1e-14
Cw2 COL vg 1.03e-14
Cw3 OUT
+ f7 4e-15
.ends core
"""

SCHEMATIC = """.subckt ota INP INN OUT VDDA VSS
XMinp folda INP tail tail sg13_hv_pmos w=120u l=0.6u ng=12
XMinn foldb INN tail tail sg13_hv_pmos w=120u l=0.6u ng=12
.ends ota
.subckt core COL OUT VREF VDDA VSS
XCAP VG COL cap_cmim w=9.08u l=9.08u
XOTA VREF VG OUT VDDA VSS ota
.ends core
"""


def test_extracted_gates_move_to_vgo():
    text, moved = break_loop(EXTRACTED)
    assert moved == pytest.approx(20.0)
    assert ".subckt core_loop COL OUT VREF VDDA VSS VG VGO" in text
    assert "X0 xota_tail VGO xota_foldb" in text
    assert "X2 xota_tail VREF xota_folda" in text       # the VREF half stays
    assert "X3 vg RST_H OUT" in text                    # a drain on VG stays


def test_schematic_breaks_at_the_ota_pin():
    text, moved = break_loop(SCHEMATIC)
    assert moved == pytest.approx(120.0)
    assert "XOTA VREF VGO OUT VDDA VSS ota" in text
    assert ".subckt ota INP INN OUT VDDA VSS" in text


def test_wiring_capacitance_counts_each_capacitor_once():
    caps = net_caps(EXTRACTED, ["vg", "f7", "OUT"])
    assert caps["vg"] == pytest.approx(31.3)
    assert caps["f7"] == pytest.approx(4.0)          # a continued line is read whole
    assert caps["OUT"] == pytest.approx(4.0)


def test_no_core_fails():
    with pytest.raises(NetlistError):
        break_loop(SCHEMATIC.replace("core", "kern"))


def test_no_gate_on_vg_fails():
    with pytest.raises(NetlistError):
        break_loop(EXTRACTED.replace("vg xota_", "vx xota_"))


def test_nmos_gate_on_vg_fails():
    with pytest.raises(NetlistError):
        break_loop(EXTRACTED.replace("X3 vg RST_H OUT", "X3 OUT vg RST_H"))


def test_garbled_capacitor_fails():
    with pytest.raises(NetlistError):
        net_caps(EXTRACTED.replace("2.1e-14", "2.1x"), ["vg"])


def test_missing_netlist_fails(tmp_path):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "h.spice"), "benches/loop.sp",
                 str(tmp_path)]) == 1
