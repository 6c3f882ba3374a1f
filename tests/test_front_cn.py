# ============================================================================
# test_front_cn.py          Front end C_N and C_gd deck writer
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("front_cn", ROOT / "benches" / "front_cn.py")
front_cn = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(front_cn)

NETLIST = """* remlim_front, extracted by Magic
.subckt remlim_front vdd vss inp inn outp outn
+ corp corn vtail nbias fast
C0 in_p vss 2f
.ends
"""


def test_inner_nets_become_ports_after_the_continuation():
    lines = front_cn.exposed(NETLIST).splitlines()
    assert lines[1] == ".subckt remlim_front vdd vss inp inn outp outn"
    assert lines[2].split()[-4:] == front_cn.INNER
    assert lines[3] == "C0 in_p vss 2f"


def test_netlist_without_front_fails():
    with pytest.raises(ValueError):
        front_cn.exposed(".subckt remlim_gain a b\n.ends\n")


def test_front_with_an_inner_port_already_fails():
    with pytest.raises(ValueError):
        front_cn.exposed(".subckt remlim_front vdd vss in_p\n.ends\n")


def test_deck_drives_each_drain_once_and_holds_every_node():
    text = front_cn.deck("header.spice", "cells.spice", ROOT, 1.2)
    drains = {node for pairs in front_cn.STAGES.values()
              for _, direct, cross in pairs for node in (direct, cross)}
    assert len(drains) == 4
    for drain in drains:
        assert text.count(f"alter @v_{drain}[acmag] = 1") == 1
        assert text.count(f"alter @v_{drain}[acmag] = 0") == 1
    for pairs in front_cn.STAGES.values():
        for gate, _, _ in pairs:
            assert text.count(f"imag(i(v_{gate}))") == 2
            if gate not in drains:
                assert f"alter @v_{gate}[acmag] = 1" not in text
    for node in front_cn.HELD:
        assert f"v_{node} p_{node} 0 dc 0 ac 0" in text
    assert "vcm  cm   0  1.1" in text


def test_cross_and_direct_drains_are_opposite_sides():
    for pairs in front_cn.STAGES.values():
        for _, direct, cross in pairs:
            assert direct != cross
            assert direct[:-1] == cross[:-1]
