# ============================================================================
# test_dummy_junctions.py   Tied-diffusion junction mending of the extraction
# ============================================================================

import pytest

from layout import dummy_junctions

NETLIST = """* remlim_front, extracted by Magic
.subckt remlim_front vdd vss inp inn outp outn
X0 in_n inp itail vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X35 outp in_p outp vss sg13_lv_nmos ad=0.76p pd=4.38u as=4.608p ps=55.04u w=4u l=0.13u pre_layout=0
X39 outp in_p outp vss sg13_lv_nmos ad=0.76p pd=4.38u as=0 ps=0 w=4u l=0.13u pre_layout=0
X40 outn in_n outn vss sg13_lv_nmos ad=0.5p pd=3.1u as=0 ps=0 w=4u l=0.13u pre_layout=0
C0 outp vss 1.5f
.ends
"""


def device(text, name):
    return next(line for line in text.splitlines() if line.startswith(name + " "))


def test_tied_devices_take_their_drain_figures():
    text, mended = dummy_junctions.mend(NETLIST)
    assert mended == 3
    assert "as=0.76p ps=4.38u" in device(text, "X35")
    assert "as=0.76p ps=4.38u" in device(text, "X39")
    assert "as=0.5p ps=3.1u" in device(text, "X40")


def test_other_lines_are_unchanged():
    text, _ = dummy_junctions.mend(NETLIST)
    for name in ("X0", "C0"):
        assert device(text, name) == device(NETLIST, name)
    assert text.splitlines()[1] == NETLIST.splitlines()[1]


def test_tied_device_without_drain_area_fails():
    with pytest.raises(ValueError):
        dummy_junctions.mend("X1 a g a vss sg13_lv_nmos pd=4.38u as=0 ps=0 w=4u l=0.13u\n")


def test_wrong_device_count_fails(tmp_path):
    source = tmp_path / "front.spice"
    source.write_text(NETLIST)
    out = tmp_path / "out" / "front.spice"
    assert dummy_junctions.main([str(source), str(out), "--expect", "16"]) == 1
    assert not out.exists()
    assert dummy_junctions.main([str(source), str(out), "--expect", "3"]) == 0
    assert "as=0.76p ps=4.38u" in device(out.read_text(), "X39")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        dummy_junctions.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice"), "--expect", "1"])
