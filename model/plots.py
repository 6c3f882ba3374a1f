#!/usr/bin/env python3
# ============================================================================
# plots.py                  Datasheet plots from the chain's bench runs
# ============================================================================

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import measure, prbs  # noqa: E402

RATE         = 6e9
QUARTER_RATE = 1.25e9
BITS         = 254
T_FIRST      = 1e-9
FROM_BIT     = 16
SIZE         = (6.4, 3.6)
DPI          = 100


class PlotError(Exception):
    pass


def _file(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing; run 'make chain' first")
    return path


def _record(sim, bench, run, name):
    return measure.read_wrdata(_file(Path(sim) / "spec" / bench / run / name))


def _save(fig, out, name):
    fig.tight_layout()
    fig.savefig(Path(out) / name)
    plt.close(fig)


# ----------------------------------------------------------------------------
# Gain against frequency
# ----------------------------------------------------------------------------

def ac_plot(sim, out):
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    for run, label in (("typ_fast_1", "fast mode"), ("typ_fast_0", "low-power mode"),
                       ("typ_fast_0_quarter_1", "quarter-rate mode")):
        data = _record(sim, "ac", run, "ac.dat")
        gain = np.abs(data.columns["gain"])
        result = measure.bandwidth(data.scale, gain)
        ax.semilogx(data.scale, 20 * np.log10(gain),
                    label=f"{label}: {result.gain_db:.1f} dB, {result.bw_ghz:.2f} GHz")
    ax.set_xlim(1e4, 3e10)
    ax.set_ylim(0, 65)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("differential gain (dB)")
    ax.set_title("chain, extracted front, typ, offset loop closed (ac bench)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(loc="lower center")
    _save(fig, out, "ac_typ.png")


# ----------------------------------------------------------------------------
# Eyes at 6 and 1.25 Gb/s
# ----------------------------------------------------------------------------

def eye_plot(sim, out, corner, bench="eye", rate=RATE):
    data = _record(sim, bench, corner, f"{bench}.dat")
    time = data.scale
    v = data.columns["vout"]
    period = 1 / rate
    bits = np.array(prbs.prbs7(BITS))
    t_start = T_FIRST + FROM_BIT * period
    t_stop = T_FIRST + BITS * period
    delay = measure.chain_delay(time, v, period, bits, t_start, t_stop, T_FIRST)
    opening = measure.eye_opening(time, v, period, bits, t_start, t_stop, T_FIRST,
                                  delay=delay).opening
    keep = (time >= t_start + delay) & (time <= t_stop)
    phase = ((time[keep] - T_FIRST - delay) / period) % 2.0

    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    ax.plot(phase * period * 1e12, v[keep] * 1e3, ",", color="tab:blue", alpha=0.5)
    ax.set_xlabel("time in two unit intervals (ps)")
    ax.set_ylabel("differential output (mV)")
    ax.set_title(f"{bench} bench, {corner}, {rate / 1e9:g} Gb/s, 25 mVppd: "
                 f"opening {opening * 1e3:.0f} mV")
    ax.grid(True, alpha=0.3)
    _save(fig, out, f"{bench}_{corner}.png")


# ----------------------------------------------------------------------------
# Mode change with the logic
# ----------------------------------------------------------------------------

def timing_plot(sim, out):
    data = _record(sim, "whole", "typ", "whole.dat")
    time = data.scale * 1e9
    rows = [("fast", "fast_pin", "V"), ("acq", "acq_pin", "V"), ("ready", "gate", "V"),
            ("outp - outn", "vout", "mV")]

    fig, axes = plt.subplots(len(rows), 1, sharex=True, figsize=(6.4, 5.2), dpi=DPI)
    for ax, (label, column, unit) in zip(axes, rows):
        values = data.columns[column] * (1e3 if unit == "mV" else 1.0)
        ax.plot(time, values, linewidth=0.6 if column == "vout" else 1.2)
        ax.set_ylabel(f"{label}\n({unit})")
        ax.grid(True, alpha=0.3)
    axes[0].set_title("whole bench, typ: 6 Gb/s, mode change, 2.5 Gb/s")
    axes[-1].set_xlabel("time (ns)")
    _save(fig, out, "timing_typ.png")


# ----------------------------------------------------------------------------
# Offset over the mismatch samples
# ----------------------------------------------------------------------------

def offset_plot(sim, out):
    folder = Path(sim) / "spec" / "offset"
    values = []
    for log in sorted(folder.glob("typ_sample_*/run.log")):
        found = re.findall(r"^offset_mv = (\S+)$", log.read_text(), re.MULTILINE)
        if len(found) != 1:
            raise PlotError(f"{log} holds {len(found)} offset_mv lines, one is needed")
        values.append(float(found[0]))
    if len(values) < 2:
        raise PlotError(f"{folder} holds {len(values)} samples; run 'make chain' first")
    values = np.array(values)
    mean, sigma = values.mean(), values.std(ddof=1)

    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    ax.hist(values, bins=15, color="tab:blue", alpha=0.8)
    for index, edge in enumerate((mean - 3 * sigma, mean + 3 * sigma)):
        ax.axvline(edge, color="tab:orange", linestyle="--",
                   label="mean +- 3 sigma" if index == 0 else None)
    for index, limit in enumerate((-2, 2)):
        ax.axvline(limit, color="tab:red", label="limit" if index == 0 else None)
    ax.set_xlabel("input offset after cancellation (mV)")
    ax.set_ylabel("samples")
    ax.set_title(f"offset, typ, {len(values)} samples: "
                 f"mean {mean:+.2f} mV, sigma {sigma:.2f} mV")
    ax.grid(True, alpha=0.3)
    ax.legend(loc="upper left")
    _save(fig, out, "offset_typ.png")


# ----------------------------------------------------------------------------
# Behavioural model
# ----------------------------------------------------------------------------

def _model_data(sim):
    path = _file(Path(sim) / "spec" / "model" / "typ" / "model.json")
    try:
        return json.loads(path.read_text())
    except ValueError as error:
        raise PlotError(f"{path} is not JSON: {error}") from error


def bathtub_plot(sim, out):
    data = _model_data(sim)
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    for key, label in (("bathtub_6g", "6 Gb/s, fast mode"), ("bathtub_2g5", "2.5 Gb/s, low-power mode")):
        tub = data[key]
        ber = np.clip(np.array(tub["ber"], dtype=float), 1e-30, 1.0)
        ax.semilogy(tub["phase"], ber, label=f"{label}: {tub['width']:.2f} UI at 1e-12")
    ax.axhline(1e-12, color="tab:red", linestyle="--", linewidth=1)
    ax.set_ylim(1e-30, 1)
    ax.set_xlim(0, 1)
    ax.set_xlabel("sampling phase (UI)")
    ax.set_ylabel("bit error ratio")
    ax.set_title("model, typ, 25 mVppd PRBS15 with input noise: bathtub")
    ax.grid(True, which="major", alpha=0.3)
    ax.legend(loc="upper center")
    _save(fig, out, "bathtub_typ.png")


def model_eye_plot(sim, out):
    eye = _model_data(sim)["eye_6g"]
    time = np.array(eye["time"]) * 1e9
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    ax.plot(time, np.array(eye["transistor"]) * 1e3, label="transistors, extracted front")
    ax.plot(time, np.array(eye["model"]) * 1e3, label="model, noise off", linestyle="--")
    ax.set_xlim(10, 16)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("differential output (mV)")
    ax.set_title("6 Gb/s PRBS7 record, typ: model against the eye bench")
    ax.grid(True, alpha=0.3)
    ax.legend(loc="lower right")
    _save(fig, out, "model_eye_typ.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots of the chain")
    parser.add_argument("--sim", default="build/sim", help="output folder of signoff sim at typ")
    parser.add_argument("--worst", default="build/sim_worst",
                        help="output folder of the eye bench at slow_hot")
    parser.add_argument("--samples", default="build/sim_samples",
                        help="output folder of the offset bench's mismatch samples")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNG files")
    args = parser.parse_args(argv)
    Path(args.out).mkdir(parents=True, exist_ok=True)

    try:
        ac_plot(args.sim, args.out)
        eye_plot(args.sim, args.out, "typ")
        eye_plot(args.worst, args.out, "slow_hot")
        eye_plot(args.sim, args.out, "typ", bench="eye_quarter", rate=QUARTER_RATE)
        timing_plot(args.sim, args.out)
        offset_plot(args.samples, args.out)
        bathtub_plot(args.sim, args.out)
        model_eye_plot(args.sim, args.out)
    except (PlotError, measure.MeasureError, KeyError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
