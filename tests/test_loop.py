# ============================================================================
# test_loop.py              Loop gain, noise and S11 extractor tests
# ============================================================================

import math
import subprocess

import numpy as np
import pytest

from model import measure
from helpers import figures, run_cli, write_wrdata

BOLTZMANN = 1.380649e-23


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def sweep(start, stop, points_per_decade=40):
    count = int(round((stop - start) * points_per_decade)) + 1
    return np.logspace(start, stop, count)


def run_ngspice(folder, name, lines):
    deck = folder / name
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in result.stdout.lower(), result.stdout


def exact_margin(loop_of, f_low, f_high):
    """Unity crossing by bisection on log f, for a loop that crosses once.

    The phase is unwrapped on a dense grid from f_low, where it must lie
    near zero.
    """
    low, high = math.log10(f_low), math.log10(f_high)
    for _ in range(200):
        middle = (low + high) / 2
        if abs(loop_of(10 ** middle)) > 1:
            low = middle
        else:
            high = middle
    ugf = 10 ** low
    grid = np.logspace(math.log10(f_low), low, 100001)
    phase = np.degrees(np.unwrap(np.angle(loop_of(grid))))
    return 180 + float(phase[-1]), ugf


# ----------------------------------------------------------------------------
# Phase margin of analytic loops
# ----------------------------------------------------------------------------

def two_pole(pm_deg, ugf=1e6, p1=1e3):
    """T = A0 / ((1 + s/p1)(1 + s/p2)) with its unity gain at ugf and the given margin."""
    second = 180 - pm_deg - math.degrees(math.atan(ugf / p1))
    p2 = ugf / math.tan(math.radians(second))
    a0 = abs((1 + 1j * ugf / p1) * (1 + 1j * ugf / p2))
    return lambda f: a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2)), a0


@pytest.mark.parametrize("pm", [30.0, 45.0, 60.0, 75.0])
def test_two_pole_margin(pm):
    loop_of, a0 = two_pole(pm)
    freq = sweep(0, 9)
    margin = measure.phase_margin(freq, loop_of(freq))
    assert margin.phase_margin_deg == pytest.approx(pm, abs=0.2)
    assert margin.ugf_hz == pytest.approx(1e6, rel=0.01)
    assert margin.dc_gain_db == pytest.approx(20 * math.log10(a0), abs=0.01)
    assert margin.crossings == 1


def test_three_pole_loop_has_a_negative_margin():
    def loop_of(f):
        return 1e4 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1e6) * (1 + 1j * f / 2e6))

    freq = sweep(0, 9)
    margin = measure.phase_margin(freq, loop_of(freq))
    expected, ugf = exact_margin(loop_of, 1e3, 1e9)
    assert expected < -10
    assert margin.phase_margin_deg == pytest.approx(expected, abs=0.3)
    assert margin.ugf_hz == pytest.approx(ugf, rel=0.01)


def test_phase_past_minus_180_is_unwrapped():
    # Four poles take the phase past -180 degrees before unity gain, where
    # a wrapped angle would read as a large positive margin.
    def loop_of(f):
        return 300 / (1 + 1j * f / 1e6) ** 4

    freq = sweep(3, 9, 80)
    margin = measure.phase_margin(freq, loop_of(freq))
    expected, _ = exact_margin(loop_of, 1e5, 1e9)
    assert expected < -100
    assert margin.phase_margin_deg == pytest.approx(expected, abs=0.5)


def shaped_loop(freq, knots_db, knots_phase):
    log_f = np.log10(freq)
    magnitude = 10 ** (np.interp(log_f, *zip(*knots_db)) / 20)
    phase = np.radians(np.interp(log_f, *zip(*knots_phase)))
    return magnitude * np.exp(1j * phase)


