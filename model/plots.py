"""Datasheet plots of the chain, extracted front, at the typical corner.

Reads the records that `make chain` leaves (signoff sim ... --out build/sim):
the AC responses of both modes and the 6 Gb/s eye record, and writes

    doc/plots/ac_typ.png    differential gain against frequency, both modes
    doc/plots/eye_typ.png   the 6 Gb/s output folded into two unit intervals

A missing record is an error: no plot is drawn from nothing.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import measure, prbs  # noqa: E402

RATE = 6e9
BITS = 254
T_FIRST = 1e-9
FROM_BIT = 16


def _record(sim, bench, run, name):
    path = Path(sim) / "spec" / bench / run / name
    if not path.is_file():
        raise SystemExit(f"plots.py: {path} is missing; run 'make chain' first")
    return measure.read_wrdata(path)


def ac_plot(sim, out):
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for fast, label in ((1, "fast mode"), (0, "low-power mode")):
        data = _record(sim, "ac", f"typ_fast_{fast}", "ac.dat")
        gain = np.abs(data.columns["gain"])
        result = measure.bandwidth(data.scale, gain)
        ax.semilogx(data.scale, 20 * np.log10(gain),
                    label=f"{label}: {result.gain_db:.1f} dB, {result.bw_ghz:.2f} GHz")
    ax.set_xlim(1e4, 3e10)
    ax.set_ylim(0, 55)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("differential gain (dB)")
    ax.set_title("REMLIM chain, extracted front, typ, offset loop closed (ac bench)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(loc="lower center")
    fig.tight_layout()
    fig.savefig(Path(out) / "ac_typ.png")
    plt.close(fig)


def eye_plot(sim, out):
    data = _record(sim, "eye", "typ", "eye.dat")
    time = data.scale
    v = data.columns["vout"]
    period = 1 / RATE
    bits = np.array(prbs.prbs7(BITS))
    t_start = T_FIRST + FROM_BIT * period
    t_stop = T_FIRST + BITS * period
    delay = measure.chain_delay(time, v, period, bits, t_start, t_stop, T_FIRST)
    opening = measure.eye_opening(time, v, period, bits, t_start, t_stop, T_FIRST,
                                  delay=delay).opening
    keep = (time >= t_start + delay) & (time <= t_stop)
    phase = ((time[keep] - T_FIRST - delay) / period) % 2.0
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    ax.plot(phase * period * 1e12, v[keep] * 1e3, ",", color="tab:blue", alpha=0.5)
    ax.set_xlabel("time in two unit intervals (ps)")
    ax.set_ylabel("differential output (mV)")
    ax.set_title(f"6 Gb/s PRBS7, 25 mVppd at the pins, typ: opening {opening * 1e3:.0f} mV")
    ax.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(Path(out) / "eye_typ.png")
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sim", default="build/sim", help="output folder of signoff sim")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNG files")
    args = parser.parse_args(argv)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    ac_plot(args.sim, args.out)
    eye_plot(args.sim, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
