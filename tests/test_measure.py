# ============================================================================
# test_measure.py           Bandwidth, eye and bit error extractor tests
# ============================================================================

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import measure, prbs
from helpers import figures, run_cli, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

RATE = 6e9
PERIOD = 1 / RATE
T_FIRST = 1e-9
BITS = np.array(prbs.prbs7(254), dtype=np.int8)


# ----------------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------------

def sweep(points_per_decade=100, start=3, stop=10.5):
    count = int(round((stop - start) * points_per_decade)) + 1
    return np.logspace(start, stop, count)


def nrz(time, bits, edge=0.2 * PERIOD, t_first=T_FIRST):
    levels = 2.0 * np.asarray(bits) - 1.0
    v = np.full(time.shape, levels[0])
    for index in range(1, len(levels)):
        step = levels[index] - levels[index - 1]
        if step:
            boundary = t_first + index * PERIOD
            v += step * np.clip((time - boundary) / edge + 0.5, 0.0, 1.0)
    return v


def record_grid(bits=BITS, points_per_bit=48, tail=2.5e-9):
    return np.arange(0.0, T_FIRST + len(bits) * PERIOD + tail, PERIOD / points_per_bit)


def isi_record(time, main=0.2, post=0.05, offset=0.0, delay=0.0):
    """Main cursor plus one post-cursor, so the flat-top opening is 2*(main - post)."""
    return (main * nrz(time - delay, BITS) + post * nrz(time - delay - PERIOD, BITS)
            + offset)


def window_of(time):
    return T_FIRST + 8 * PERIOD, time[-1]


# ----------------------------------------------------------------------------
# Bandwidth
# ----------------------------------------------------------------------------

def test_one_pole_bandwidth_and_gain():
    freq = sweep(20)
    gain = 20 / np.abs(1 + 1j * freq / 3.2e9)
    result = measure.bandwidth(freq, gain, require_low=False)
    assert result.bw_ghz == pytest.approx(3.2, rel=0.02)
    assert result.gain_db == pytest.approx(20 * math.log10(20), abs=0.01)
    assert 0 <= result.peaking_db < 0.01
    assert result.f_low_khz is None


def test_one_pole_without_low_corner_raises_when_required():
    freq = sweep(20)
    gain = 20 / np.abs(1 + 1j * freq / 3.2e9)
    with pytest.raises(measure.MeasureError, match="sweep start"):
        measure.bandwidth(freq, gain)


def second_order(freq, f0, q):
    s = 1j * freq / f0
    return 1 / np.abs(1 + s / q + s * s)


@pytest.mark.parametrize("q", [1.0, 1.5])
def test_second_order_peaking(q):
    f0 = 2e9
    freq = sweep(200)
    gain = second_order(freq, f0, q)
    reference_db = 20 * math.log10(second_order(np.array([100e6]), f0, q)[0])
    peak_db = 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))
    result = measure.bandwidth(freq, gain, require_low=False)
    assert result.peaking_db == pytest.approx(peak_db - reference_db, abs=0.1)

    # |H|^2 = 1/2 where x^4 + (1/q^2 - 2) x^2 - 1 = 0, x = f/f0
    b = 1 / q ** 2 - 2
    x = math.sqrt((-b + math.sqrt(b * b + 4)) / 2)
    assert result.bw_ghz == pytest.approx(x * f0 / 1e9, rel=0.02)


def test_band_pass_low_corner():
    freq = sweep(50)
    s_low = 1j * freq / 200e3
    gain = np.abs(16 * s_low / (1 + s_low) / (1 + 1j * freq / 3e9))
    result = measure.bandwidth(freq, gain)
    assert result.f_low_khz == pytest.approx(200, rel=0.02)
    assert result.bw_ghz == pytest.approx(3.0, rel=0.02)
    assert result.gain_db == pytest.approx(20 * math.log10(16), abs=0.02)


def piecewise_db(freq, knots):
    log_f, db = zip(*knots)
    return 10 ** (np.interp(np.log10(freq), log_f, db) / 20)


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_peaking_takes_the_higher_of_two_peaks(first, second):
    freq = sweep(100)
    gain = piecewise_db(freq, [(3, 0), (7, 0), (7.5, first), (8, 0), (8.5, second),
                               (9, 0), (10, -12), (10.5, -20)])
    assert measure.bandwidth(freq, gain, require_low=False).peaking_db == \
        pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("dips", [(9.0, 9.5), (9.5, 9.0)])
