# ============================================================================
# test_quarter_trip.py      Quarter-rate round trip: timeline, decks, figures
# ============================================================================

import importlib.util
import math
import os
import re
import stat
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from model import chain, prbs

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("quarter_trip", ROOT / "benches" / "quarter_trip.py")
quarter_trip = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(quarter_trip)

COUNTS = quarter_trip.Counts(powerup=2, settle=12, acquire_low_power=16, acquire_quarter=16,
                             acquire_after_quarter=16)

# a vvp image's parameter lines, wrapper scope first
IMAGE = """#! /usr/bin/vvp
:ivl_version "12.0 (stable)";
P_0x1 .param/l "ACQUIRE_FAST" 0 3 15, +C4<00000000000000000000000000010000>;
P_0x2 .param/l "ACQUIRE_LOW_POWER" 0 3 16, +C4<00000000000000000000000000010000>;
P_0x3 .param/l "ACQUIRE_QUARTER" 0 3 17, +C4<00000000000000000000000001000000>;
P_0x4 .param/l "FAST_INVERTED" 0 3 19, C4<0>;
P_0xc .param/l "ACQUIRE_AFTER_QUARTER" 0 3 20, +C4<00000000000000000000000000100000>;
P_0x5 .param/l "POWERUP_CYCLES" 0 3 14, +C4<00000000000000000000000000000010>;
P_0x6 .param/l "RESET_RATE" 0 3 18, C4<00>;
P_0x7 .param/l "ACQUIRE_LOW_POWER" 0 4 9, +C4<00000000000000000000000000010000>;
P_0x8 .param/l "ACQUIRE_QUARTER" 0 4 10, +C4<00000000000000000000000001000000>;
P_0xd .param/l "ACQUIRE_AFTER_QUARTER" 0 4 12, +C4<00000000000000000000000000100000>;
P_0x9 .param/l "POWERUP_CYCLES" 0 4 6, +C4<00000000000000000000000000000010>;
P_0xa .param/l "RESET_RATE" 0 4 11, C4<00>;
P_0xb .param/l "SETTLE_CYCLES" 0 4 7, +C4<00000000000000000000000000001100>;
"""


def with_counts(**changes):
    fields = dict(COUNTS.__dict__, **changes)
    return quarter_trip.Counts(**fields)


# ----------------------------------------------------------------------------
# Image counts
# ----------------------------------------------------------------------------

def test_counts_are_read_from_both_scopes():
    counts = quarter_trip.image_counts(IMAGE)
    assert counts == with_counts(acquire_quarter=64, acquire_after_quarter=32)


def test_scopes_that_disagree_fail():
    text = IMAGE.replace('"ACQUIRE_QUARTER" 0 4 10, +C4<00000000000000000000000001000000>',
                         '"ACQUIRE_QUARTER" 0 4 10, +C4<00000000000000000000000000010000>')
    with pytest.raises(chain.ModelError, match="ACQUIRE_QUARTER"):
        quarter_trip.image_counts(text)


def test_missing_count_fails():
    text = "\n".join(line for line in IMAGE.splitlines() if "SETTLE_CYCLES" not in line)
    with pytest.raises(chain.ModelError, match="SETTLE_CYCLES"):
        quarter_trip.image_counts(text)


@pytest.mark.parametrize("name, line", [
    ("RESET_RATE", '"RESET_RATE" 0 3 18, C4<10>'),
    ("FAST_INVERTED", '"FAST_INVERTED" 0 3 19, C4<1>'),
])
def test_image_that_leaves_reset_elsewhere_fails(name, line):
    text = re.sub(rf'"{name}" 0 3 \d+, C4<[01]+>', line, IMAGE)
    with pytest.raises(chain.ModelError, match=name):
        quarter_trip.image_counts(text)


def test_unknown_bits_are_not_read_as_a_count():
    text = IMAGE.replace("C4<00000000000000000000000000001100>",
                         "C4<0000000000000000000000000000x100>")
    with pytest.raises(chain.ModelError, match="SETTLE_CYCLES"):
        quarter_trip.image_counts(text)


def test_built_image_matches_the_rtl_count():
    image = quarter_trip.IMAGE
    assert image.is_file(), f"{image} is missing; make prepare builds it"
    rtl = (ROOT / "rtl" / "remlim_ctrl.sv").read_text()
    count = int(re.search(r"parameter\s+int\s+ACQUIRE_QUARTER\s*=\s*(\d+)", rtl).group(1))
    assert quarter_trip.image_counts(image.read_text(errors="replace")).acquire_quarter == count