@pytest.mark.parametrize("first, second", [(-100.0, -150.0), (-150.0, -100.0)])
def test_worst_of_two_crossings_in_either_order(first, second):
    freq = sweep(2, 8)
    # unity crossings at 10 kHz (down), 100 kHz (up) and 1 MHz (down)
    knots_db = [(2, 20), (3.5, 20), (4.5, -20), (4.7, -20), (5.5, 20), (5.6, 20),
                (6.4, -20), (8, -40)]
    knots_phase = [(2, 0), (3, first), (4.6, first), (5.6, -90), (5.8, second), (8, second)]
    loop = shaped_loop(freq, knots_db, knots_phase)
    margin = measure.phase_margin(freq, loop)
    assert margin.crossings == 3
    assert margin.phase_margin_deg == pytest.approx(30.0, abs=1e-6)
    expected_ugf = 1e4 if first < second else 1e6
    assert margin.ugf_hz == pytest.approx(expected_ugf, rel=1e-3)


def test_positive_feedback_raises():
    loop_of, _ = two_pole(60)
    freq = sweep(0, 9)
    with pytest.raises(measure.MeasureError, match="not negative"):
        measure.phase_margin(freq, -loop_of(freq))


def test_loop_below_unity_raises():
    freq = sweep(0, 9)
    loop = 0.5 / (1 + 1j * freq / 1e6)
    with pytest.raises(measure.MeasureError, match="not above unity"):
        measure.phase_margin(freq, loop)


def test_loop_above_unity_at_sweep_end_raises():
    freq = sweep(0, 6)
    loop = 1e4 / (1 + 1j * freq / 1e3)
    with pytest.raises(measure.MeasureError, match="sweep end"):
        measure.phase_margin(freq, loop)


def test_loop_back_above_unity_at_sweep_end_raises():
    freq = sweep(2, 8)
    loop = shaped_loop(freq, [(2, 20), (4, -20), (7, -20), (8, 6)], [(2, 0), (8, -90)])
    with pytest.raises(measure.MeasureError, match="sweep end"):
        measure.phase_margin(freq, loop)


@pytest.mark.parametrize("freq, loop", [
    (None, np.ones(5)),
    (np.array([1.0, 2.0, 2.0, 3.0]), np.full(4, 10.0 + 0j)),
    (np.array([1.0, 2.0, 3.0]), np.array([10, 1, np.nan])),
    (np.array([1.0, 2.0, 3.0]), np.array([10, 1])),
    (np.array([1.0, 2.0, 3.0]), np.array([10, 0, 0.1])),
    (np.array([1.0, 2.0, 3.0]), "abc"),
])
def test_bad_loop_input_raises(freq, loop):
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, loop)


# ----------------------------------------------------------------------------
# Tian's formula on a loaded unilateral loop
# ----------------------------------------------------------------------------

def probe_runs(gain, z_out, z_load):
    """Both probe runs on a driver (open-circuit output -gain * v_forward, source
    impedance z_out) that returns into a load z_load on the forward side."""
    v_forward = 1 / (1 + gain + z_out / z_load)
    v_return = v_forward - 1
    v_node = 1 / (1 / z_load + (1 + gain) / z_out)
    i_forward = v_node / z_load
    i_return = -(1 + gain) * v_node / z_out
    return v_return, v_forward, i_return, i_forward


def test_tian_matches_the_return_ratio():
    freq = sweep(3, 10, 10)
    s = 2j * np.pi * freq
    gain = 200 / (1 + s / (2 * np.pi * 1e5))
    z_out = 2e3 / (1 + s * 2e3 * 0.5e-12)
    z_load = 1 / (1 / 5e3 + s * 0.3e-12)
    expected = gain * z_load / (z_out + z_load)

    runs = probe_runs(gain, z_out, z_load)
    loop = measure.tian_loop_gain(*runs)
    assert np.allclose(loop, expected, rtol=1e-9, atol=0)

    # The voltage run alone is off by the loading: 2.5 times at DC
    voltage_only = -runs[0] / runs[1]
    assert abs(voltage_only[0] / expected[0]) > 1.3

    # Returned and forward vectors swapped give another loop
    swapped = measure.tian_loop_gain(runs[1], runs[0], runs[3], runs[2])
    assert not np.allclose(swapped, expected, rtol=0.1)


