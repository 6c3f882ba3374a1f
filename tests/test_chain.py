# ============================================================================
# test_chain.py             Behavioural chain model and its deck readers
# ============================================================================

import math
import re
import tomllib

import numpy as np
import pytest

from model import chain, prbs
from helpers import write_wrdata

RATE = 6e9


def stage(name="gain", gain=2.0, swing=0.5, pole=5e9, residual=0.0, second_pole=1e13,
          resistance=200.0):
    capacitance = 1 / (2 * math.pi * pole * resistance) - residual
    return chain.Stage(name=name, gain=gain, swing=swing, resistance=resistance,
                       capacitance=capacitance, residual=residual, second_pole=second_pole)


def linear_chain(pole=5e9, gain=2.0, swing=100.0, loop_gain=1.0, low_corner=1.0,
                 termination=100.0):
    stages = tuple(stage(name, gain, swing, pole) for name in chain.STAGES)
    return chain.Chain(termination=termination, pin_pole=1e13, stages=stages,
                       loop_gain=loop_gain, low_corner=low_corner)


# ----------------------------------------------------------------------------
# Stage blocks
# ----------------------------------------------------------------------------

def test_one_pole_step_reaches_63_percent_at_tau():
    pole = 2e9
    tau = 1 / (2 * math.pi * pole)
    dt = tau / 200
    b, a = chain.first_order(pole, dt)
    step = np.ones(2000)
    response = np.concatenate([[0.0], chain.signal.lfilter(b, a, step)])
    assert response[200] == pytest.approx(1 - math.exp(-1), abs=2e-3)
    assert response[400] == pytest.approx(1 - math.exp(-2), abs=2e-3)


def test_node_filter_with_a_far_second_pole_is_one_pole():
    pole = 4e9
    tau = 1 / (2 * math.pi * pole)
    dt = tau / 100
    b, a = chain.node_filter(pole, 1e14, dt)
    response = chain.signal.lfilter(b, a, np.ones(1000))
    assert response[99] == pytest.approx(1 - math.exp(-1), abs=5e-3)
    assert response[999] == pytest.approx(1 - math.exp(-10), abs=1e-6)


def test_chain_of_equal_poles_has_the_cascade_bandwidth():
    # six equal poles give f_3dB = f_p sqrt(2^(1/6) - 1)
    model = linear_chain(pole=10e9, gain=2.0, swing=1e3)
    dt = 1e-13
    time = np.arange(0, 3e-9, dt)
    frequency = 1e9
    tone = 1e-6 * np.sin(2 * math.pi * frequency * time)
    output = chain.simulate(model, time, tone, chunk=10 ** 6)
    settled = output[time > 1.5e-9]
    amplitude = (settled.max() - settled.min()) / 2
    expected = 1e-6 * model.divider * 2 ** 6 / (1 + (frequency / 10e9) ** 2) ** 3
    assert amplitude == pytest.approx(expected, rel=2e-3)
    assert 10e9 * math.sqrt(2 ** (1 / 6) - 1) == pytest.approx(3.5e9, rel=0.02)


def test_residual_enters_the_pole():
    base = stage(pole=10e9, residual=0.0)
    heavier = chain.Stage(**{**base.__dict__, "residual": base.capacitance})
    lighter = chain.Stage(**{**base.__dict__, "residual": -base.capacitance / 2})
    assert heavier.pole == pytest.approx(5e9)
    assert lighter.pole == pytest.approx(20e9)


def test_tanh_limits_at_the_swing_with_the_small_signal_gain():
    block = stage(gain=3.0, swing=0.4)
    assert block.limit(np.array([10.0]))[0] == pytest.approx(0.4, rel=1e-9)
    assert block.limit(np.array([-10.0]))[0] == pytest.approx(-0.4, rel=1e-9)
    assert block.limit(np.array([1e-5]))[0] == pytest.approx(3e-5, rel=1e-6)
    # tanh(1) of the swing where A x equals the swing
    assert block.limit(np.array([0.4 / 3]))[0] == pytest.approx(0.4 * math.tanh(1.0))