# ----------------------------------------------------------------------------
# Timeline
# ----------------------------------------------------------------------------

def test_timeline_of_the_current_counts():
    timeline = quarter_trip.Timeline(COUNTS)
    assert (timeline.ready_lp_edge, timeline.quarter_change_edge, timeline.ready_quarter_edge,
            timeline.lp_change_edge, timeline.ready_back_edge) == (21, 27, 55, 66, 94)
    times = (timeline.t_first_data, timeline.t_quarter_request, timeline.t_quarter_change,
             timeline.t_quarter_data, timeline.t_lp_request, timeline.t_lp_change,
             timeline.t_lp_data, timeline.t_stop)
    assert times == pytest.approx((186.15e-9, 230e-9, 270e-9, 526.15e-9, 620e-9, 660e-9, 916.15e-9,
                                   990e-9), abs=1e-15)
    expected = timeline.expected()
    assert expected["ready_lp"] == pytest.approx(206.15e-9)
    assert expected["ready_quarter"] == pytest.approx(546.15e-9)
    assert expected["ready_back"] == pytest.approx(936.15e-9)


def test_windows_of_the_current_counts():
    windows = [segment.window() for segment in quarter_trip.Timeline(COUNTS).segments()]
    assert windows == [
        "rate=2.5e+09,prbs7=210,delay-first=1.8615e-07,from-bit=0,gate=gate:1",
        "rate=1.25e+09,prbs7=168,delay-first=5.2615e-07,from-bit=0,gate=gate:2",
        "rate=2.5e+09,prbs7=185,delay-first=9.1615e-07,from-bit=0,gate=gate:3",
    ]


@pytest.mark.parametrize("count", [16, 40, 64, 200])
def test_quarter_count_moves_only_what_follows_it(count):
    base = quarter_trip.Timeline(COUNTS)
    timeline = quarter_trip.Timeline(with_counts(acquire_quarter=count))
    shift = (count - 16) * quarter_trip.PERIOD
    assert timeline.t_first_data == pytest.approx(base.t_first_data)
    assert timeline.t_quarter_request == pytest.approx(base.t_quarter_request)
    assert timeline.t_quarter_change == pytest.approx(base.t_quarter_change)
    assert timeline.t_quarter_data == pytest.approx(base.t_quarter_data + shift)
    assert timeline.t_lp_request == pytest.approx(base.t_lp_request + shift)
    assert timeline.t_lp_data == pytest.approx(base.t_lp_data + shift)
    assert timeline.t_stop == pytest.approx(base.t_stop + shift)
    low1, quarter, low2 = timeline.segments()
    assert low1.bits == 210
    assert low2.bits == 185
    assert quarter.bits == math.ceil((timeline.t_lp_change - timeline.t_quarter_data) * 1.25e9 - 1e-6)


@pytest.mark.parametrize("count", [1, 16, 64, 200])
def test_every_segment_covers_its_time_and_gate(count):
    timeline = quarter_trip.Timeline(with_counts(acquire_quarter=count))
    ends = (timeline.t_quarter_change, timeline.t_lp_change, timeline.t_stop)
    for segment, end in zip(timeline.segments(), ends):
        assert segment.delay + segment.bits / segment.rate >= end
        gated = timeline.gate_stop(segment.gate) - timeline.gate_start(segment.gate)
        assert gated * segment.rate >= quarter_trip.PRBS7_PERIOD


def test_requests_fall_between_clock_edges_and_after_ready():
    timeline = quarter_trip.Timeline(with_counts(acquire_quarter=64))
    expected = timeline.expected()
    for request, change in ((timeline.t_quarter_request, timeline.quarter_change_edge),
                            (timeline.t_lp_request, timeline.lp_change_edge)):
        first = change - quarter_trip.REQUEST_EDGES
        assert timeline.edge(first - 1) < request < timeline.edge(first)
    assert timeline.t_first_data < expected["ready_lp"]
    assert expected["ready_lp"] < timeline.t_quarter_request
    assert expected["ready_quarter"] < timeline.t_lp_request
    assert expected["quarter_change"] < timeline.t_quarter_data
    assert expected["lp_change"] < timeline.t_lp_data