@pytest.mark.parametrize("change", [
    lambda runs: (runs[0][:-1],) + runs[1:],
    lambda runs: (runs[0], np.zeros_like(runs[1])) + runs[2:],
    lambda runs: runs[:3] + (np.where(np.arange(runs[3].size) == 2, np.nan, runs[3]),),
    lambda runs: runs[:2] + (None, runs[3]),
])
def test_bad_probe_input_raises(change):
    freq = sweep(3, 6, 5)
    runs = probe_runs(100 / (1 + 1j * freq / 1e4), 1e3 + 0j * freq, 1e4 + 0j * freq)
    with pytest.raises(measure.MeasureError):
        measure.tian_loop_gain(*change(runs))


# ----------------------------------------------------------------------------
# Tian probe through ngspice
# ----------------------------------------------------------------------------

# Amplifier gain and poles of the E-source loop. The forward side sees
# rload || cload, the return side rout || cout behind e2.
A0, R1, C1, ROUT, COUT, RLOAD, CLOAD = 200.0, 1e3, 1.59e-9, 1e3, 1e-12, 3e3, 2e-12


def e_source_loop(freq):
    s = 2j * np.pi * freq
    z_load = 1 / (1 / RLOAD + s * CLOAD)
    thevenin = 1 / (1 + s * ROUT * COUT)
    z_out = ROUT * thevenin
    return A0 / (1 + s * R1 * C1) * thevenin * z_load / (z_load + z_out)


def loop_deck(differential):
    lines = ["E-source loop of known margin, Tian probe"]
    if differential:
        lines += [
            f"e1p n1p 0 fwdp fwdn {-A0 / 2}",
            f"e1n n1n 0 fwdp fwdn {A0 / 2}",
        ]
        halves = ["p", "n"]
    else:
        lines += [f"e1p n1p 0 fwdp 0 {-A0}"]
        halves = ["p"]
    for half in halves:
        lines += [
            f"r1{half} n1{half} n2{half} {R1}",
            f"c1{half} n2{half} 0 {C1}",
            f"e2{half} n3{half} 0 n2{half} 0 1",
            f"ro{half} n3{half} ret{half} {ROUT}",
            f"co{half} ret{half} 0 {COUT}",
            f"rl{half} fwd{half} 0 {RLOAD}",
            f"cl{half} fwd{half} 0 {CLOAD}",
        ]
    if differential:
        lines += [
            "vprp fwdp retp dc 0 ac 0.5",
            "vprn fwdn retn dc 0 ac 0.5 180",
            "iprp 0 retp dc 0 ac 0",
            "iprn 0 retn dc 0 ac 0 180",
        ]
        alters = ["alter @vprp[acmag] = 0", "alter @vprn[acmag] = 0",
                  "alter @iprp[acmag] = 0.5", "alter @iprn[acmag] = 0.5"]
        vectors = [
            "let v_return = ac1.v(retp) - ac1.v(retn)",
            "let v_forward = ac1.v(fwdp) - ac1.v(fwdn)",
            "let i_forward = i(vprn) - i(vprp)",
            "let i_return = i(vprn) - i(vprp) - 1",
        ]
    else:
        lines += ["vprb fwdp retp dc 0 ac 1", "iprb 0 retp dc 0 ac 0"]
        alters = ["alter @vprb[acmag] = 0", "alter @iprb[acmag] = 1"]
        vectors = [
            "let v_return = ac1.v(retp)",
            "let v_forward = ac1.v(fwdp)",
            "let i_forward = -i(vprb)",
            "let i_return = -i(vprb) - 1",
        ]
    return lines + [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac dec 40 1 10g",
        *alters,
        "ac dec 40 1 10g",
        *vectors,
        "wrdata loop.dat v_return v_forward i_return i_forward",
        ".endc",
        ".end",
    ]