def test_upper_corner_is_the_first_crossing(dips):
    freq = sweep(100)
    early, late = sorted(dips)
    gain = piecewise_db(freq, [(3, 0), (8, 0), (early - 0.1, 0), (early + 0.1, -6),
                               (early + 0.2, 0), (late - 0.1, 0), (late + 0.1, -6),
                               (10.5, -6)])
    result = measure.bandwidth(freq, gain, require_low=False)
    expected = 10 ** (early - 0.1 + 0.2 * measure.HALF_POWER_DB / 6)
    assert result.bw_ghz * 1e9 == pytest.approx(expected, rel=1e-6)


def test_lower_corner_is_the_highest_crossing_below_the_reference():
    freq = sweep(100)
    gain = piecewise_db(freq, [(3, -6), (4, -6), (4.2, 0), (5, 0), (5.2, -6),
                               (5.4, 0), (9, 0), (10, -6), (10.5, -6)])
    result = measure.bandwidth(freq, gain)
    expected = 10 ** (5.4 - 0.2 * measure.HALF_POWER_DB / 6)
    assert result.f_low_khz * 1e3 == pytest.approx(expected, rel=1e-6)


def test_flat_response_raises():
    freq = sweep(20)
    with pytest.raises(measure.MeasureError, match="sweep end"):
        measure.bandwidth(freq, np.full(freq.shape, 10.0), require_low=False)


@pytest.mark.parametrize("freq, gain", [
    (None, [1.0, 1.0, 1.0]),
    ([], []),
    ([1e6, 1e9], [1.0, 0.1]),
    ([1e6, 1e8, 1e10], [1.0, float("nan"), 0.1]),
    ([1e6, 1e8, 1e10], [1.0, float("inf"), 0.1]),
    ([1e6, 1e8, 1e10], [1.0, 1.0]),
    ([1e10, 1e8, 1e6], [0.1, 1.0, 1.0]),
    ([1e6, 1e8, 1e8, 1e10], [1.0, 1.0, 1.0, 0.1]),
    ([1e6, 1e8, 1e10], [1.0, 0.0, 0.1]),
    ([1e6, 1e8, 1e10], [1.0, -1.0, 0.1]),
    ([1e6, 1e8, 1e10], ["1", "1", "0.1"]),
    ([1e6, 1e8, 1e10], [1.0 + 0j, 1.0 + 0j, 0.1 + 0j]),
    ([[1e6, 1e8, 1e10]], [[1.0, 1.0, 0.1]]),
    ([1e9, 1e10, 1e11], [1.0, 1.0, 0.1]),
])
def test_bad_sweep_raises(freq, gain):
    with pytest.raises(measure.MeasureError):
        measure.bandwidth(freq, gain, require_low=False)


# ----------------------------------------------------------------------------
# Eye opening and delay
# ----------------------------------------------------------------------------

def test_isi_record_opening():
    time = record_grid()
    v = isi_record(time)
    eye = measure.eye_opening(time, v, PERIOD, BITS, *window_of(time), t_first=T_FIRST)
    assert eye.opening == pytest.approx(0.3, rel=0.02)
    assert eye.delay == pytest.approx(0.0, abs=PERIOD / 64)
    assert 0.3 < eye.phase < 0.7
    assert eye.bit_count > 230

    # Edges of 0.2 UI on both cursors leave 0.8 UI at the full opening
    assert eye.openings.size == 64
    assert np.count_nonzero(eye.openings > 0.3 - 1e-9) == pytest.approx(0.8 * 64, abs=2)


def test_offset_leaves_the_opening():
    time = record_grid()
    eye = measure.eye_opening(time, isi_record(time, offset=0.1), PERIOD, BITS,
                              *window_of(time), t_first=T_FIRST)
    assert eye.opening == pytest.approx(0.3, rel=0.02)


