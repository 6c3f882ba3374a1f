# ============================================================================
# test_acquire_counts.py    Acquire bench counts against remlim_ctrl
# ============================================================================

import re

import pytest
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[1]
RTL   = ROOT / "rtl" / "remlim_ctrl.sv"
BENCH = ROOT / "benches" / "acquire_data.sp"
DC    = ROOT / "benches" / "acquire.sp"
PINS  = ROOT / "benches" / "remlim_ctrl_pins.sv"
TB    = ROOT / "tb" / "remlim_ctrl_tb.sv"

PAIRS = {
    "ACQUIRE_FAST":          "acquire_fast",
    "ACQUIRE_LOW_POWER":     "acquire_low_power",
    "ACQUIRE_QUARTER":       "acquire_quarter",
    "ACQUIRE_AFTER_QUARTER": "acquire_after_quarter",
    "SETTLE_CYCLES":         "settle",
}


def rtl_defaults(text):
    found = dict(re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text))
    return {name: int(value) for name, value in found.items()}


def deck_parameters(text):
    values = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\d+)(?=\s|$)", line[6:]):
                values[name] = int(value)
    return values


def test_bench_uses_the_logic_counts():
    rtl = rtl_defaults(RTL.read_text())
    deck = deck_parameters(BENCH.read_text())
    for parameter, name in PAIRS.items():
        assert parameter in rtl, f"remlim_ctrl has no parameter {parameter}"
        assert name in deck, f"acquire_data.sp has no .param {name}"
        assert deck[name] == rtl[parameter], f"{name} = {deck[name]}, remlim_ctrl's {parameter} = {rtl[parameter]}"


def test_dc_bench_uses_the_logic_counts():
    rtl = rtl_defaults(RTL.read_text())
    deck = deck_parameters(DC.read_text())
    for parameter in ("ACQUIRE_FAST", "ACQUIRE_LOW_POWER", "SETTLE_CYCLES"):
        name = PAIRS[parameter]
        assert name in deck, f"acquire.sp has no .param {name}"
        assert deck[name] == rtl[parameter], f"{name} = {deck[name]}, remlim_ctrl's {parameter} = {rtl[parameter]}"


@pytest.mark.parametrize("path", [PINS, TB], ids=["cosim wrapper", "testbench"])
def test_copies_keep_the_logic_defaults(path):
    rtl = rtl_defaults(RTL.read_text())
    wrapper = rtl_defaults(path.read_text())
    for parameter, value in wrapper.items():
        if parameter.startswith("ACQUIRE_"):
            assert rtl.get(parameter) == value, f"{path.name} sets {parameter} = {value}"
    missing = {name for name in rtl if name.startswith("ACQUIRE_")} - set(wrapper)
    assert not missing, f"{path.name} does not pass {sorted(missing)}"


def test_readers():
    assert rtl_defaults("parameter int A = 3,\n parameter int B=40") == {"A": 3, "B": 40}
    assert deck_parameters(".param a=16 b=4 c=5p\n* .param d=1") == {"a": 16, "b": 4}