@pytest.mark.parametrize("differential", [False, True])
def test_tian_probe_through_ngspice(tmp_path, differential):
    run_ngspice(tmp_path, "loop.sp", loop_deck(differential))
    result = run_cli(tmp_path, "loopgain", "--ugf-unit", "khz", "--dc-figure", "tdc_db")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["tdc_db", "phase_margin_deg", "ugf_khz"]

    expected, ugf = exact_margin(e_source_loop, 1e3, 1e10)
    assert 40 < expected < 80
    assert values["phase_margin_deg"] == pytest.approx(expected, abs=0.3)
    assert values["ugf_khz"] * 1e3 == pytest.approx(ugf, rel=0.01)
    dc = 20 * math.log10(A0 * RLOAD / (RLOAD + ROUT))
    assert values["tdc_db"] == pytest.approx(dc, abs=0.01)


# ----------------------------------------------------------------------------
# Loop gain command line
# ----------------------------------------------------------------------------

def write_probe_file(folder, freq, loop_of_gain):
    z_out = np.full(freq.shape, 1e3 + 0j)
    z_load = np.full(freq.shape, 1e9 + 0j)
    runs = probe_runs(loop_of_gain, z_out, z_load)
    write_wrdata(folder / "loop.dat", "frequency", freq,
                 dict(zip(measure.PROBE_VECTORS, runs)))


def test_cli_loopgain(tmp_path):
    loop_of, a0 = two_pole(60)
    freq = sweep(0, 9)
    write_probe_file(tmp_path, freq, loop_of(freq))
    result = run_cli(tmp_path, "loopgain")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["dc_loop_db", "phase_margin_deg", "ugf_mhz"]
    assert values["phase_margin_deg"] == pytest.approx(60, abs=0.3)
    assert values["ugf_mhz"] == pytest.approx(1.0, rel=0.01)
    assert values["dc_loop_db"] == pytest.approx(20 * math.log10(a0), abs=0.01)