def test_one_pole_record_opening():
    tau = PERIOD / 3
    time = record_grid(points_per_bit=128)
    levels = 2.0 * BITS - 1.0
    index = np.clip(np.floor((time - T_FIRST) / PERIOD).astype(int), -1, len(BITS) - 1)

    # Exact response of an RC to ideal NRZ, bit by bit
    start = np.empty(len(BITS))
    value = levels[0]
    for bit in range(len(BITS)):
        start[bit] = value
        value = levels[bit] + (value - levels[bit]) * math.exp(-PERIOD / tau)
    elapsed = time - T_FIRST - np.maximum(index, 0) * PERIOD
    v = np.where(index < 0, levels[0],
                 levels[np.maximum(index, 0)]
                 + (start[np.maximum(index, 0)] - levels[np.maximum(index, 0)])
                 * np.exp(-elapsed / tau))
    v = np.where(time >= T_FIRST + len(BITS) * PERIOD, value, v)

    # The worst one ends a run of six zeros, and the eye is widest at the bit end
    expected = 2 * (1 - 2 * math.exp(-PERIOD / tau))
    eye = measure.eye_opening(time, v, PERIOD, BITS, *window_of(time), t_first=T_FIRST)
    assert eye.opening == pytest.approx(expected, rel=0.02)
    assert (eye.delay / PERIOD + eye.phase) % 1.0 > 0.9


@pytest.mark.parametrize("delay", [0.731e-9, 1.437e-9])
def test_delay_is_recovered(delay):
    time = record_grid(tail=delay + 0.5e-9)
    v = isi_record(time, delay=delay)
    eye = measure.eye_opening(time, v, PERIOD, BITS, *window_of(time), t_first=T_FIRST)
    assert eye.delay == pytest.approx(delay, abs=PERIOD / 64)
    assert eye.opening == pytest.approx(0.3, rel=0.02)
    assert measure.chain_delay(time, v, PERIOD, BITS, *window_of(time),
                               t_first=T_FIRST) == eye.delay


def test_delay_beyond_the_search_is_not_found():
    time = record_grid(tail=3e-9)
    v = isi_record(time, delay=2.5e-9)
    eye = measure.eye_opening(time, v, PERIOD, BITS, *window_of(time), t_first=T_FIRST,
                              max_delay=1e-9)
    assert eye.opening < 0


def two_hump_record(time, first, second):
    """Eye with two openings per unit interval, 2*first at 0.3 UI and 2*second at 0.7 UI."""
    phase = ((time - T_FIRST) / PERIOD) % 1.0
    index = np.clip(np.floor((time - T_FIRST) / PERIOD).astype(int), 0, len(BITS) - 1)

    def hump(centre):
        return np.clip((0.1 - np.abs(phase - centre)) / 0.05, 0.0, 1.0)

    envelope = 0.02 + first * hump(0.3) + second * hump(0.7)
    return (2.0 * BITS[index] - 1.0) * envelope


@pytest.mark.parametrize("first, second, phase", [(0.3, 0.2, 0.3), (0.2, 0.3, 0.7)])
def test_best_of_two_phases_in_either_order(first, second, phase):
    time = record_grid(points_per_bit=128)
    v = two_hump_record(time, first, second)
    eye = measure.eye_opening(time, v, PERIOD, BITS, *window_of(time), t_first=T_FIRST)
    assert eye.opening == pytest.approx(2 * (0.02 + 0.3), rel=0.02)
    assert eye.phase == pytest.approx(phase, abs=0.05)
    assert measure.bit_errors(time, v, PERIOD, BITS, *window_of(time), t_first=T_FIRST) == 0


# ----------------------------------------------------------------------------
# Bit errors
# ----------------------------------------------------------------------------

def test_clean_record_has_no_errors():
    time = record_grid(tail=1e-9)
    v = isi_record(time, delay=0.4e-9)
    assert measure.bit_errors(time, v, PERIOD, BITS, *window_of(time), t_first=T_FIRST) == 0


def test_swapped_sign_gives_errors():
    time = record_grid(tail=1e-9)
    v = -isi_record(time, delay=0.4e-9)
    eye = measure.eye_opening(time, v, PERIOD, BITS, *window_of(time), t_first=T_FIRST)
    errors = measure.bit_errors(time, v, PERIOD, BITS, *window_of(time), t_first=T_FIRST)
    assert eye.opening < 0
    assert errors > 0.3 * eye.bit_count


def test_offset_beyond_half_the_eye_gives_errors():
    time = record_grid()
    v = isi_record(time, offset=0.2)
    assert measure.bit_errors(time, v, PERIOD, BITS, *window_of(time), t_first=T_FIRST) > 10