def test_limited_chain_output_sits_at_the_last_swing():
    stages = tuple(stage(name, 4.0, 0.3 + 0.1 * index, 20e9) for index, name in enumerate(chain.STAGES))
    model = chain.Chain(termination=100.0, pin_pole=1e13, stages=stages, loop_gain=1.0,
                        low_corner=1.0)
    time = np.arange(0, 2e-9, 1e-12)
    output = chain.simulate(model, time, np.where(time > 0.2e-9, -0.1, 0.1))
    settled = 0.1 * model.divider
    for block in stages:
        settled = block.swing * math.tanh(block.gain * settled / block.swing)
    assert settled == pytest.approx(0.8, rel=0.01)
    assert output[-1] == pytest.approx(-settled, rel=1e-4)
    assert output[150] == pytest.approx(settled, rel=1e-4)


def test_stage_with_a_bad_parameter_fails():
    with pytest.raises(chain.ModelError):
        stage(gain=float("nan"))
    with pytest.raises(chain.ModelError):
        stage(swing=-0.5)
    with pytest.raises(chain.ModelError):
        chain.Stage(name="gain", gain=2.0, swing=0.5, resistance=200.0, capacitance="80f",
                    residual=0.0, second_pole=1e12)


def test_chain_with_a_missing_stage_fails():
    stages = tuple(stage(name) for name in chain.STAGES[:-1])
    with pytest.raises(chain.ModelError):
        chain.Chain(termination=100.0, pin_pole=1e12, stages=stages, loop_gain=30.0,
                    low_corner=6e5)


def test_chain_with_a_garbled_loop_gain_fails():
    stages = tuple(stage(name) for name in chain.STAGES)
    for value in (0.0, float("inf"), "40"):
        with pytest.raises(chain.ModelError):
            chain.Chain(termination=100.0, pin_pole=1e12, stages=stages, loop_gain=value,
                        low_corner=6e5)


# ----------------------------------------------------------------------------
# Source and offset loop
# ----------------------------------------------------------------------------

def test_termination_halves_the_source():
    model = linear_chain(termination=100.0)
    assert model.divider == pytest.approx(0.5)
    model = linear_chain(termination=300.0)
    assert model.divider == pytest.approx(0.75)


def test_offset_loop_settles_with_its_low_corner():
    # A step held at the input decays with tau = 1/(2 pi f_L) to the DC
    # gain G/(1 + T); the loop pole follows from f_L = f_p sqrt((1+T)^2 - 2).
    loop_gain, low_corner = 30.0, 1e6
    model = linear_chain(pole=50e9, gain=2.0, swing=1e3, loop_gain=loop_gain,
                         low_corner=low_corner)
    assert model.loop_pole == pytest.approx(low_corner / math.sqrt(31 ** 2 - 2))
    dt = 2e-12
    time = np.arange(0, 1.2e-6, dt)
    step = np.where(time > 1e-9, 1e-4, 0.0)
    output = chain.simulate(model, time, step, chunk=50)
    peak = model.gain * model.divider * 1e-4
    final = peak / (1 + loop_gain)

    # the closed loop pole sits at f_p (1 + T), close to f_L for a large T
    tau = 1 / (2 * math.pi * model.loop_pole * (1 + loop_gain))
    assert tau == pytest.approx(1 / (2 * math.pi * low_corner), rel=0.01)
    for delay in (4e-9, tau, 3 * tau, time[-1] - 1e-9):
        expected = final + (peak - final) * math.exp(-delay / tau)
        assert np.interp(1e-9 + delay, time, output) == pytest.approx(expected, rel=0.01)


# ----------------------------------------------------------------------------
# Records and noise
# ----------------------------------------------------------------------------