def test_short_hold_fails(monkeypatch):
    monkeypatch.setattr(quarter_trip, "HOLD_QUARTER", 8)
    with pytest.raises(chain.ModelError, match="PRBS7"):
        quarter_trip.Timeline(COUNTS)


def test_segment_source_is_the_prbs7_card():
    segment = quarter_trip.Timeline(COUNTS).segments()[1]
    expected = prbs.prbs7_stimulus(168, 1.25e9, 526.15e-9, hold=0.0).pwl_card("vqrt", "bits_quarter")
    assert segment.source() == expected


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

LOW = {"slope": 9.5, "settled_mv": 149.0, "pins_mv": 15.6, "corp_settled": 0.8127,
       "corn_settled": 0.6636}


def test_dc_deck_sweeps_the_offset_in_each_mode():
    for name, fast, quarter in (("low", 0, 0), ("quarter", 0, 1)):
        text = quarter_trip.dc_deck("/run/header.spice", "/run/cells.spice", chain.MODES[name])
        lines = text.splitlines()
        assert lines[1] == ".include /run/header.spice"
        assert lines[2] == ".include /run/cells.spice"
        assert f".param fast={fast} quarter={quarter} acq=0" in lines
        assert "dc vos 0 0.015 0.001" in lines
        assert f".include {quarter_trip.PINS}" in lines
        assert "vbits bits 0 0" in lines
        assert "d_cosim" not in text
        assert "tran" not in text
        for name_printed in quarter_trip.DC_FIGURES:
            assert name_printed in lines[-3]


def test_run_include_holds_times_offset_and_start(tmp_path):
    timeline = quarter_trip.Timeline(COUNTS)
    text = quarter_trip.run_include(timeline, LOW)
    assert ".param t_quarter_request=2.3e-07 t_lp_request=6.2e-07" in text
    assert ".param t_quarter_change=2.7e-07 t_lp_change=6.6e-07" in text
    assert ".param t_quarter_data=5.2615e-07 t_lp_data=9.1615e-07 t_stop=9.9e-07" in text
    assert ".param offset=0.015" in text
    assert ".param corp_start=0.8127 corn_start=0.6636" in text
    assert ".param period=1e-08" in text
    for segment in timeline.segments():
        assert segment.source() in text


def test_transient_deck_has_absolute_paths(tmp_path):
    image = tmp_path / "remlim_ctrl_quarter.vvp"
    include = tmp_path / quarter_trip.RUN_INCLUDE
    text = quarter_trip.transient_deck("/run/header.spice", "/run/cells.spice", include, image)
    lines = text.splitlines()
    assert lines[0].startswith("REMLIM quarter_trip:")
    includes = [line.split()[1] for line in lines if line.lower().startswith(".include")]
    assert includes[:2] == ["/run/header.spice", "/run/cells.spice"]
    assert all(Path(path).is_absolute() for path in includes)
    assert str(include) in includes
    assert str(quarter_trip.PINS) in includes
    assert f'sim_args=["{image}"]' in text
    assert "$ROOT" not in text
    assert ".ic v(xdut.corp)={corp_start} v(xdut.corn)={corn_start}" in lines
    assert "tran 20p $&t_stop 0 400p" in lines
    assert "wrdata quarter_trip.dat vout gate fast_pin quarter_pin acq_pin" in lines


def test_transient_deck_prints_every_figure_read():
    text = quarter_trip.DECK.read_text()
    printed = set()
    for line in text.splitlines():
        if line.startswith("print "):
            printed.update(line.split()[1:])
    assert set(quarter_trip.TRANSIENT_FIGURES) <= printed


def test_unknown_include_fails(tmp_path, monkeypatch):
    deck = tmp_path / "quarter_trip.sp"
    deck.write_text(quarter_trip.DECK.read_text().replace(
        ".include quarter_trip_pins.inc", ".include other.inc"))
    monkeypatch.setattr(quarter_trip, "DECK", deck)
    with pytest.raises(chain.ModelError, match="other.inc"):
        quarter_trip.transient_deck("h", "n", tmp_path / "run.inc", tmp_path / "image.vvp")


def test_deck_without_the_image_fails(tmp_path, monkeypatch):
    deck = tmp_path / "quarter_trip.sp"
    deck.write_text(quarter_trip.DECK.read_text().replace("remlim_ctrl_quarter.vvp", "other.vvp"))
    monkeypatch.setattr(quarter_trip, "DECK", deck)
    with pytest.raises(chain.ModelError, match="exactly once"):
        quarter_trip.transient_deck("h", "n", tmp_path / "run.inc", tmp_path / "image.vvp")