def test_counts_exactly_the_bad_bits_in_the_window():
    time = record_grid()
    v = isi_record(time)
    ones = np.flatnonzero(BITS == 1)
    inside, outside = ones[[40, 60, 80]], ones[1]
    for bit in [*inside, outside]:
        interval = (time >= T_FIRST + bit * PERIOD) & (time < T_FIRST + (bit + 1) * PERIOD)
        v[interval] = -0.1
    t_start = T_FIRST + 10 * PERIOD
    assert outside < 10
    assert measure.bit_errors(time, v, PERIOD, BITS, t_start, time[-1], t_first=T_FIRST) == 3


# ----------------------------------------------------------------------------
# Bad records
# ----------------------------------------------------------------------------

def _good():
    time = record_grid(points_per_bit=16)
    return dict(time=time, v=isi_record(time), bit_period=PERIOD, bits=BITS,
                t_start=T_FIRST + 8 * PERIOD, t_stop=time[-1], t_first=T_FIRST)


def _with_nan():
    settings = _good()
    settings["v"] = settings["v"].copy()
    settings["v"][500] = np.nan
    return settings


def _reversed_time():
    settings = _good()
    settings["time"] = settings["time"][::-1].copy()
    return settings


@pytest.mark.parametrize("change", [
    {"v": None},
    {"time": np.array([]), "v": np.array([])},
    {"v": np.zeros(10)},
    {"bits": np.array([0, 1, 2] * 40)},
    {"bits": []},
    {"bits": np.ones(254, dtype=int)},
    {"bit_period": 0.0},
    {"bit_period": float("nan")},
    {"t_stop": 100e-9},
    {"t_start": -1e-9},
    {"t_stop": T_FIRST + 10 * PERIOD},
    {"t_start": 30e-9, "t_stop": 20e-9},
])
def test_bad_eye_input_raises(change):
    settings = _good()
    settings.update(change)
    with pytest.raises(measure.MeasureError):
        measure.eye_opening(**settings)
    with pytest.raises(measure.MeasureError):
        measure.bit_errors(**settings)


@pytest.mark.parametrize("make", [_with_nan, _reversed_time])
def test_garbled_record_raises(make):
    with pytest.raises(measure.MeasureError):
        measure.eye_opening(**make())


def test_constant_record_raises():
    settings = _good()
    settings["v"] = np.zeros_like(settings["time"])
    with pytest.raises(measure.MeasureError):
        measure.eye_opening(**settings)


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    folder = tmp_path_factory.mktemp("probe")
    deck = folder / "wrdata_probe.sp"
    shutil.copy(CASES / "wrdata_probe.sp", deck)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_wrdata_ac_complex_vector(probe):
    data = measure.read_wrdata(probe / "ac_complex.dat")
    assert data.scale_name == "frequency"
    assert list(data.columns) == ["v(outp)"]
    response = data.columns["v(outp)"]
    assert np.iscomplexobj(response)
    expected = 1 / (1 + 2j * np.pi * data.scale * 1e3 * 1e-12)
    assert np.allclose(response, expected, rtol=1e-6)


def test_wrdata_ac_real_and_complex(probe):
    data = measure.read_wrdata(probe / "ac_two.dat")
    assert list(data.columns) == ["v(outp)", "gain"]
    assert not np.iscomplexobj(data.columns["gain"])
    single = measure.read_wrdata(probe / "ac_magnitude.dat")
    assert np.array_equal(single.columns["gain"], data.columns["gain"])


def test_wrdata_long_spaced_names(probe):
    ac = measure.read_wrdata(probe / "ac_spaced.dat")
    assert list(ac.columns) == ["v(outp) - v(outn)"]
    outp = measure.read_wrdata(probe / "ac_complex.dat").columns["v(outp)"]
    expected = outp - 1 / (1 + 2j * np.pi * ac.scale * 2e3 * 1e-12)
    assert np.allclose(ac.columns["v(outp) - v(outn)"], expected, rtol=1e-5, atol=1e-9)

    tran = measure.read_wrdata(probe / "tran_two_spaced.dat")
    assert list(tran.columns) == ["v(outp) - v(outn)", "v(outn) - v(outp)"]
    assert np.array_equal(tran.columns["v(outp) - v(outn)"], -tran.columns["v(outn) - v(outp)"])