def test_nrz_follows_the_bench_source():
    bits = prbs.prbs7(20)
    time = np.arange(0, 5e-9, 1e-12)
    wave = chain.nrz(bits, RATE, time)
    assert wave[0] == 0.0
    for index in (0, 3, 10):
        centre = chain.FIRST_BIT + (index + 0.5) / RATE
        assert np.interp(centre, time, wave) == 2 * bits[index] - 1
    # the first edge is centred on the first bit's start
    assert np.interp(chain.FIRST_BIT, time, wave) == pytest.approx(0.5 * (2 * bits[0] - 1))


def test_noise_record_rms_matches_its_density():
    frequency = np.logspace(6, 11, 101)
    density = np.full(frequency.shape, 3e-9)
    dt = 2e-12
    record = chain.noise_record(frequency, density, 2 ** 20, dt, seed=7, band=(1e6, 20e9))
    expected = 3e-9 * math.sqrt(20e9 - 1e6)
    assert np.std(record) == pytest.approx(expected, rel=0.02)
    assert chain.integrated_noise(frequency, density, band=(1e6, 20e9)) == pytest.approx(expected,
                                                                                        rel=1e-6)


def test_noise_record_follows_a_sloped_density():
    frequency = np.logspace(6, 11, 501)
    density = 1e-9 * np.sqrt(frequency / 1e9)
    dt = 2e-12
    record = chain.noise_record(frequency, density, 2 ** 20, dt, seed=3, band=(1e6, 10e9))
    expected = 1e-9 * math.sqrt((10e9 ** 2 - 1e6 ** 2) / 2 / 1e9)
    assert np.std(record) == pytest.approx(expected, rel=0.03)


def test_noise_record_is_seeded():
    frequency = np.logspace(6, 11, 11)
    density = np.full(frequency.shape, 1e-9)
    first = chain.noise_record(frequency, density, 4096, 1e-12, seed=1)
    again = chain.noise_record(frequency, density, 4096, 1e-12, seed=1)
    other = chain.noise_record(frequency, density, 4096, 1e-12, seed=2)
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


def test_garbled_noise_density_fails():
    frequency = np.logspace(6, 11, 11)
    with pytest.raises(chain.ModelError):
        chain.noise_record(frequency, np.full(11, -1e-9), 1024, 1e-12, seed=1)
    with pytest.raises(chain.ModelError):
        chain.noise_record(frequency[::-1], np.full(11, 1e-9), 1024, 1e-12, seed=1)
    with pytest.raises(chain.ModelError):
        chain.noise_record(frequency, np.full(10, 1e-9), 1024, 1e-12, seed=1)


# ----------------------------------------------------------------------------
# Bathtub
# ----------------------------------------------------------------------------

def test_bathtub_q_of_a_known_eye():
    # every one at +0.1 V and every zero at -0.1 V with 0.1/7.034 V of noise
    sent = np.array([0, 1] * 500)
    clean = np.where(sent[:, None] == 1, 0.1, -0.1) * np.ones((1, 4))
    rng = np.random.default_rng(5)
    sigma = 0.1 / 7.034
    noisy = clean + sigma * rng.standard_normal(clean.shape)
    ber, measured, ones, zeros = chain.bathtub(clean, noisy, sent)
    assert measured == pytest.approx(np.full(4, sigma), rel=0.06)
    assert ones == pytest.approx(np.full(4, 0.1))
    assert zeros == pytest.approx(np.full(4, -0.1))
    assert chain.q_tail(7.034) == pytest.approx(1e-12, rel=0.02)
    assert np.all((ber > 1e-14) & (ber < 1e-10))


def test_bathtub_takes_the_worse_rail():
    sent = np.array([0, 1] * 50)
    clean = np.where(sent[:, None] == 1, 0.1, -0.05) * np.ones((1, 2))
    noisy = clean + 0.01 * np.where(np.arange(100)[:, None] % 4 < 2, 1.0, -1.0)
    ber, _, _, _ = chain.bathtub(clean, noisy, sent)
    assert ber[0] == pytest.approx(0.5 * (chain.q_tail(10) + chain.q_tail(5)), rel=1e-6)


