#!/usr/bin/env python3
# ============================================================================
# measure.py                Bandwidth, eye, loop, noise and S11 extractors
# ============================================================================

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import prbs  # noqa: E402

HALF_POWER_DB = 10 * math.log10(2)
DEFAULT_PHASES = 64
DEFAULT_MAX_DELAY = 2e-9
MIN_SWEEP_POINTS = 3
MIN_EYE_BITS = 16
MIN_GATE_SWING = 0.1


class MeasureError(ValueError):
    """Input that a measurement can't use."""


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _vector(name, values, minimum):
    if values is None:
        raise MeasureError(f"{name} is missing")
    try:
        raw = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a numeric vector") from error
    if np.iscomplexobj(raw):
        raise MeasureError(f"{name} is complex, a real vector is needed")
    if raw.dtype.kind not in "iuf":
        raise MeasureError(f"{name} is not a numeric vector")
    return _shaped(name, raw.astype(float), minimum)


def _shaped(name, array, minimum):
    """The array itself, if it is one-dimensional, long enough and finite."""
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name} has {array.size} points, at least {minimum} are needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds {np.count_nonzero(~np.isfinite(array))} "
                           "non-finite values")
    return array


def _scalar(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a number: {value!r}") from error
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite: {value!r}")
    if positive and number <= 0:
        raise MeasureError(f"{name} must be positive, not {value!r}")
    return number


def _phase_count(phases):
    if isinstance(phases, bool) or not isinstance(phases, (int, np.integer)) or phases < 2:
        raise MeasureError(f"phase count must be an integer of 2 or more, not {phases!r}")
    return int(phases)


def _bits(values):
    if values is None:
        raise MeasureError("bits are missing")
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError("bits must be a non-empty 1-D sequence")
    if array.dtype.kind not in "biu" or not np.all((array == 0) | (array == 1)):
        raise MeasureError("bits must be the integers 0 and 1")
    return array.astype(np.int8)


# ----------------------------------------------------------------------------
# Bandwidth
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Bandwidth:
    gain_db: float
    bw_ghz: float
    peaking_db: float
    f_low_khz: float | None


def _crossing(x0, y0, x1, y1, target):
    return x0 + (target - y0) * (x1 - x0) / (y1 - y0)


def bandwidth(freq, gain, f_ref=100e6, require_low=True):
    """Gain, -3 dB corners and peaking of an AC response.

    `gain` is the linear magnitude of the differential gain against `freq`
    (Hz, ascending). The corners are where the gain has fallen by half power
    from its value at `f_ref`, interpolated linearly in dB against log f.
    """
    freq = _vector("frequency", freq, MIN_SWEEP_POINTS)
    gain = _vector("gain", gain, MIN_SWEEP_POINTS)
    f_ref = _scalar("reference frequency", f_ref, positive=True)
    if freq.size != gain.size:
        raise MeasureError(f"{freq.size} frequencies against {gain.size} gains")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must be positive and strictly ascending")
    if np.any(gain <= 0):
        raise MeasureError("gain magnitude must be positive")
    if not freq[0] <= f_ref <= freq[-1]:
        raise MeasureError(f"reference {f_ref:g} Hz lies outside the sweep "
                           f"{freq[0]:g} to {freq[-1]:g} Hz")

    log_f = np.log10(freq)
    log_ref = math.log10(f_ref)
    db = 20 * np.log10(gain)
    ref_db = float(np.interp(log_ref, log_f, db))
    target = ref_db - HALF_POWER_DB

    # Upper corner
    upper = np.flatnonzero((freq > f_ref) & (db <= target))
    if upper.size == 0:
        raise MeasureError(f"gain stays within 3 dB of {ref_db:.3g} dB "
                           f"up to the sweep end at {freq[-1]:g} Hz")
    index = upper[0]
    if freq[index - 1] > f_ref:
        x0, y0 = log_f[index - 1], db[index - 1]
    else:
        x0, y0 = log_ref, ref_db
    f_high = 10 ** _crossing(x0, y0, log_f[index], db[index], target)

    # Lower corner
    lower = np.flatnonzero((freq < f_ref) & (db <= target))
    if lower.size:
        index = lower[-1]
        if freq[index + 1] < f_ref:
            x1, y1 = log_f[index + 1], db[index + 1]
        else:
            x1, y1 = log_ref, ref_db
        f_low = 10 ** _crossing(log_f[index], db[index], x1, y1, target)
    elif require_low:
        raise MeasureError(f"gain stays within 3 dB of {ref_db:.3g} dB "
                           f"down to the sweep start at {freq[0]:g} Hz")
    else:
        f_low = None

    return Bandwidth(
        gain_db=ref_db,
        bw_ghz=float(f_high) / 1e9,
        peaking_db=max(float(db.max()) - ref_db, 0.0),
        f_low_khz=None if f_low is None else float(f_low) / 1e3,
    )


# ----------------------------------------------------------------------------
# Eye and bit errors
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Eye:
    opening: float
    phase: float
    delay: float
    openings: np.ndarray
    first_bit: int
    bit_count: int


def _record(time, v):
    time = _vector("time", time, 2)
    v = _vector("signal", v, 2)
    if time.size != v.size:
        raise MeasureError(f"{time.size} time points against {v.size} samples")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not ascending")
    return time, v


def _window(time, t_start, t_stop):
    t_start = _scalar("window start", t_start)
    t_stop = _scalar("window stop", t_stop)
    if not t_start < t_stop:
        raise MeasureError(f"window start {t_start:g} s is not before its stop {t_stop:g} s")
    if t_start < time[0] or t_stop > time[-1]:
        raise MeasureError(f"window {t_start:g} to {t_stop:g} s is not inside "
                           f"the record {time[0]:g} to {time[-1]:g} s")
    return t_start, t_stop


def chain_delay(time, v, bit_period, bits, t_start, t_stop, t_first=0.0,
                max_delay=DEFAULT_MAX_DELAY, phases=DEFAULT_PHASES):
    """Delay from the sent bits to the record, by cross-correlation.

    The record between t_start and t_stop is compared with the ideal NRZ of
    `bits` (bit k from t_first + k*bit_period) delayed by 0 to max_delay in
    steps of bit_period/phases. Only a positive correlation counts, so an
    inverted record does not find its delay.
    """
    time, v = _record(time, v)
    bits = _bits(bits)
    period = _scalar("bit period", bit_period, positive=True)
    t_first = _scalar("first bit time", t_first)
    max_delay = _scalar("maximum delay", max_delay)
    if max_delay < 0:
        raise MeasureError(f"maximum delay must not be negative, not {max_delay!r}")
    phases = _phase_count(phases)
    t_start, t_stop = _window(time, t_start, t_stop)

    step = period / phases
    grid = np.arange(t_start, t_stop, step)
    samples = np.interp(grid, time, v)
    levels = 2.0 * bits - 1.0

    best_delay, best_score = None, -np.inf
    for delay in np.arange(0.0, max_delay + step / 2, step):
        index = np.floor((grid - delay - t_first) / period).astype(np.int64)
        inside = (index >= 0) & (index < bits.size)
        if np.count_nonzero(inside) < MIN_EYE_BITS * phases:
            continue
        ideal = levels[index[inside]]
        record = samples[inside]
        ideal = ideal - ideal.mean()
        record = record - record.mean()

        # Products are summed by hand because BLAS threads on vectors this
        # short cost more than they save on a loaded machine.
        scale = math.sqrt(float(np.sum(ideal * ideal)) * float(np.sum(record * record)))
        if scale == 0:
            continue
        score = float(np.sum(ideal * record)) / scale
        if score > best_score:
            best_delay, best_score = float(delay), score

    if best_delay is None:
        raise MeasureError("the window holds too few sent bits or a constant "
                           "signal at every delay searched")
    return best_delay


def eye_opening(time, v, bit_period, bits, t_start, t_stop, t_first=0.0,
                max_delay=DEFAULT_MAX_DELAY, phases=DEFAULT_PHASES, delay=None):
    """Vertical eye opening of a record whose sent bits are known.

    The record is folded into one unit interval after the chain's delay.
    Every bit whose delayed interval lies inside t_start to t_stop is taken,
    and at each of `phases` phases the lowest 'one' minus the highest 'zero'
    is the opening. The widest opening is returned, negative when closed.
    """
    time, v = _record(time, v)
    bits = _bits(bits)
    period = _scalar("bit period", bit_period, positive=True)
    t_first = _scalar("first bit time", t_first)
    phases = _phase_count(phases)
    t_start, t_stop = _window(time, t_start, t_stop)
    if delay is None:
        delay = chain_delay(time, v, period, bits, t_start, t_stop, t_first,
                            max_delay, phases)
    delay = _scalar("delay", delay)

    origin = t_first + delay
    first = max(math.ceil((t_start - origin) / period - 1e-9), 0)
    last = min(math.floor((t_stop - origin) / period + 1e-9), bits.size)
    count = last - first
    if count < MIN_EYE_BITS:
        raise MeasureError(f"the window holds {max(count, 0)} whole bits after a "
                           f"delay of {delay:g} s, at least {MIN_EYE_BITS} are needed")
    sent = bits[first:last]
    if sent.all() or not sent.any():
        raise MeasureError("the window holds bits of one value only")

    offsets = (np.arange(phases) + 0.5) / phases
    sample_times = origin + (np.arange(first, last)[:, None] + offsets[None, :]) * period
    folded = np.interp(sample_times, time, v)
    openings = folded[sent == 1].min(axis=0) - folded[sent == 0].max(axis=0)
    best = _plateau_centre(openings)

    return Eye(opening=float(openings[best]), phase=float(offsets[best]),
               delay=float(delay), openings=openings, first_bit=first,
               bit_count=count)


def _plateau_centre(openings):
    # An ideal record has a flat eye top, and its first bin lies next to an
    # edge. Take the middle of the flat run around the maximum instead.
    best = int(np.argmax(openings))
    floor = openings[best] - 1e-9 * max(abs(openings[best]), 1e-3)
    left = right = best
    while left > 0 and openings[left - 1] >= floor:
        left -= 1
    while right < openings.size - 1 and openings[right + 1] >= floor:
        right += 1
    return (left + right) // 2


def bit_errors(time, v, bit_period, bits, t_start, t_stop, t_first=0.0,
               max_delay=DEFAULT_MAX_DELAY, phases=DEFAULT_PHASES, eye=None):
    """Bits of the window decided wrongly at the eye centre, threshold 0 V.

    The chain is taken as non-inverting, so a record of the wrong sign counts
    as errors.
    """
    time, v = _record(time, v)
    bits = _bits(bits)
    period = _scalar("bit period", bit_period, positive=True)
    t_first = _scalar("first bit time", t_first)
    if eye is None:
        eye = eye_opening(time, v, period, bits, t_start, t_stop, t_first,
                          max_delay, phases)

    indices = np.arange(eye.first_bit, eye.first_bit + eye.bit_count)
    sample_times = t_first + eye.delay + (indices + eye.phase) * period
    decided = np.interp(sample_times, time, v) > 0.0
    return int(np.count_nonzero(decided != (bits[indices] == 1)))


def gate_interval(time, gate, index):
    """Start and stop of the index-th interval (from 1) in which `gate` is high.

    High is above the midpoint of the gate's own range. An interval still
    open at the end of the record stops there. A gate high from the first
    sample has no rising edge and is not counted.
    """
    time, gate = _record(time, gate)
    if isinstance(index, bool) or not isinstance(index, (int, np.integer)) or index < 1:
        raise MeasureError(f"gate interval index must be a positive integer, not {index!r}")
    low, high = float(np.min(gate)), float(np.max(gate))
    if high - low < MIN_GATE_SWING:
        raise MeasureError(f"the gate spans only {high - low:g} V and never switches")
    level = 0.5 * (low + high)
    above = gate > level
    rises = np.flatnonzero(~above[:-1] & above[1:])
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if rises.size < index:
        raise MeasureError(f"the gate rises {rises.size} times, interval {index} is asked for")

    rise = rises[index - 1]
    start = _crossing(time[rise], gate[rise], time[rise + 1], gate[rise + 1], level)
    later = falls[falls > rise]
    if later.size == 0:
        return start, float(time[-1])
    fall = later[0]
    stop = _crossing(time[fall], gate[fall], time[fall + 1], gate[fall + 1], level)
    return start, stop


# ----------------------------------------------------------------------------
# ngspice wrdata files
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class WrData:
    scale_name: str
    scale: np.ndarray
    columns: dict


def read_wrdata(path):
    """Read a file written by ngspice `wrdata` with wr_singlescale and wr_vecnames.

    The first line holds the names, the scale first. A complex vector is
    written as two columns under one name (real, imaginary) and is returned
    complex. Every other line must hold one number for each column.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror or error}") from error
    if not lines:
        raise MeasureError(f"{path} is empty")

    header = lines[0]
    if _numbers(header) is not None:
        raise MeasureError(f"{path} has no vector names in its first line "
                           "(wrdata needs 'set wr_vecnames')")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        values = _numbers(line)
        if values is None:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}")
        if rows and len(values) != len(rows[0]):
            raise MeasureError(f"{path}:{number}: {len(values)} columns, "
                               f"{len(rows[0])} before")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path} holds names but no data")
    width = len(rows[0])
    if width < 2:
        raise MeasureError(f"{path} has a scale column only")

    names = _header_names(header.rstrip("\r"), width, lines[1].split()[0])
    if names is None:
        raise MeasureError(f"{path}: the names {header.strip()!r} don't match "
                           f"{width} columns (wrdata needs 'set wr_singlescale')")

    data = np.array(rows, dtype=float)
    columns = {}
    column = 1
    while column < width:
        name = names[column]
        if name in columns or name == names[0]:
            raise MeasureError(f"{path}: vector {name!r} appears twice")
        paired = column + 1 < width and names[column + 1] == name
        if paired:
            if names[0] != "frequency":
                raise MeasureError(f"{path}: vector {name!r} is written twice in a "
                                   f"{names[0]!r} plot")
            columns[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            columns[name] = data[:, column]
            column += 1
    return WrData(scale_name=names[0], scale=data[:, 0], columns=columns)


def _numbers(line):
    fields = line.split()
    if not fields:
        return None
    try:
        return [float(field) for field in fields]
    except ValueError:
        return None


def _header_names(header, width, sample):
    """Split the name line into `width` names.

    ngspice writes each name as " %-*s", padded to the width of a number
    less one. A name may hold spaces (v(a) - v(b)), and a long one is
    followed by a single space, so the line is split by that rule and must
    split one way only.
    """
    digits = len(sample.lstrip("+-").split("e")[0]) - 2
    if digits < 1:
        return None
    field = digits + 7
    splits = set()

    def split(position, names):
        if len(names) == width:
            if position == len(header):
                splits.add(tuple(names))
            return
        if len(splits) > 1 or header[position:position + 1] != " ":
            return
        start = position + 1
        for end in range(start + 1, len(header) + 1):
            name = header[start:end]
            if name[0] == " " or name[-1] == " ":
                continue
            stop = max(end, start + field)
            if stop > len(header) or header[end:stop].strip():
                continue
            split(stop, names + [name])

    split(0, [])
    return list(splits.pop()) if len(splits) == 1 else None


def pick_column(data, name=None):
    if name is not None:
        if name not in data.columns:
            raise MeasureError(f"no vector {name!r}; the file has {sorted(data.columns)}")
        return data.columns[name]
    if len(data.columns) != 1:
        raise MeasureError(f"the file has vectors {sorted(data.columns)}; name one with --column")
    return next(iter(data.columns.values()))


# ----------------------------------------------------------------------------
# Loop gain and phase margin
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Margin:
    phase_margin_deg: float
    ugf_hz: float
    dc_gain_db: float
    crossings: int


def _complex_vector(name, values, minimum):
    if values is None:
        raise MeasureError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=complex)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a numeric vector") from error
    return _shaped(name, array, minimum)


def _sweep(freq, minimum=MIN_SWEEP_POINTS):
    freq = _vector("frequency", freq, minimum)
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must be positive and strictly ascending")
    return freq


def tian_loop_gain(v_return, v_forward, i_return, i_forward):
    """Loop gain from the two runs of a Tian probe.

    The probe is a voltage source in series with the loop, forward side
    positive, and a current source into its return side. The voltage run
    gives the voltages on both sides of the source, the current run the
    current from the return side into the probe and from the probe into
    the forward side. The result is defined so that a stable negative
    feedback loop has a positive real gain at DC (closed loop 1 + T).
    """
    v_return = _complex_vector("return voltage", v_return, 1)
    v_forward = _complex_vector("forward voltage", v_forward, 1)
    i_return = _complex_vector("return current", i_return, 1)
    i_forward = _complex_vector("forward current", i_forward, 1)
    sizes = {v_return.size, v_forward.size, i_return.size, i_forward.size}
    if len(sizes) != 1:
        raise MeasureError(f"probe vectors differ in length: {sorted(sizes)}")
    if np.any(v_forward == 0) or np.any(i_forward == 0):
        raise MeasureError("the probe drives nothing on its forward side")

    voltage_gain = -v_return / v_forward
    current_gain = -i_return / i_forward
    denominator = voltage_gain + current_gain + 2
    if np.any(denominator == 0):
        raise MeasureError("the two probe runs give a singular loop gain")
    return (voltage_gain * current_gain - 1) / denominator


def phase_margin(freq, loop):
    """Worst phase margin over every unity-gain crossing of a loop gain.

    `loop` is the complex loop gain T (closed loop 1 + T) against `freq`.
    Its phase is unwrapped from the lowest frequency, where T must have a
    positive real part. Crossings are interpolated linearly in log |T| and
    phase against log f.
    """
    freq = _sweep(freq)
    loop = _complex_vector("loop gain", loop, MIN_SWEEP_POINTS)
    if freq.size != loop.size:
        raise MeasureError(f"{freq.size} frequencies against {loop.size} loop gains")
    if np.any(loop == 0):
        raise MeasureError("loop gain is zero at some frequency")

    magnitude_db = 20 * np.log10(np.abs(loop))
    if magnitude_db[0] <= 0:
        raise MeasureError(f"loop gain is {magnitude_db[0]:.3g} dB at {freq[0]:g} Hz, "
                           "not above unity at the sweep start")
    if loop[0].real <= 0:
        raise MeasureError(f"loop gain has a phase of {math.degrees(np.angle(loop[0])):.1f} "
                           f"deg at {freq[0]:g} Hz: the feedback is not negative there")

    phase = np.degrees(np.unwrap(np.angle(loop)))
    log_f = np.log10(freq)
    above = magnitude_db > 0
    if above[-1]:
        raise MeasureError(f"loop gain is above unity at the sweep end, {freq[-1]:g} Hz")
    edges = np.flatnonzero(above[:-1] != above[1:])

    margins = []
    for index in edges:
        x = _crossing(log_f[index], magnitude_db[index], log_f[index + 1],
                      magnitude_db[index + 1], 0.0)
        angle = np.interp(x, log_f[index:index + 2], phase[index:index + 2])
        margins.append((180.0 + float(angle), 10 ** float(x)))
    worst, ugf = min(margins)
    return Margin(phase_margin_deg=worst, ugf_hz=ugf, dc_gain_db=float(magnitude_db[0]),
                  crossings=len(margins))


# ----------------------------------------------------------------------------
# Input reflection
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class ReturnLoss:
    return_loss_db: float
    worst_hz: float


def _band(freq, f_start, f_stop):
    f_start = _scalar("band start", f_start, positive=True)
    f_stop = _scalar("band stop", f_stop, positive=True)
    if not f_start < f_stop:
        raise MeasureError(f"band start {f_start:g} Hz is not below its stop {f_stop:g} Hz")
    if f_start < freq[0] or f_stop > freq[-1]:
        raise MeasureError(f"band {f_start:g} to {f_stop:g} Hz is not inside the sweep "
                           f"{freq[0]:g} to {freq[-1]:g} Hz")
    return f_start, f_stop


def _band_points(freq, values, f_start, f_stop):
    """Points inside the band, with both band edges interpolated in log f."""
    log_f = np.log10(freq)
    ends = np.log10([f_start, f_stop])
    edges = np.interp(ends, log_f, values.real)
    if np.iscomplexobj(values):
        edges = edges + 1j * np.interp(ends, log_f, values.imag)
    inside = (freq > f_start) & (freq < f_stop)
    band_f = np.concatenate(([f_start], freq[inside], [f_stop]))
    band_values = np.concatenate((edges[:1], values[inside], edges[1:]))
    return band_f, band_values


def return_loss(freq, z_in, z_ref=100.0, f_start=10e6, f_stop=3e9):
    """Smallest return loss, -20 log10 |Gamma|, of an input impedance over a band."""
    freq = _sweep(freq)
    z_in = _complex_vector("input impedance", z_in, MIN_SWEEP_POINTS)
    if freq.size != z_in.size:
        raise MeasureError(f"{freq.size} frequencies against {z_in.size} impedances")
    z_ref = _scalar("reference impedance", z_ref, positive=True)
    f_start, f_stop = _band(freq, f_start, f_stop)

    band_f, band_z = _band_points(freq, z_in, f_start, f_stop)
    gamma = np.abs((band_z - z_ref) / (band_z + z_ref))
    worst = int(np.argmax(gamma))
    if gamma[worst] == 0:
        return ReturnLoss(return_loss_db=math.inf, worst_hz=float(band_f[worst]))
    return ReturnLoss(return_loss_db=-20 * math.log10(float(gamma[worst])),
                      worst_hz=float(band_f[worst]))


# ----------------------------------------------------------------------------
# Input-referred noise
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class PinNoise:
    vn_rms: float
    output_rms: float
    gain_mid: float
    spot_density: float


def _magnitude_at(freq, values, f_point, name):
    if not freq[0] <= f_point <= freq[-1]:
        raise MeasureError(f"{name} at {f_point:g} Hz lies outside the sweep "
                           f"{freq[0]:g} to {freq[-1]:g} Hz")
    return 10 ** float(np.interp(math.log10(f_point), np.log10(freq), np.log10(values)))


def pin_noise(noise_freq, density, gain_freq, gain, f_start=1e6, f_stop=20e9,
              f_mid=100e6, f_spot=1e9):
    """Output noise integrated over a band and referred to the input pins.

    `density` is the output noise density in V/rtHz against `noise_freq`,
    `gain` the linear gain from the pins to the output against `gain_freq`.
    The integral of density^2 over f_start to f_stop is taken on the sweep
    points (trapezoids in log f) and divided by the gain at f_mid. The spot
    density is the output density at f_spot over the gain at f_spot.
    """
    noise_freq = _sweep(noise_freq)
    density = _vector("noise density", density, MIN_SWEEP_POINTS)
    gain_freq = _sweep(gain_freq, 2)
    gain = np.abs(_complex_vector("gain", gain, 2))
    if noise_freq.size != density.size:
        raise MeasureError(f"{noise_freq.size} frequencies against {density.size} densities")
    if gain_freq.size != gain.size:
        raise MeasureError(f"{gain_freq.size} frequencies against {gain.size} gains")
    if np.any(density < 0):
        raise MeasureError("noise density is negative")
    if np.any(gain <= 0):
        raise MeasureError("gain magnitude must be positive")
    f_start, f_stop = _band(noise_freq, f_start, f_stop)

    band_f, band_density = _band_points(noise_freq, density, f_start, f_stop)
    spectrum = band_density ** 2 * band_f
    log_step = np.diff(np.log(band_f))
    output_rms = math.sqrt(float(np.sum(log_step * (spectrum[1:] + spectrum[:-1]) / 2)))

    gain_mid = _magnitude_at(gain_freq, gain, _scalar("mid-band frequency", f_mid, True),
                             "mid-band gain")
    spot_gain = _magnitude_at(gain_freq, gain, _scalar("spot frequency", f_spot, True),
                              "spot gain")
    if not noise_freq[0] <= f_spot <= noise_freq[-1]:
        raise MeasureError(f"spot frequency {f_spot:g} Hz lies outside the noise sweep")
    spot = float(np.interp(math.log10(f_spot), np.log10(noise_freq), density))
    return PinNoise(vn_rms=output_rms / gain_mid, output_rms=output_rms, gain_mid=gain_mid,
                    spot_density=spot / spot_gain)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def resolve(name):
    """Files of a signoff run are read from $SIGNOFF_DIR, and from . otherwise."""
    path = Path(name)
    if path.is_absolute():
        return path
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) / path if folder else path


def _figure(name, value):
    print(f"{name} = {value:.6g}")


def _run_bandwidth(args):
    data = read_wrdata(resolve(args.file))
    if data.scale_name != "frequency":
        raise MeasureError(f"{args.file} is a {data.scale_name!r} plot, an AC sweep is needed")
    column = args.column or _single_name(data)
    if re.match(r"(v|i)?db\(", column, re.IGNORECASE):
        raise MeasureError(f"vector {column!r} is in dB, a linear magnitude is needed")
    gain = np.abs(pick_column(data, column))
    result = bandwidth(data.scale, gain, f_ref=args.f_ref, require_low=not args.no_low)

    _figure("gain_db", result.gain_db)
    _figure("bw_ghz", result.bw_ghz)
    _figure("peaking_db", result.peaking_db)
    if result.f_low_khz is not None:
        _figure("f_low_khz", result.f_low_khz)


def _single_name(data):
    if len(data.columns) != 1:
        raise MeasureError(f"the file has vectors {sorted(data.columns)}; name one with --column")
    return next(iter(data.columns))


@dataclass(frozen=True)
class Window:
    file: str
    column: str | None
    rate: float
    bits: np.ndarray
    delay_first: float
    from_bit: int
    to_bit: int | None
    gate: str | None = None
    gate_index: int | None = None


def _read_bits_file(name):
    try:
        text = Path(name).read_text()
    except OSError as error:
        raise MeasureError(f"can't read bits file {name}: {error.strerror or error}") from error
    digits = "".join(text.split())
    if not digits or set(digits) - {"0", "1"}:
        raise MeasureError(f"bits file {name} must hold only 0 and 1")
    return np.array([int(digit) for digit in digits], dtype=np.int8)


def _sent_bits(prbs7_count, bits_file):
    if (prbs7_count is None) == (bits_file is None):
        raise MeasureError("give the sent bits by exactly one of prbs7 and bits-file")
    if bits_file is not None:
        return _read_bits_file(bits_file)
    if prbs7_count < 1:
        raise MeasureError(f"prbs7 bit count must be positive, not {prbs7_count}")
    return np.array(prbs.prbs7(prbs7_count), dtype=np.int8)


def _parse_window(text, default_file, default_column):
    fields = {}
    for item in text.split(","):
        key, equals, value = item.partition("=")
        key = key.strip()
        if not equals or not key or not value.strip():
            raise MeasureError(f"window item {item!r} is not KEY=VALUE")
        if key in fields:
            raise MeasureError(f"window key {key!r} is given twice")
        fields[key] = value.strip()
    known = {"file", "column", "rate", "prbs7", "bits-file", "delay-first",
             "from-bit", "to-bit", "gate"}
    unknown = set(fields) - known
    if unknown:
        raise MeasureError(f"unknown window keys {sorted(unknown)}; known are {sorted(known)}")
    for key in ("rate", "delay-first", "from-bit"):
        if key not in fields:
            raise MeasureError(f"window {text!r} lacks {key}")

    def integer(key):
        try:
            return int(fields[key])
        except ValueError as error:
            raise MeasureError(f"window {key} must be an integer, not {fields[key]!r}") from error

    gate, gate_index = None, None
    if "gate" in fields:
        gate, colon, number = fields["gate"].rpartition(":")
        if not colon or not gate:
            raise MeasureError(f"window gate {fields['gate']!r} is not VECTOR:INTERVAL")
        try:
            gate_index = int(number)
        except ValueError as error:
            raise MeasureError(f"window gate interval must be an integer, not {number!r}") from error

    return Window(
        file=fields.get("file", default_file),
        column=fields.get("column", default_column),
        rate=_scalar("rate", fields["rate"], positive=True),
        bits=_sent_bits(integer("prbs7") if "prbs7" in fields else None,
                        fields.get("bits-file")),
        delay_first=_scalar("delay-first", fields["delay-first"]),
        from_bit=integer("from-bit"),
        to_bit=integer("to-bit") if "to-bit" in fields else None,
        gate=gate,
        gate_index=gate_index,
    )


def _window_eye(window, max_delay, phases):
    data = read_wrdata(resolve(window.file))
    if data.scale_name != "time":
        raise MeasureError(f"{window.file} is a {data.scale_name!r} plot, a transient is needed")
    v = pick_column(data, window.column)
    time = data.scale

    period = 1.0 / window.rate
    if not 0 <= window.from_bit < window.bits.size:
        raise MeasureError(f"from-bit {window.from_bit} is outside the {window.bits.size} sent bits")
    t_start = window.delay_first + window.from_bit * period
    if window.to_bit is None:
        t_stop = min(window.delay_first + window.bits.size * period, time[-1])
    else:
        if not window.from_bit < window.to_bit <= window.bits.size:
            raise MeasureError(f"to-bit {window.to_bit} must lie after from-bit "
                               f"and within the {window.bits.size} sent bits")
        t_stop = window.delay_first + window.to_bit * period

    # Only bits that leave the chain while the gate is high are judged.
    if window.gate is not None:
        gate_start, gate_stop = gate_interval(time, pick_column(data, window.gate),
                                              window.gate_index)
        t_start, t_stop = max(t_start, gate_start), min(t_stop, gate_stop)
        if not t_start < t_stop:
            raise MeasureError(f"gate interval {window.gate_index} of {window.gate!r} "
                               "lies outside the window's bits")

    eye = eye_opening(time, v, period, window.bits, t_start, t_stop,
                      t_first=window.delay_first, max_delay=max_delay, phases=phases)
    return time, v, period, eye


def _run_eye(args):
    window = Window(file=args.file, column=args.column, rate=_scalar("rate", args.rate, True),
                    bits=_sent_bits(args.prbs7, args.bits_file),
                    delay_first=args.delay_first, from_bit=args.from_bit, to_bit=args.to_bit)
    _, _, _, eye = _window_eye(window, args.max_delay, args.phases)
    _figure("eye_mv", eye.opening * 1e3)
    _figure("eye_phase_ui", eye.phase)


def _run_errors(args):
    if not args.window:
        raise MeasureError("give at least one --window")
    windows = [_parse_window(text, args.file, args.column) for text in args.window]

    total = 0
    for window in windows:
        time, v, period, eye = _window_eye(window, args.max_delay, args.phases)
        errors = bit_errors(time, v, period, window.bits, None, None,
                            t_first=window.delay_first, eye=eye)
        if args.verbose:
            print(f"measure.py: {window.rate / 1e9:g} Gb/s window: {errors} errors in "
                  f"{eye.bit_count} bits, eye {eye.opening * 1e3:.4g} mV at "
                  f"{eye.phase:.3f} UI, delay {eye.delay * 1e12:.1f} ps", file=sys.stderr)
        total += errors
    print(f"bit_errors = {total}")


PROBE_VECTORS = ("v_return", "v_forward", "i_return", "i_forward")
FREQUENCY_UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}


def _ac_plot(name):
    data = read_wrdata(resolve(name))
    if data.scale_name != "frequency":
        raise MeasureError(f"{name} is a {data.scale_name!r} plot, an AC sweep is needed")
    return data


def _run_loopgain(args):
    data = _ac_plot(args.file)
    loop = tian_loop_gain(*(pick_column(data, name) for name in PROBE_VECTORS))

    # The DC gain goes out first, because it tells why a loop that never
    # reaches unity gain has no phase margin.
    if np.any(loop == 0):
        raise MeasureError("loop gain is zero at some frequency")
    _figure(args.dc_figure, 20 * math.log10(abs(loop[0])))
    margin = phase_margin(data.scale, loop)
    _figure("phase_margin_deg", margin.phase_margin_deg)
    _figure(f"ugf_{args.ugf_unit}", margin.ugf_hz / FREQUENCY_UNITS[args.ugf_unit])


def _run_noise(args):
    noise = read_wrdata(resolve(args.file))
    if noise.scale_name != "frequency":
        raise MeasureError(f"{args.file} is a {noise.scale_name!r} plot, a noise sweep is needed")
    gain = _ac_plot(args.gain_file)
    result = pin_noise(noise.scale, pick_column(noise, args.column), gain.scale,
                       pick_column(gain, args.gain_column), f_start=args.f_start,
                       f_stop=args.f_stop, f_mid=args.f_mid, f_spot=args.f_spot)
    _figure("vn_in_uv", result.vn_rms * 1e6)
    _figure("vn_nv_rthz", result.spot_density * 1e9)
    _figure("vn_out_uv", result.output_rms * 1e6)
    _figure("gain_mid_db", 20 * math.log10(result.gain_mid))


def _run_s11(args):
    data = _ac_plot(args.file)
    result = return_loss(data.scale, pick_column(data, args.column), z_ref=args.z_ref,
                         f_start=args.f_start, f_stop=args.f_stop)
    if not math.isfinite(result.return_loss_db):
        raise MeasureError("reflection is exactly zero over the band; check the impedance vector")
    _figure("return_loss_db", result.return_loss_db)
    _figure("worst_ghz", result.worst_hz / 1e9)


def _parser():
    parser = argparse.ArgumentParser(prog="model/measure.py",
                                     description="figures from ngspice wrdata files")
    commands = parser.add_subparsers(dest="command", required=True)

    ac = commands.add_parser("bandwidth", help="gain, bandwidth, peaking and low corner")
    ac.add_argument("--file", default="ac.dat")
    ac.add_argument("--column", default=None, help="vector to use (default: the only one)")
    ac.add_argument("--f-ref", type=float, default=100e6, help="reference frequency in Hz")
    ac.add_argument("--no-low", action="store_true",
                    help="accept a response with no low corner in the sweep")

    def record_options(sub, default_file):
        sub.add_argument("--file", default=default_file)
        sub.add_argument("--column", default=None, help="vector to use (default: the only one)")
        sub.add_argument("--max-delay", type=float, default=DEFAULT_MAX_DELAY)
        sub.add_argument("--phases", type=int, default=DEFAULT_PHASES)

    eye = commands.add_parser("eye", help="vertical eye opening")
    record_options(eye, "eye.dat")
    eye.add_argument("--rate", type=float, required=True, help="bit rate in b/s")
    sent = eye.add_mutually_exclusive_group(required=True)
    sent.add_argument("--prbs7", type=int, default=None, help="number of PRBS7 bits sent")
    sent.add_argument("--bits-file", default=None, help="file of the sent bits as 0/1")
    eye.add_argument("--delay-first", type=float, required=True,
                     help="start of the first bit at the source in s")
    eye.add_argument("--from-bit", type=int, required=True, help="first bit of the window")
    eye.add_argument("--to-bit", type=int, default=None, help="bit after the window")

    errors = commands.add_parser("errors", help="bit errors over one or more windows")
    record_options(errors, "whole.dat")
    errors.add_argument("--window", action="append", default=[],
                        help="rate=R,prbs7=N|bits-file=F,delay-first=T,from-bit=K"
                             "[,to-bit=M][,gate=VECTOR:N][,file=F][,column=C]")
    errors.add_argument("--verbose", action="store_true",
                        help="print each window's result on stderr")
    loop = commands.add_parser("loopgain", help="Tian loop gain: phase margin, unity gain, DC gain")
    loop.add_argument("--file", default="loop.dat",
                      help="AC plot with " + ", ".join(PROBE_VECTORS))
    loop.add_argument("--ugf-unit", choices=sorted(FREQUENCY_UNITS), default="mhz")
    loop.add_argument("--dc-figure", default="dc_loop_db",
                      help="name under which the DC loop gain in dB is printed")

    noise = commands.add_parser("noise", help="integrated noise referred to the input pins")
    noise.add_argument("--file", default="noise.dat", help="output noise density in V/rtHz")
    noise.add_argument("--column", default=None, help="vector to use (default: the only one)")
    noise.add_argument("--gain-file", default="gain.dat", help="gain from the pins, AC plot")
    noise.add_argument("--gain-column", default=None,
                       help="vector to use (default: the only one)")
    noise.add_argument("--from", dest="f_start", type=float, default=1e6)
    noise.add_argument("--to", dest="f_stop", type=float, default=20e9)
    noise.add_argument("--f-mid", type=float, default=100e6,
                       help="frequency of the gain that refers the integral to the pins")
    noise.add_argument("--f-spot", type=float, default=1e9, help="spot density frequency")

    s11 = commands.add_parser("s11", help="worst input return loss over a band")
    s11.add_argument("--file", default="s11.dat", help="AC plot of the input impedance")
    s11.add_argument("--column", default=None, help="vector to use (default: the only one)")
    s11.add_argument("--z-ref", type=float, default=100.0, help="reference impedance in ohm")
    s11.add_argument("--from", dest="f_start", type=float, default=10e6)
    s11.add_argument("--to", dest="f_stop", type=float, default=3e9)
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    run = {"bandwidth": _run_bandwidth, "eye": _run_eye, "errors": _run_errors,
           "loopgain": _run_loopgain, "noise": _run_noise, "s11": _run_s11}[args.command]
    try:
        run(args)
    except MeasureError as error:
        print(f"measure.py {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
