# ============================================================================
# test_prbs.py              PRBS7 and PRBS15 patterns and PWL source tests
# ============================================================================

import shlex
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import prbs

ROOT = Path(__file__).resolve().parents[1]


# ----------------------------------------------------------------------------
# Pattern
# ----------------------------------------------------------------------------

def test_first_bits_are_the_seed_then_the_feedback():
    assert "".join(map(str, prbs.prbs7(20))) == "11111110000001000001"


def test_recurrence_of_x7_x6_1():
    bits = prbs.prbs7(400)
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 400))


def test_period_is_127_with_64_ones():
    bits = prbs.prbs7(3 * 127)
    assert bits[127:254] == bits[:127]
    assert bits[254:] == bits[:127]
    assert sum(bits[:127]) == 64
    assert sum(bits[50:177]) == 64


def test_every_nonzero_state_appears_once_a_period():
    bits = prbs.prbs7(127 + 6)
    words = {tuple(bits[n:n + 7]) for n in range(127)}
    assert len(words) == 127
    assert (0,) * 7 not in words


@pytest.mark.parametrize("count", [-1, 2.5, True, "8"])
def test_bad_count_raises(count):
    with pytest.raises(ValueError):
        prbs.prbs7(count)


def test_zero_seed_raises():
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=0)


def test_prbs15_has_its_period_and_balance():
    bits = np.array(prbs.prbs15(2 * 32767))
    assert np.array_equal(bits[:32767], bits[32767:])
    assert int(bits[:32767].sum()) == 16384
    assert list(bits[:15]) == [1] * 15
    runs = np.diff(np.flatnonzero(np.diff(np.concatenate([[-1], bits[:32767], [-1]]))))
    assert runs.max() == 15


def test_prbs15_recurrence_of_x15_x14_1():
    bits = prbs.prbs15(200)
    assert all(bits[n] == bits[n - 14] ^ bits[n - 15] for n in range(15, 200))


# ----------------------------------------------------------------------------
# NRZ breakpoints
# ----------------------------------------------------------------------------

def test_edges_are_centred_on_the_bit_boundaries():
    stimulus = prbs.NrzStimulus(bits=(1, 0, 0, 1), rate=1e9, delay=2e-9,
                                edge=100e-12, hold=1.0)
    expected = [
        (0.0, 1.0),
        (2.95e-9, 1.0), (3.05e-9, -1.0),
        (4.95e-9, -1.0), (5.05e-9, 1.0),
        (6e-9, 1.0),
    ]
    points = stimulus.breakpoints()
    assert len(points) == len(expected)
    for (time, level), (want_time, want_level) in zip(points, expected):
        assert time == pytest.approx(want_time, abs=1e-18)
        assert level == want_level


def test_hold_level_before_the_first_bit():
    stimulus = prbs.NrzStimulus(bits=(1, 1, 0), rate=1e9, delay=2e-9,
                                edge=100e-12, hold=-1.0)
    points = stimulus.breakpoints()
    assert points[:3] == [(0.0, -1.0), pytest.approx((1.95e-9, -1.0)),
                          pytest.approx((2.05e-9, 1.0))]
    assert points[-1] == pytest.approx((5e-9, -1.0))


def test_first_edge_at_time_zero_is_not_repeated():
    stimulus = prbs.NrzStimulus(bits=(0, 1), rate=1e9, delay=50e-12,
                                edge=100e-12, hold=1.0)
    times = [time for time, _ in stimulus.breakpoints()]
    assert times[0] == 0.0
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_prbs7_stimulus_timing():
    stimulus = prbs.prbs7_stimulus(254, 6e9, 1e-9)
    assert stimulus.bits == tuple(prbs.prbs7(254))
    assert stimulus.bit_period == pytest.approx(1 / 6e9)
    assert stimulus.bit_start(10) == pytest.approx(1e-9 + 10 / 6e9)
    assert stimulus.end == pytest.approx(1e-9 + 254 / 6e9)
    assert stimulus.edge == 30e-12
    assert stimulus.hold == 1.0


@pytest.mark.parametrize("change", [
    {"edge": 1e-9},
    {"edge": 0.0},
    {"delay": 10e-12},
    {"rate": -1e9},
    {"rate": float("nan")},
    {"hold": 2.0},
    {"bits": ()},
    {"bits": (0, 2, 1)},
])
def test_bad_stimulus_raises(change):
    settings = dict(bits=(1, 0, 1), rate=1e9, delay=1e-9, edge=100e-12, hold=1.0)
    settings.update(change)
    with pytest.raises(ValueError):
        prbs.NrzStimulus(**settings)


# ----------------------------------------------------------------------------
# Command line and include files
# ----------------------------------------------------------------------------

def _run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "model" / "prbs.py"), *arguments],
                          capture_output=True, text=True, cwd=ROOT)


def test_pwl_command_prints_banner_and_source():
    arguments = ["pwl", "--name", "vfast", "--node", "bits_fast", "--rate", "6e9",
                 "--bits", "16", "--edge", "30e-12", "--delay", "2e-9"]
    result = _run(*arguments)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(line.startswith("*") for line in lines[:5])
    assert "model/prbs.py" in result.stdout
    assert "python3 model/prbs.py " + shlex.join(arguments) in result.stdout
    card = lines[lines.index("vfast bits_fast 0 pwl("):]
    assert all(line.startswith("+ ") for line in card[1:])
    assert card[-1] == "+ )"


def test_pwl_command_fails_on_bad_edge():
    result = _run("pwl", "--name", "vfast", "--node", "a", "--rate", "6e9", "--bits", "16",
                  "--edge", "200e-12", "--delay", "1e-9")
    assert result.returncode != 0
    assert "edge" in result.stderr


def test_bits_command():
    result = _run("bits", "--bits", "14")
    assert result.returncode == 0
    assert result.stdout.strip() == "11111110000001"


@pytest.mark.parametrize("name", ["prbs7_6g.inc", "whole_6g.inc", "whole_2g5.inc"])
def test_include_file_matches_its_command(name):
    text = (ROOT / "benches" / name).read_text()
    assert name in text.splitlines()[1]
    command = next(line for line in text.splitlines()
                   if line.startswith("*   python3 model/prbs.py "))
    argv = shlex.split(command[len("*   python3 model/prbs.py "):])
    args = prbs._parse(argv)
    assert args.output == f"benches/{name}"

    stimulus = prbs.prbs7_stimulus(args.bits, args.rate, args.delay, args.edge, args.hold)
    assert stimulus.pwl_card(args.name, args.node) in text
    assert prbs.include_text(stimulus, args.name, args.node, name, command[4:]) == text