def test_eye_width_of_a_triangular_bathtub():
    offsets = (np.arange(100) + 0.5) / 100
    # BER 1e-12 exactly at 0.3 and 0.7 UI, log-linear between the points
    log_ber = -12 - 40 * (0.2 - np.abs(offsets - 0.5))
    width = chain.eye_width(offsets, 10 ** log_ber)
    assert width == pytest.approx(0.4, abs=1e-6)
    assert chain.eye_width(offsets, np.full(100, 1e-3)) == 0.0


# ----------------------------------------------------------------------------
# Deck readers
# ----------------------------------------------------------------------------

def test_printed_values_are_read_once_each():
    text = ("Circuit: model_open\n"
            "vtail_v = 4.8806293524e-01\n"
            "cgd_gain2 = 1.0638934354e-14\n"
            "  idd_avg             =  -1.792986e-02 from=  4.0e-09 to=  4.3e-08\n")
    values = chain.printed(text, ("vtail_v", "cgd_gain2"))
    assert values == {"vtail_v": pytest.approx(0.48806293524),
                      "cgd_gain2": pytest.approx(1.0638934354e-14)}


def test_printed_value_missing_or_garbled_fails():
    with pytest.raises(chain.ModelError, match="cn_gain2"):
        chain.printed("cgd_gain2 = 1e-14\n", ("cgd_gain2", "cn_gain2"))
    with pytest.raises(chain.ModelError):
        chain.printed("cgd_gain2 = nan\n", ("cgd_gain2",))
    with pytest.raises(chain.ModelError):
        chain.printed("cgd_gain2 = 1e-14\ncgd_gain2 = 2e-14\n", ("cgd_gain2",))
    with pytest.raises(chain.ModelError):
        chain.printed("cgd_gain2 = 1e-14x\n", ("cgd_gain2",))


def test_columns_require_every_node(tmp_path):
    frequency = np.logspace(3, 10, 8)
    values = {name: np.full(8, 1.0 + 0.5j) for name in chain.NODES}
    write_wrdata(tmp_path / "ac.dat", "frequency", frequency, values)
    scale, nodes = chain.columns(tmp_path / "ac.dat", chain.NODES, "frequency")
    assert np.allclose(scale, frequency)
    assert nodes["stage3"][0] == 1.0 + 0.5j

    del values["stage3"]
    write_wrdata(tmp_path / "short.dat", "frequency", frequency, values)
    with pytest.raises(chain.ModelError, match="stage3"):
        chain.columns(tmp_path / "short.dat", chain.NODES, "frequency")
    with pytest.raises(chain.ModelError):
        chain.columns(tmp_path / "ac.dat", chain.NODES, "v-sweep")


def test_fit_of_a_two_pole_ratio():
    frequency = np.logspace(3, 10.6, 153)
    ratio = 1.9 / ((1 + 1j * frequency / 9e9) * (1 + 1j * frequency / 60e9))
    gain, first, second = chain.fit_poles(frequency, ratio)
    assert gain == pytest.approx(1.9, rel=1e-4)
    assert first == pytest.approx(9e9, rel=1e-3)
    assert second == pytest.approx(60e9, rel=1e-2)


def test_fit_of_a_one_pole_ratio():
    frequency = np.logspace(3, 10.6, 153)
    ratio = 0.52 / (1 + 1j * frequency / 120e9)
    gain, first, second = chain.fit_poles(frequency, ratio, band=(1e8, 30e9), count=1)
    assert gain == pytest.approx(0.52, rel=1e-4)
    assert first == pytest.approx(120e9, rel=1e-3)
    assert second == math.inf


def test_fit_of_the_tanh_swing():
    x = np.linspace(-0.6, 0.6, 301)
    y = 0.35 * np.tanh(1.9 * x / 0.35)
    assert chain.fit_swing(x, y, 1.9) == pytest.approx(0.35, rel=1e-4)