def test_cli_loopgain_below_unity_prints_no_margin(tmp_path):
    freq = sweep(0, 9)
    write_probe_file(tmp_path, freq, 0.5 / (1 + 1j * freq / 1e6))
    result = run_cli(tmp_path, "loopgain")
    assert result.returncode != 0
    assert "not above unity" in result.stderr
    values = figures(result.stdout)
    assert list(values) == ["dc_loop_db"]
    assert values["dc_loop_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)


def test_cli_loopgain_needs_every_vector(tmp_path):
    freq = sweep(0, 9)
    loop_of, _ = two_pole(60)
    runs = probe_runs(loop_of(freq), np.full(freq.shape, 1e3 + 0j), np.full(freq.shape, 1e9 + 0j))
    write_wrdata(tmp_path / "loop.dat", "frequency", freq,
                 dict(zip(measure.PROBE_VECTORS[:3], runs[:3])))
    result = run_cli(tmp_path, "loopgain")
    assert result.returncode != 0
    assert "i_forward" in result.stderr
    assert result.stdout == ""


def test_cli_loopgain_refuses_a_transient(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_wrdata(tmp_path / "loop.dat", "time", time,
                 {name: time for name in measure.PROBE_VECTORS})
    result = run_cli(tmp_path, "loopgain")
    assert result.returncode != 0
    assert "AC sweep" in result.stderr


# ----------------------------------------------------------------------------
# Return loss
# ----------------------------------------------------------------------------

def rc_impedance(freq, resistance, capacitance):
    return resistance / (1 + 2j * np.pi * freq * resistance * capacitance)


def dense_return_loss(z_of, z_ref, f_start, f_stop):
    freq = np.logspace(math.log10(f_start), math.log10(f_stop), 20001)
    gamma = np.abs((z_of(freq) - z_ref) / (z_of(freq) + z_ref))
    return -20 * math.log10(gamma.max())


def test_matched_rc_input():
    freq = sweep(6, 10)
    result = measure.return_loss(freq, rc_impedance(freq, 100, 80e-15))
    # Gamma = -jwRC / (2 + jwRC) with R = Zref, worst at the band end
    wrc = 2 * math.pi * 3e9 * 100 * 80e-15
    expected = -20 * math.log10(wrc / math.hypot(2, wrc))
    assert result.return_loss_db == pytest.approx(expected, abs=0.02)
    assert result.worst_hz == pytest.approx(3e9)


@pytest.mark.parametrize("resistance", [70.0, 130.0])
def test_mismatched_rc_input(resistance):
    freq = sweep(6, 10)
    result = measure.return_loss(freq, rc_impedance(freq, resistance, 150e-15))
    expected = dense_return_loss(lambda f: rc_impedance(f, resistance, 150e-15),
                                 100, 10e6, 3e9)
    assert result.return_loss_db == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("first, second", [(0.2, 0.3), (0.3, 0.2)])
def test_worst_of_two_reflections_in_either_order(first, second):
    freq = sweep(6, 10)
    gamma = np.interp(np.log10(freq), [6, 7.9, 8, 8.1, 8.9, 9, 9.1, 10],
                      [0.01, 0.01, first, 0.01, 0.01, second, 0.01, 0.01])
    z_in = 100 * (1 + gamma) / (1 - gamma)
    result = measure.return_loss(freq, z_in)
    assert result.return_loss_db == pytest.approx(-20 * math.log10(0.3), abs=1e-6)
    assert result.worst_hz == pytest.approx(1e8 if first > second else 1e9, rel=1e-6)


def test_band_outside_sweep_raises():
    freq = sweep(7, 9)
    with pytest.raises(measure.MeasureError, match="not inside"):
        measure.return_loss(freq, rc_impedance(freq, 100, 80e-15))


@pytest.mark.parametrize("freq, z_in", [
    (np.logspace(6, 10, 41), None),
    (np.logspace(6, 10, 41), np.full(40, 100.0 + 0j)),
    (np.logspace(6, 10, 41)[::-1], np.full(41, 100.0 + 0j)),
    (np.logspace(6, 10, 41), np.where(np.arange(41) == 5, np.inf, 100.0)),
])
def test_bad_impedance_input_raises(freq, z_in):
    with pytest.raises(measure.MeasureError):
        measure.return_loss(freq, z_in)


def s11_deck(resistance, capacitance):
    # same source and impedance algebra as benches/s11.sp
    return [
        "differential RC load against 2 x 50 ohm",
        "vcm cm 0 1.1",
        "vsp sp cm dc 0 ac 0.5",
        "vsn sn cm dc 0 ac 0.5 180",
        "rsp sp inp 50",
        "rsn sn inn 50",
        f"rt1 inp mid {resistance / 2}",
        f"rt2 inn mid {resistance / 2}",
        "vmid mid 0 1.1",
        f"cp inp 0 {2 * capacitance}",
        f"cn inn 0 {2 * capacitance}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac dec 40 1meg 10g",
        "let zin = (v(inp) - v(inn)) / ((i(vsn) - i(vsp)) / 2)",
        "wrdata s11.dat zin",
        ".endc",
        ".end",
    ]


def test_s11_through_ngspice(tmp_path):
    run_ngspice(tmp_path, "s11.sp", s11_deck(130.0, 120e-15))
    result = run_cli(tmp_path, "s11")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    expected = dense_return_loss(lambda f: rc_impedance(f, 130.0, 120e-15), 100, 10e6, 3e9)
    assert values["return_loss_db"] == pytest.approx(expected, abs=0.05)


# ----------------------------------------------------------------------------
# Pin-referred noise
# ----------------------------------------------------------------------------

def one_pole_noise(s0=3e-8, f_pole=4e9, g0=16.0, f_gain=5e9):
    noise_freq = sweep(5, 11, 20)
    density = s0 / np.sqrt(1 + (noise_freq / f_pole) ** 2)
    gain_freq = sweep(5, 11, 20)
    gain = g0 / (1 + 1j * gain_freq / f_gain)
    return noise_freq, density, gain_freq, gain


def test_one_pole_integrated_noise():
    s0, f_pole, g0, f_gain = 3e-8, 4e9, 16.0, 5e9
    result = measure.pin_noise(*one_pole_noise(s0, f_pole, g0, f_gain),
                               f_start=1e6, f_stop=20e9)
    output = s0 * math.sqrt(f_pole * (math.atan(20e9 / f_pole) - math.atan(1e6 / f_pole)))
    gain_mid = g0 / abs(1 + 1j * 100e6 / f_gain)
    assert result.output_rms == pytest.approx(output, rel=0.005)
    assert result.gain_mid == pytest.approx(gain_mid, rel=1e-4)
    assert result.vn_rms == pytest.approx(output / gain_mid, rel=0.005)

    spot_gain = g0 / abs(1 + 1j * 1e9 / f_gain)
    spot = s0 / math.sqrt(1 + (1e9 / f_pole) ** 2) / spot_gain
    assert result.spot_density == pytest.approx(spot, rel=0.005)


def test_noise_band_is_honoured():
    noise_freq, density, gain_freq, gain = one_pole_noise()
    wide = measure.pin_noise(noise_freq, density, gain_freq, gain, f_start=1e6, f_stop=20e9)
    narrow = measure.pin_noise(noise_freq, density, gain_freq, gain, f_start=1e6, f_stop=5e9)
    expected = math.sqrt((math.atan(5e9 / 4e9) - math.atan(1e6 / 4e9))
                         / (math.atan(20e9 / 4e9) - math.atan(1e6 / 4e9)))
    assert narrow.vn_rms / wide.vn_rms == pytest.approx(expected, rel=0.005)


@pytest.mark.parametrize("change, reason", [
    (lambda n: (n[0], -n[1]) + n[2:], "negative"),
    (lambda n: (n[0], np.where(np.arange(n[1].size) == 3, np.nan, n[1])) + n[2:], "non-finite"),
    (lambda n: (n[0][1:],) + n[1:], "against"),
    (lambda n: n[:3] + (np.zeros_like(n[3]),), "positive"),
    (lambda n: (n[0][40:],) + (n[1][40:],) + n[2:], "not inside"),
    (lambda n: n[:2] + (n[2][70:], n[3][70:]), "outside"),
])
def test_bad_noise_input_raises(change, reason):
    with pytest.raises(measure.MeasureError, match=reason):
        measure.pin_noise(*change(one_pole_noise()), f_start=1e6, f_stop=20e9)


def test_resistor_noise_through_ngspice(tmp_path):
    """A 1 kohm resistor behind a gain of 10, with a noiseless 50 ohm source."""
    run_ngspice(tmp_path, "noise.sp", [
        "resistor noise behind a gain of 10",
        "vs s 0 dc 0 ac 1",
        "rs s in 50 noisy=0",
        "rn in 0 1k",
        "e1 out 0 in 0 10",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "noise v(out) vs dec 20 100k 100g",
        "setplot previous",
        "wrdata noise.dat onoise_spectrum",
        "ac dec 20 100k 100g",
        "let gain = v(out) / v(in)",
        "wrdata gain.dat gain",
        ".endc",
        ".end",
    ])
    result = run_cli(tmp_path, "noise", "--from", "1e6", "--to", "20e9")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)

    # rn || rs at the input, rs noiseless
    parallel = 1e3 * 50 / 1050
    density = math.sqrt(4 * BOLTZMANN * 300.15 * 1e3) * parallel / 1e3
    assert values["vn_nv_rthz"] == pytest.approx(density * 1e9, rel=0.01)
    assert values["vn_in_uv"] == pytest.approx(density * math.sqrt(20e9 - 1e6) * 1e6, rel=0.01)
    assert values["gain_mid_db"] == pytest.approx(20, abs=0.01)


def test_cli_noise_fails_without_gain(tmp_path):
    noise_freq, density, _, _ = one_pole_noise()
    write_wrdata(tmp_path / "noise.dat", "frequency", noise_freq, {"onoise_spectrum": density})
    result = run_cli(tmp_path, "noise")
    assert result.returncode != 0
    assert "gain.dat" in result.stderr
    assert result.stdout == ""