def test_wrdata_fewer_digits(probe):
    short = measure.read_wrdata(probe / "tran_short.dat")
    full = measure.read_wrdata(probe / "tran_two.dat")
    assert list(short.columns) == ["vdiff", "v(outp)"]
    assert np.allclose(short.columns["v(outp)"], full.columns["v(outp)"], rtol=1e-4, atol=1e-9)


def test_wrdata_transient_names(probe):
    named = measure.read_wrdata(probe / "tran_named.dat")
    spaced = measure.read_wrdata(probe / "tran_spaced.dat")
    two = measure.read_wrdata(probe / "tran_two.dat")
    assert named.scale_name == "time"
    assert list(spaced.columns) == ["v(outp) - v(outn)"]
    assert list(two.columns) == ["vdiff", "v(outp)"]
    assert np.array_equal(named.columns["vdiff"], spaced.columns["v(outp) - v(outn)"])
    assert np.all(np.diff(named.scale) > 0)


NAMES = " time            v              \n"
ROW = " 0.00000000e+00  1.00000000e+00 \n"
ROW3 = " 0.00000000e+00  1.00000000e+00  2.00000000e+00 \n"


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    (NAMES, "no data"),
    (ROW + ROW, "vector names"),
    (NAMES + ROW + " 1.00000000e-09 \n", "columns"),
    (NAMES + ROW + " 1.00000000e-09  abc \n", "not a row"),
    (NAMES + ROW + "\n" + ROW, "not a row"),
    (NAMES + ROW + NAMES + ROW, "not a row"),
    (" time v w\n" + ROW, "don't match"),
    (" time            a b            \n" + ROW3, "don't match"),
    (" time            ab             \n" + ROW3, "don't match"),
    (" time            v               v              \n" + ROW3, "twice"),
    (" time           \n 0.00000000e+00 \n", "scale column only"),
])
def test_garbled_wrdata_raises(tmp_path, text, reason):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=reason):
        measure.read_wrdata(path)


def test_missing_wrdata_raises(tmp_path):
    with pytest.raises(measure.MeasureError, match="can't read"):
        measure.read_wrdata(tmp_path / "absent.dat")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------


def test_cli_bandwidth(tmp_path):
    freq = sweep(20)
    s_low = 1j * freq / 200e3
    response = 16 * s_low / (1 + s_low) / (1 + 1j * freq / 3e9)
    write_wrdata(tmp_path / "ac.dat", "frequency", freq, {"vdiff": response})
    result = run_cli(tmp_path, "bandwidth")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["gain_db", "bw_ghz", "peaking_db", "f_low_khz"]
    assert values["gain_db"] == pytest.approx(20 * math.log10(16), abs=0.02)
    assert values["bw_ghz"] == pytest.approx(3.0, rel=0.02)
    assert values["f_low_khz"] == pytest.approx(200, rel=0.02)


def test_cli_bandwidth_without_low_corner(tmp_path):
    freq = sweep(20)
    write_wrdata(tmp_path / "ac.dat", "frequency", freq,
                 {"gain": 20 / np.abs(1 + 1j * freq / 3.2e9)})
    assert run_cli(tmp_path, "bandwidth").returncode != 0
    result = run_cli(tmp_path, "bandwidth", "--no-low")
    assert result.returncode == 0, result.stderr
    assert list(figures(result.stdout)) == ["gain_db", "bw_ghz", "peaking_db"]


@pytest.mark.parametrize("name", ["vdb(out)", "db(vdiff)"])
def test_cli_bandwidth_refuses_db(tmp_path, name):
    freq = sweep(20)
    write_wrdata(tmp_path / "ac.dat", "frequency", freq, {name: np.full(freq.shape, 20.0)})
    result = run_cli(tmp_path, "bandwidth", "--no-low")
    assert result.returncode != 0
    assert "dB" in result.stderr


def test_cli_eye_and_errors(tmp_path):
    time = record_grid(points_per_bit=32, tail=1e-9)
    v = isi_record(time, delay=0.25e-9)
    write_wrdata(tmp_path / "eye.dat", "time", time, {"vdiff": v, "vswap": -v})

    result = run_cli(tmp_path, "eye", "--rate", "6e9", "--prbs7", "254",
                     "--delay-first", "1e-9", "--from-bit", "8", "--column", "vdiff")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["eye_mv"] == pytest.approx(300, rel=0.02)
    assert 0 < values["eye_phase_ui"] < 1

    window = "rate=6e9,prbs7=254,delay-first=1e-9,from-bit=8,file=eye.dat"
    result = run_cli(tmp_path, "errors", "--column", "vdiff",
                     "--window", window, "--window", window.replace("8", "100"))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "bit_errors = 0\n"

    result = run_cli(tmp_path, "errors", "--column", "vswap", "--window", window)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["bit_errors"] > 50