def test_ports_are_added_before_the_parameters():
    netlist = (".subckt remlim_gain vdd vss inp inn outp outn vtail fast w=16 cn=1\n"
               "xm1 outn inp tail vss sg13_lv_nmos w=1u l=0.13u\n.ends\n"
               ".subckt remlim_front vdd vss inp inn outp outn\n+ corp corn vtail nbias fast\n"
               "C0 in_p vss 2f\n.ends\n")
    text = chain.with_ports(netlist, "remlim_gain", ["tail"])
    assert text.splitlines()[0] == (".subckt remlim_gain vdd vss inp inn outp outn vtail fast "
                                    "tail w=16 cn=1")
    text = chain.with_ports(text, "remlim_front", ["in_p", "in_n"])
    assert text.splitlines()[4] == "+ corp corn vtail nbias fast in_p in_n"
    with pytest.raises(chain.ModelError):
        chain.with_ports(text, "remlim_gain", ["tail"])
    with pytest.raises(chain.ModelError):
        chain.with_ports(text, "remlim_buffer", ["tail"])


def test_open_top_breaks_the_loop_and_exposes_the_probes():
    lines = {line.split()[0]: line.split() for line in chain.open_top().splitlines()}
    assert "corp_open" in lines["xoffset"] and "corp" not in lines["xoffset"]
    assert "corp" in lines["xfront"]
    front = lines["xfront"]
    assert front[front.index("remlim_front") - 3:front.index("remlim_front")] == \
        ["in_p", "in_n", "itail"]
    assert "gtail" in front and "gtail" in lines["xbias"]
    assert lines["xgain3"][lines["xgain3"].index("remlim_gain") - 1] == "tail3"
    assert all("vss" not in words for words in lines.values())