def test_pins_include_applies_the_offset_on_both_sides():
    text = quarter_trip.PINS.read_text()
    assert "vos  os   0  dc {offset}" in text
    assert "eosp osp  cm os 0 1" in text
    assert "eosn osn  cm os 0 -1" in text
    assert "xdut vdd 0 inp inn outp outn fast quarter acq remlim" in text


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_residual_is_the_distance_over_the_slope():
    assert quarter_trip.residual_mv(149.0, 130.0, 9.5) == pytest.approx(2.0)
    assert quarter_trip.residual_mv(95.0, 104.5, 6.1) == pytest.approx(-9.5 / 6.1)
    assert quarter_trip.residual_mv(95.0, 95.0, -6.1) == 0


@pytest.mark.parametrize("slope", [0.0, 1e-5, math.nan, math.inf])
def test_residual_without_a_slope_fails(slope):
    with pytest.raises(chain.ModelError, match="slope"):
        quarter_trip.residual_mv(149.0, 130.0, slope)


def test_dc_output_is_parsed():
    text = """Circuit: quarter_trip_dc
slope = 9.5569396941e+00
settled_mv = 1.4910852938e+02
pins_mv = 1.5602120981e+01
corp_settled = 8.1272305465e-01
corn_settled = 6.6361452527e-01
"""
    values = chain.printed(text, quarter_trip.DC_FIGURES)
    assert values["settled_mv"] == pytest.approx(149.10852938)
    with pytest.raises(chain.ModelError, match="corn_settled"):
        chain.printed(text.replace("corn_settled", "corn_other"), quarter_trip.DC_FIGURES)
    with pytest.raises(chain.ModelError, match="not a number"):
        chain.printed(text.replace("9.5569396941e+00", "nan(x)"), quarter_trip.DC_FIGURES)


def test_ready_times_are_checked_against_the_counts():
    timeline = quarter_trip.Timeline(COUNTS)
    values = {f"{name}_ns": time * 1e9 + 0.05 for name, time in timeline.expected().items()}
    quarter_trip.check_times(timeline, values)
    values["ready_quarter_ns"] += 10
    with pytest.raises(chain.ModelError, match="ready_quarter"):
        quarter_trip.check_times(timeline, values)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def signoff_environment(folder):
    (folder / "header.spice").write_text("* header\n")
    (folder / "cells.spice").write_text("* cells\n")
    return dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_CORNER="typ")


def run_command(environment):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "quarter_trip.py")], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


def test_command_without_signoff_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_")}
    run = run_command(environment)
    assert run.returncode == 1
    assert "SIGNOFF_HEADER" in run.stderr
    assert " = " not in run.stdout


def test_failing_ngspice_exits_non_zero(tmp_path):
    assert quarter_trip.IMAGE.is_file(), f"{quarter_trip.IMAGE} is missing; make prepare builds it"
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: no such vector'\nexit 0\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    environment = signoff_environment(tmp_path)
    environment["PATH"] = f"{tools}{os.pathsep}{environment['PATH']}"
    run = run_command(environment)
    assert run.returncode == 1
    assert "dc_low: ngspice failed" in run.stderr
    assert "bit_errors" not in run.stdout


def test_bench_is_a_command_on_every_chain_cell():
    config = tomllib.loads((ROOT / "signoff" / "remlim.toml").read_text())
    benches = {bench["name"]: bench for bench in config["bench"]}
    bench = benches["quarter_trip"]
    assert bench["command"] == "python3 benches/quarter_trip.py"
    assert "deck" not in bench and "post" not in bench
    assert bench["cell"] == benches["model"]["cell"]


def test_makefile_builds_the_image_with_the_rtl_count():
    text = (ROOT / "Makefile").read_text()
    rule = text[text.index("$(COSIM)/remlim_ctrl_quarter.vvp:"):]
    rule = rule[:rule.index("\n\n")]
    assert "-P remlim_ctrl_pins.ACQUIRE_QUARTER=$(QUARTER_ACQUIRE)" in rule
    assert "rtl/remlim_ctrl.sv" in text[text.index("QUARTER_ACQUIRE ?="):]