def test_cli_errors_sums_windows(tmp_path):
    time = record_grid(points_per_bit=32)
    v = isi_record(time)
    ones = np.flatnonzero(BITS == 1)
    for bit in ones[[20, 90]]:
        v[(time >= T_FIRST + bit * PERIOD) & (time < T_FIRST + (bit + 1) * PERIOD)] = -0.1
    write_wrdata(tmp_path / "whole.dat", "time", time, {"vdiff": v})
    bits_file = tmp_path / "sent.txt"
    bits_file.write_text("".join(map(str, BITS)) + "\n")

    middle = (ones[20] + ones[90]) // 2
    first = f"rate=6e9,bits-file={bits_file},delay-first=1e-9,from-bit=4,to-bit={middle}"
    second = f"rate=6e9,prbs7=254,delay-first=1e-9,from-bit={middle}"
    result = run_cli(tmp_path, "errors", "--window", first, "--window", second)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "bit_errors = 2\n"
    result = run_cli(tmp_path, "errors", "--window", second)
    assert result.stdout == "bit_errors = 1\n"


# ----------------------------------------------------------------------------
# Gated windows
# ----------------------------------------------------------------------------

def gate_pulses(time, edges, high=1.2):
    """A gate that rises and falls at the given times, 1 ps edges."""
    gate = np.zeros_like(time)
    for rise, fall in edges:
        gate += high * (np.clip((time - rise) / 1e-12 + 0.5, 0, 1)
                        - np.clip((time - fall) / 1e-12 + 0.5, 0, 1))
    return gate


def test_gate_interval_finds_each_high_interval():
    time = np.linspace(0, 100e-9, 100001)
    gate = gate_pulses(time, [(20e-9, 35e-9), (60e-9, 1.0)])
    start, stop = measure.gate_interval(time, gate, 1)
    assert start == pytest.approx(20e-9, abs=2e-12)
    assert stop == pytest.approx(35e-9, abs=2e-12)
    start, stop = measure.gate_interval(time, gate, 2)
    assert start == pytest.approx(60e-9, abs=2e-12)
    assert stop == time[-1]


def test_gate_high_from_the_start_has_no_rise():
    time = np.linspace(0, 100e-9, 10001)
    gate = gate_pulses(time, [(-1e-9, 30e-9), (50e-9, 70e-9)])
    assert measure.gate_interval(time, gate, 1)[0] == pytest.approx(50e-9, abs=2e-11)
    with pytest.raises(measure.MeasureError, match="rises 1 times"):
        measure.gate_interval(time, gate, 2)


@pytest.mark.parametrize("gate, index, message", [
    (np.full(1001, 1.2), 1, "never switches"),
    (None, 0, "positive integer"),
    (None, 3, "rises 1 times"),
])
def test_gate_interval_fails_without_its_interval(gate, index, message):
    time = np.linspace(0, 100e-9, 1001)
    if gate is None:
        gate = gate_pulses(time, [(20e-9, 35e-9)])
    with pytest.raises(measure.MeasureError, match=message):
        measure.gate_interval(time, gate, index)


def test_cli_errors_counts_only_while_the_gate_is_high(tmp_path):
    time = record_grid(points_per_bit=32)
    v = isi_record(time)
    ones = np.flatnonzero(BITS == 1)
    bad = ones[[10, 60, 110]]
    for bit in bad:
        v[(time >= T_FIRST + bit * PERIOD) & (time < T_FIRST + (bit + 1) * PERIOD)] = -0.1

    # high from bit 40 to bit 150: only the second bad bit lies inside
    rise, fall = T_FIRST + 40 * PERIOD, T_FIRST + 150 * PERIOD
    assert bad[0] < 40 < bad[1] < 150 < bad[2]
    ready = gate_pulses(time, [(rise, fall)])
    write_wrdata(tmp_path / "whole.dat", "time", time, {"vdiff": v, "ready": ready})

    window = "rate=6e9,prbs7=254,delay-first=1e-9,from-bit=0,gate=ready:1"
    result = run_cli(tmp_path, "errors", "--column", "vdiff", "--window", window)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "bit_errors = 1\n"

    result = run_cli(tmp_path, "errors", "--column", "vdiff",
                     "--window", window.replace(",gate=ready:1", ""))
    assert result.stdout == "bit_errors = 3\n"