def test_eye_deck_uses_the_corner_and_absolute_includes():
    text = chain.eye_deck("/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith("REMLIM eye")
    assert lines[1] == ".include /run/header.spice"
    assert lines[2] == ".include /run/cells.spice"
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert str(chain.ROOT / "cells" / "remlim.spice") in includes
    assert str(chain.ROOT / "benches" / "prbs7_6g.inc") in includes
    assert not any(name.startswith("..") for name in includes)


def test_signoff_without_its_corner_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert chain.main(["--signoff"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_garbled_seed_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_SEED", "one")
    with pytest.raises(chain.ModelError):
        chain.environment()


def test_a_deck_that_fails_in_ngspice_fails(tmp_path):
    deck = ("broken: includes a file that is not there\n.include no_such_file.spice\n"
            "r1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    with pytest.raises(chain.ModelError):
        chain.run_deck(tmp_path, "broken", deck)


def test_a_deck_that_writes_nothing_fails(tmp_path):
    deck = "quiet: runs and writes no file\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(chain.ModelError, match="wrote no"):
        chain.run_deck(tmp_path, "quiet", deck, ("quiet.dat",))


# ----------------------------------------------------------------------------
# Modes and the quarter rate
# ----------------------------------------------------------------------------

SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.e]+?)([fpnum]?)", text.lower())
    return float(match.group(1)) * SPICE_SCALE[match.group(2)]


def configuration():
    with open(chain.ROOT / "signoff" / "remlim.toml", "rb") as file:
        return tomllib.load(file)


def bench_entry(name):
    return next(bench for bench in configuration()["bench"] if bench["name"] == name)


def test_modes_drive_the_rate_pins():
    pins = {name: (mode.fast, mode.quarter) for name, mode in chain.MODES.items()}
    assert pins == {"fast": (1, 0), "low": (0, 0), "quarter": (0, 1)}
    assert chain.MODES["quarter"].rate == 1.25e9
    assert chain.MODES["low"].rate == 2.5e9
    assert chain.MODES["fast"].rate == 6e9


@pytest.mark.parametrize("name", ["fast", "low", "quarter"])
def test_block_decks_set_the_mode_pins(name):
    mode = chain.MODES[name]
    decks = (chain.closed_deck("/run/header.spice", "/run/cells.spice", mode, "ac.dat", "noise.dat"),
             chain.open_deck("/run/header.spice", "/run/open.spice", mode, 0.6, 0.6, "dc.dat"))
    for text in decks:
        lines = text.splitlines()
        assert lines[0].endswith(f"fast={mode.fast} quarter={mode.quarter}")
        assert f".param fast={mode.fast} quarter={mode.quarter} acq=0" in lines
        assert "vqtr quarter 0 {quarter*vdd}" in lines
        assert "vfst fast 0 {fast*vdd}" in lines


def test_quarter_eye_deck_runs_the_quarter_bench():
    text = chain.eye_deck("/run/header.spice", "/run/cells.spice", chain.EYE_QUARTER)
    lines = text.splitlines()
    assert lines[0].startswith("REMLIM eye_quarter")
    assert lines[1] == ".include /run/header.spice"
    assert lines[2] == ".include /run/cells.spice"
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert str(chain.ROOT / "benches" / "prbs7_1g25.inc") in includes
    assert not any(name.startswith("..") or name.endswith("prbs7_6g.inc") for name in includes)
    assert ".param fast=0 acq=0 quarter=1 amp=25m" in lines
    assert "wrdata eye_quarter.dat vout" in lines


@pytest.mark.parametrize("bench", [chain.EYE_FAST, chain.EYE_QUARTER], ids=lambda bench: bench.name)
def test_eye_bench_record_and_stop_follow_the_deck(bench):
    text = (chain.ROOT / "benches" / bench.deck).read_text()
    transient = next(line.split() for line in text.splitlines() if line.startswith("tran "))
    assert spice_number(transient[2]) == pytest.approx(bench.stop)
    assert f"wrdata {bench.record} vout" in text.splitlines()
    assert f".include {bench.source}" in text.splitlines()
    command = next(line.split() for line in (chain.ROOT / "benches" / bench.source).read_text()
                   .splitlines() if "model/prbs.py pwl" in line)
    assert float(command[command.index("--rate") + 1]) == bench.mode.rate
    assert int(command[command.index("--bits") + 1]) == chain.EYE_BITS
    assert float(command[command.index("--delay") + 1]) == chain.FIRST_BIT


@pytest.mark.parametrize("bench", [chain.EYE_FAST, chain.EYE_QUARTER], ids=lambda bench: bench.name)
def test_eye_arguments_match_the_bench_post_line(bench):
    post = bench_entry(bench.name)["post"].split()
    expected = post[post.index("model/measure.py") + 1:]
    arguments = chain.eye_arguments(bench)
    assert arguments[0] == expected[0] == "eye"
    assert arguments[1::2] == expected[1::2]
    for ours, theirs in zip(arguments[2::2], expected[2::2]):
        if ours.endswith(".dat"):
            assert ours == theirs
        else:
            assert float(ours) == float(theirs)


def test_model_quarter_bench_has_no_row():
    model = bench_entry("model")
    quarter = bench_entry("model_quarter")
    assert quarter["command"] == model["command"] + " --quarter"
    assert quarter["cell"] == model["cell"]
    figures = []
    for path in (chain.ROOT / "signoff").glob("*.toml"):
        with open(path, "rb") as file:
            figures += [row.get("figure", "") for row in tomllib.load(file).get("spec", [])]
    assert "model.eye_error_pct" in figures
    assert not any(name.startswith("model_quarter.") for name in figures)


def test_quarter_option_picks_the_quarter_model(monkeypatch):
    monkeypatch.setattr(chain, "signoff", lambda: 5)
    monkeypatch.setattr(chain, "signoff_quarter", lambda: 7)
    assert chain.main(["--signoff"]) == 5
    assert chain.main(["--signoff", "--quarter"]) == 7
    with pytest.raises(SystemExit):
        chain.main(["--quarter"])


def test_quarter_signoff_without_its_corner_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert chain.main(["--signoff", "--quarter"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