@pytest.mark.parametrize("gate", ["ready:2", "ready", "ready:x", ":1", "missing:1"])
def test_cli_errors_fails_on_a_bad_gate(tmp_path, gate):
    time = record_grid(points_per_bit=16)
    ready = gate_pulses(time, [(T_FIRST + 40 * PERIOD, T_FIRST + 150 * PERIOD)])
    write_wrdata(tmp_path / "whole.dat", "time", time, {"vdiff": isi_record(time), "ready": ready})
    window = f"rate=6e9,prbs7=254,delay-first=1e-9,from-bit=0,gate={gate}"
    result = run_cli(tmp_path, "errors", "--column", "vdiff", "--window", window)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("arguments", [
    ["bandwidth"],
    ["eye", "--rate", "6e9", "--prbs7", "254", "--delay-first", "1e-9", "--from-bit", "8"],
    ["errors", "--window", "rate=6e9,prbs7=254,delay-first=1e-9,from-bit=8"],
    ["errors"],
    ["errors", "--window", "rate=6e9,delay-first=1e-9,from-bit=8"],
    ["errors", "--window", "rate=6e9,prbs7=254,delay-first=1e-9,from-bit=8,speed=2"],
])
def test_cli_fails_without_its_data(tmp_path, arguments):
    result = run_cli(tmp_path, *arguments)
    assert result.returncode != 0
    assert result.stderr.strip()
    assert result.stdout == ""


def test_cli_fails_on_nan(tmp_path):
    time = record_grid(points_per_bit=16)
    v = isi_record(time)
    v[100] = np.nan
    write_wrdata(tmp_path / "eye.dat", "time", time, {"vdiff": v})
    result = run_cli(tmp_path, "eye", "--rate", "6e9", "--prbs7", "254",
                     "--delay-first", "1e-9", "--from-bit", "8")
    assert result.returncode != 0
    assert "non-finite" in result.stderr


# ----------------------------------------------------------------------------
# Through ngspice
# ----------------------------------------------------------------------------

def test_pwl_source_through_ngspice(tmp_path):
    """A 25 mVppd PRBS7 source, a 20 ps pole, an 80 ps line and a gain of 16."""
    include = ROOT / "benches" / "prbs7_6g.inc"
    deck = tmp_path / "chain.sp"
    deck.write_text("\n".join([
        "one-pole chain driven by the 6 Gb/s PRBS7 source",
        f".include {include}",
        "e1 in 0 bits_fast 0 0.0125",
        "r1 in a 50",
        "c1 a 0 0.4p",
        "e2 b 0 a 0 1",
        "t1 b 0 c 0 z0=50 td=80p",
        "rt c 0 50",
        "e3 outp 0 c 0 8",
        "e4 outn 0 c 0 -8",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 2p 46n",
        "let vdiff = v(outp) - v(outn)",
        "let vswap = v(outn) - v(outp)",
        "wrdata eye.dat vdiff vswap",
        ".endc",
        ".end",
        "",
    ]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    # 12.5 mV times 8 on each output, so 400 mVppd when settled
    result = run_cli(tmp_path, "eye", "--column", "vdiff", "--rate", "6e9",
                     "--prbs7", "254", "--delay-first", "1e-9", "--from-bit", "8")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["eye_mv"] == pytest.approx(400, rel=0.02)

    data = measure.read_wrdata(tmp_path / "eye.dat")
    period = 1 / 6e9
    eye = measure.eye_opening(data.scale, data.columns["vdiff"], period, BITS,
                              1e-9 + 8 * period, 1e-9 + 254 * period, t_first=1e-9)
    assert 80e-12 < eye.delay < 110e-12

    window = "rate=6e9,prbs7=254,delay-first=1e-9,from-bit=8"
    result = run_cli(tmp_path, "errors", "--file", "eye.dat", "--column", "vdiff",
                     "--window", window)
    assert result.stdout == "bit_errors = 0\n"
    result = run_cli(tmp_path, "errors", "--file", "eye.dat", "--column", "vswap",
                     "--window", window)
    assert figures(result.stdout)["bit_errors"] > 50
