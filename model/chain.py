#!/usr/bin/env python3
# ============================================================================
# chain.py                  Behavioural model of the limiting chain
# ============================================================================

import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import signal, special
from scipy.optimize import least_squares

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import measure, prbs  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

STAGES = ("input", "gain1", "gain2", "gain3", "gain4", "buffer")
NODES  = ("pins", "stage0", "stage1", "stage2", "stage3", "stage4", "output")

SOURCE_OHM     = 100.0      # differential, 2 x 50 ohm
EDGE           = 30e-12     # 0 to 100 %
FIRST_BIT      = 1e-9
RATE_FAST      = 6e9
RATE_LOW       = 2.5e9
RATE_QUARTER   = 1.25e9
AMPLITUDE      = 25e-3      # Vppd at the pins
BER_TARGET     = 1e-12
NOISE_BAND     = (1e6, 20e9)
NOISE_SEED     = 1

# transistor eye windows, as in the eye benches
EYE_BITS         = 254
EYE_FROM_BIT     = 16
EYE_STOP         = 44e-9
EYE_QUARTER_STOP = 206e-9

LONG_BITS      = 2 ** 15
SAMPLES_PER_UI = 32
LOOP_STEP      = 1e-9       # s, update interval of the offset loop
PHASES         = 128
SENSITIVITY_BITS  = 4096
SENSITIVITY_STEPS = 16


class ModelError(ValueError):
    """A parameter or a simulation result that the model can't use."""


@dataclass(frozen=True)
class Mode:
    name: str
    fast: int
    quarter: int
    rate: float


MODES = {
    "fast":    Mode("fast",    fast=1, quarter=0, rate=RATE_FAST),
    "low":     Mode("low",     fast=0, quarter=0, rate=RATE_LOW),
    "quarter": Mode("quarter", fast=0, quarter=1, rate=RATE_QUARTER),
}


@dataclass(frozen=True)
class EyeBench:
    deck: str                    # in benches/
    source: str                  # PRBS7 include next to it
    record: str                  # its wrdata file
    mode: Mode
    stop: float                  # s, end of its transient

    @property
    def name(self):
        return Path(self.deck).stem


EYE_FAST    = EyeBench("eye.sp", "prbs7_6g.inc", "eye.dat", MODES["fast"], EYE_STOP)
EYE_QUARTER = EyeBench("eye_quarter.sp", "prbs7_1g25.inc", "eye_quarter.dat", MODES["quarter"],
                       EYE_QUARTER_STOP)


# ============================================================================
# Model blocks
# ============================================================================

@dataclass(frozen=True)
class Stage:
    """One CML stage: a tanh pair into its loaded output node.

    The node holds R (load in parallel with r_o) and C, where C excludes the
    Miller term of the next stage, A_next (C_gd - C_N), which is kept apart
    as the residual of neutralization.
    """
    name: str
    gain: float
    swing: float                 # V, differential limit of the pair
    resistance: float            # ohm, differential node resistance
    capacitance: float           # F, differential, without the residual
    residual: float              # F, A_next (C_gd - C_N)_next
    second_pole: float           # Hz

    def __post_init__(self):
        for name in ("gain", "swing", "resistance", "capacitance", "second_pole"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ModelError(f"stage {self.name}: {name} must be a positive number, not {value!r}")
        if not isinstance(self.residual, (int, float)) or not math.isfinite(self.residual):
            raise ModelError(f"stage {self.name}: residual must be a finite number, "
                             f"not {self.residual!r}")
        if self.capacitance + self.residual <= 0:
            raise ModelError(f"stage {self.name}: the node capacitance is not positive")

    @property
    def pole(self):
        return 1.0 / (2 * math.pi * self.resistance * (self.capacitance + self.residual))

    def limit(self, x):
        return self.swing * np.tanh(self.gain * x / self.swing)

    def filter(self, dt):
        return node_filter(self.pole, self.second_pole, dt)


@dataclass(frozen=True)
class Chain:
    termination: float           # ohm, differential
    pin_pole: float              # Hz
    stages: tuple
    loop_gain: float             # T_DC of the offset loop
    low_corner: float            # Hz, f_L of the closed loop
    noise_frequency: np.ndarray = field(default=None, compare=False)
    noise_density: np.ndarray = field(default=None, compare=False)   # V/rtHz at the pins

    def __post_init__(self):
        if len(self.stages) != len(STAGES):
            raise ModelError(f"the chain needs {len(STAGES)} stages, not {len(self.stages)}")
        for name in ("termination", "pin_pole", "low_corner"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ModelError(f"{name} must be a positive number, not {value!r}")
        if not isinstance(self.loop_gain, (int, float)) or not math.isfinite(self.loop_gain) \
                or self.loop_gain < 1:
            raise ModelError(f"loop gain must be a number of at least 1, not {self.loop_gain!r}")

    @property
    def divider(self):
        return self.termination / (self.termination + SOURCE_OHM)

    @property
    def gain(self):
        return math.prod(stage.gain for stage in self.stages)

    @property
    def loop_pole(self):
        """Pole of the loop's low-pass, from f_L = f_p sqrt((1 + T)^2 - 2)."""
        return self.low_corner / math.sqrt((1 + self.loop_gain) ** 2 - 2)

    @property
    def loop_feedback(self):
        """DC gain from the output back to stage 1's input."""
        forward = math.prod(stage.gain for stage in self.stages[1:])
        return self.loop_gain / forward


def node_filter(pole, second_pole, dt):
    """Discrete two-pole low-pass of unity DC gain, first-order hold."""
    w1 = 2 * math.pi * pole
    w2 = 2 * math.pi * second_pole
    numerator = [w1 * w2]
    denominator = [1.0, w1 + w2, w1 * w2]
    b, a, _ = signal.cont2discrete((numerator, denominator), dt, method="foh")
    return np.ravel(b), np.ravel(a)


def first_order(pole, dt):
    w = 2 * math.pi * pole
    b, a, _ = signal.cont2discrete(([w], [1.0, w]), dt, method="foh")
    return np.ravel(b), np.ravel(a)


# ============================================================================
# Records
# ============================================================================

def nrz(bits, rate, time, edge=EDGE, delay=FIRST_BIT):
    """NRZ at -1 and +1 with linear edges centred on the boundaries, 0 before the first bit."""
    stimulus = prbs.NrzStimulus(bits=tuple(int(bit) for bit in bits), rate=rate, delay=delay,
                                edge=edge, hold=0.0)
    points = np.array(stimulus.breakpoints())
    return np.interp(time, points[:, 0], points[:, 1])


def time_grid(rate, bits, samples_per_ui=SAMPLES_PER_UI, stop=None):
    dt = 1.0 / (rate * samples_per_ui)
    if stop is None:
        stop = FIRST_BIT + (bits + 8) / rate
    return np.arange(0.0, stop + dt / 2, dt)


def noise_record(frequency, density, count, dt, seed, band=NOISE_BAND):
    """Gaussian record of one-sided density `density` (V/rtHz) over `band`."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.size != density.size:
        raise ModelError("noise density needs matching frequency and density vectors")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ModelError("noise density must be finite and not negative")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ModelError("noise frequencies must be positive and ascending")

    white = np.random.default_rng(seed).standard_normal(count)
    spectrum = np.fft.rfft(white)
    bins = np.fft.rfftfreq(count, dt)
    inside = (bins >= band[0]) & (bins <= band[1])
    shape = np.zeros_like(bins)
    shape[inside] = np.interp(np.log(bins[inside]), np.log(frequency), density)
    # white unit variance has a one-sided density of 2 dt, so scale by 1/sqrt(2 dt)
    return np.fft.irfft(spectrum * shape / math.sqrt(2 * dt), count)


def integrated_noise(frequency, density, band=NOISE_BAND):
    """rms of a density over a band, the band edges interpolated in log f."""
    inside = frequency[(frequency > band[0]) & (frequency < band[1])]
    grid = np.concatenate([[band[0]], inside, [band[1]]])
    values = np.interp(np.log(grid), np.log(frequency), density)
    return math.sqrt(float(np.trapezoid(values ** 2, grid)))


# ============================================================================
# Simulation
# ============================================================================

def simulate(chain, time, source, noise=None, chunk=None):
    """Differential output of the chain for an open-circuit source voltage.

    `source` is the Thevenin voltage behind 2 x 50 ohm, `noise` a record
    added at the pins. The offset loop integrates the output and subtracts
    its correction at stage 1's input, updated once per chunk of samples.
    """
    time = np.asarray(time, dtype=float)
    dt = float(time[1] - time[0])
    if not np.allclose(np.diff(time), dt, rtol=1e-6, atol=0):
        raise ModelError("the time grid must be uniform")
    if chunk is None:
        chunk = max(int(round(LOOP_STEP / dt)), 1)

    b, a = first_order(chain.pin_pole, dt)
    pins = signal.lfilter(b, a, chain.divider * np.asarray(source, dtype=float))
    if noise is not None:
        pins = pins + noise

    first = chain.stages[0]
    b, a = first.filter(dt)
    node = signal.lfilter(b, a, first.limit(pins))

    filters = [stage.filter(dt) for stage in chain.stages[1:]]
    states = [np.zeros(max(len(b), len(a)) - 1) for b, a in filters]
    feedback = chain.loop_feedback
    decay = 1.0 - math.exp(-2 * math.pi * chain.loop_pole * chunk * dt)
    correction = 0.0

    output = np.empty_like(node)
    for start in range(0, node.size, chunk):
        x = node[start:start + chunk] - correction
        for index, stage in enumerate(chain.stages[1:]):
            b, a = filters[index]
            x, states[index] = signal.lfilter(b, a, stage.limit(x), zi=states[index])
        output[start:start + chunk] = x
        correction += decay * (feedback * float(np.mean(x)) - correction)
    return output


def model_eye(time, output, rate, bits, from_bit, delay=None, phases=measure.DEFAULT_PHASES):
    period = 1.0 / rate
    t_start = FIRST_BIT + from_bit * period
    t_stop = min(FIRST_BIT + len(bits) * period, time[-1])
    return measure.eye_opening(time, output, period, bits, t_start, t_stop,
                               t_first=FIRST_BIT, phases=phases, delay=delay)


def folded_record(time, output, rate, bits, eye, phases=PHASES):
    """Samples of every bit of the eye at `phases` phases, folded as measure.eye_opening folds."""
    period = 1.0 / rate
    indices = np.arange(eye.first_bit, eye.first_bit + eye.bit_count)
    offsets = (np.arange(phases) + 0.5) / phases
    sample_times = FIRST_BIT + eye.delay + (indices[:, None] + offsets[None, :]) * period
    folded = np.interp(sample_times, time, output)
    sent = np.asarray(bits)[indices]
    return offsets, folded, sent


def q_tail(x):
    return 0.5 * special.erfc(x / math.sqrt(2))


def bathtub(clean, noisy, sent):
    """BER against phase from the clean eye's inner edges and the noise rms at each phase."""
    sigma = np.std(noisy - clean, axis=0)
    sigma = np.maximum(sigma, 1e-12)
    ones = clean[sent == 1].min(axis=0)
    zeros = clean[sent == 0].max(axis=0)
    ber = 0.5 * (q_tail(ones / sigma) + q_tail(-zeros / sigma))
    return ber, sigma, ones, zeros


def eye_width(offsets, ber, target=BER_TARGET):
    """Width in UI of the phases around the best one whose BER stays under target."""
    best = int(np.argmin(ber))
    if ber[best] > target:
        return 0.0
    log_ber = np.log10(np.maximum(ber, 1e-300))
    level = math.log10(target)
    step = offsets[1] - offsets[0]

    def edge(direction):
        index = best
        while 0 <= index + direction < ber.size and ber[index + direction] <= target:
            index += direction
        if not 0 <= index + direction < ber.size:
            return offsets[index] + direction * step / 2
        inner, outer = log_ber[index], log_ber[index + direction]
        return offsets[index] + direction * step * (level - inner) / (outer - inner)

    return float(edge(+1) - edge(-1))


# ============================================================================
# Block benches
# ============================================================================

# The node of each stage's output, differential, in a deck of the flattened top
PROBES = {
    "pins":   ("inp", "inn"),
    "stage0": ("in_p", "in_n"),
    "stage1": ("s1p", "s1n"),
    "stage2": ("s2p", "s2n"),
    "stage3": ("s3p", "s3n"),
    "stage4": ("s4p", "s4n"),
    "output": ("outp", "outn"),
}

# inner nets that become ports so that the capacitance probes reach them;
# gain stage 1's tail (gtail) is a port of the front already
EXPOSED = {
    "remlim_front":  ["in_p", "in_n", "itail"],
    "remlim_gain":   ["tail"],
    "remlim_buffer": ["tail"],
}
TAILS = {"xgain2": "tail2", "xgain3": "tail3", "xgain4": "tail4", "xbuffer": "tailb"}
FRONT_TAILS = ["itail", "gtail"]

CAP_FREQUENCY = 100e6
SWEEP_SOURCE  = 0.8         # V, open-circuit differential at each end of the DC sweep

HEADER = """{title}
.include {header}
.include {netlist}
"""

SUPPLIES = """
vdd  vdd  0 {{vdd}}
vfst fast 0 {{fast*vdd}}
vqtr quarter 0 {{quarter*vdd}}
vacq acq  0 {{acq*vdd}}
.param fast={fast} quarter={quarter} acq=0
"""

CLOSED = """
* 50 ohm differential source, noiseless so that .noise gives the chain's own
vcm  cm   0 {{vdd-0.1}}
vsp  sp   cm dc 0 ac 0.5
vsn  sn   cm dc 0 ac -0.5
rsp  sp   inp 50 noisy=0
rsn  sn   inn 50 noisy=0

xdut vdd 0 inp inn outp outn fast quarter acq remlim
clp  outp 0 50f
cln  outn 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vtail_v = v(xdut.vtail)
let corp_v = v(xdut.corp)
let corn_v = v(xdut.corn)
print vtail_v corp_v corn_v

ac dec 20 10 40G
{nodes}
wrdata {ac_file} {names}

noise v(outp,outn) vsp dec 20 1meg 30g
setplot previous
wrdata {noise_file} onoise_spectrum
.endc
.end
"""

OPEN = """
* The offset loop is opened: the integrator drives spare nets and the
* correction gates sit at their closed-loop operating point.
vcm  cm   0 {{vdd-0.1}}
vin  drive 0 dc 0
esp  sp   cm drive 0 0.5
esn  sn   cm drive 0 -0.5
rsp  sp   inp 50
rsn  sn   inn 50
vcorp corp 0 {corp}
vcorn corn 0 {corn}

{top}
clp  outp 0 50f
cln  outn 0 50f

* every stage node held at AC ground through 1 F and a 0 V probe
{holds}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vtail_v = v(vtail)
print vtail_v

dc vin -{sweep} {sweep} 0.001
{dc_nodes}
wrdata {dc_file} {names}

{cap_runs}
.endc
.end
"""


def top_body():
    """Instance lines of the remlim top, with vss on ground."""
    text = (ROOT / "cells" / "remlim.spice").read_text()
    body = re.search(r"^\.subckt\s+remlim\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise ModelError("cells/remlim.spice has no remlim subcircuit")
    ports = body.group(1).split()
    if ports[:2] != ["vdd", "vss"]:
        raise ModelError(f"remlim's ports start {ports[:2]}, not vdd vss")
    lines = []
    for line in body.group(2).splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            raise ModelError("cells/remlim.spice continues an instance line, which the model can't read")
        lines.append(" ".join("0" if word == "vss" else word for word in line.split()))
    return lines


def open_top():
    """The top with the loop opened and the capacitance probes' inner ports added."""
    lines = []
    for line in top_body():
        words = line.split()
        name = words[0].lower()
        cell = next((index for index, word in enumerate(words) if word.startswith("remlim_")), None)
        if name == "xoffset":
            words = [{"corp": "corp_open", "corn": "corn_open"}.get(word, word) for word in words]
        elif name == "xfront":
            words[cell:cell] = EXPOSED["remlim_front"]
        elif name in TAILS:
            words[cell:cell] = [TAILS[name]]
        lines.append(" ".join(words))
    missing = {"xoffset", "xfront", *TAILS} - {line.split()[0].lower() for line in lines}
    if missing:
        raise ModelError(f"cells/remlim.spice lacks the instances {sorted(missing)}")
    return "\n".join(lines)


def with_ports(text, cell, nets):
    """The netlist with inner nets of one subcircuit added to its port list."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if re.match(rf"\s*\.subckt\s+{cell}\b", line, re.I):
            end = index
            while end + 1 < len(lines) and lines[end + 1].lstrip().startswith("+"):
                end += 1
            words = " ".join(part.lstrip("+ ") for part in lines[index:end + 1]).split()[2:]
            ports = [word for word in words if "=" not in word]
            if taken := sorted(set(nets) & set(ports)):
                raise ModelError(f"{cell} already has the port {', '.join(taken)}")
            header = lines[index].split()
            # parameters (w=16) stay after the ports
            split = next((position for position, word in enumerate(header) if "=" in word), len(header))
            if end > index and split < len(header):
                raise ModelError(f"{cell}: parameters on a continued .subckt line")
            if split < len(header):
                header[split:split] = nets
                lines[index] = " ".join(header)
            else:
                lines[end] += " " + " ".join(nets)
            return "\n".join(lines) + "\n"
    raise ModelError(f"the netlist has no {cell} subcircuit")


def node_lets(probes):
    return "\n".join(f"let {name} = v({p})-v({n})" for name, (p, n) in probes.items())


def closed_deck(header, netlist, mode, ac_file, noise_file):
    probes = {name: tuple(f"xdut.{net}" for net in nets) for name, nets in PROBES.items()}
    probes.update(pins=PROBES["pins"], output=PROBES["output"],
                  stage0=("xdut.xfront.in_p", "xdut.xfront.in_n"))
    title = (f"model_closed: stage nodes and noise of the chain, "
             f"fast={mode.fast} quarter={mode.quarter}")
    return (HEADER.format(title=title, header=header, netlist=netlist)
            + f".include {ROOT / 'cells' / 'remlim.spice'}\n"
            + SUPPLIES.format(fast=mode.fast, quarter=mode.quarter)
            + CLOSED.format(nodes=node_lets(probes), names=" ".join(NODES),
                            ac_file=ac_file, noise_file=noise_file))


def held_nodes():
    nodes = []
    for p, n in PROBES.values():
        nodes += [p, n]
    return nodes + FRONT_TAILS + list(TAILS.values())


def cap_runs():
    """One AC point per stage, driving its output's p side with the other nodes held.

    The drive's own current gives the node's conductance and capacitance, and
    the currents into the stage's input probes give C_gd (n side) and C_N
    (p side), as seen from the gate, which is what loads the previous node.
    """
    omega = 2 * math.pi * CAP_FREQUENCY
    runs = []
    for index, stage in enumerate(STAGES):
        gate_p, gate_n = PROBES[NODES[index]]
        node = PROBES[NODES[index + 1]][0]
        runs += [f"alter @v_{node}[acmag] = 1",
                 f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
                 f"let g_{stage} = -real(i(v_{node}))",
                 f"let c_{stage} = -imag(i(v_{node}))/{omega:.6e}",
                 f"let cgd_{stage} = imag(i(v_{gate_n}))/{omega:.6e}",
                 f"let cn_{stage} = imag(i(v_{gate_p}))/{omega:.6e}",
                 f"print g_{stage} c_{stage} cgd_{stage} cn_{stage}",
                 f"alter @v_{node}[acmag] = 0"]
    return "\n".join(runs)


def cap_names():
    return [f"{kind}_{stage}" for stage in STAGES for kind in ("cgd", "cn", "g", "c")]


def open_deck(header, netlist, mode, corp, corn, dc_file):
    holds = "\n".join(f"c_{node} {node} p_{node} 1\nv_{node} p_{node} 0 dc 0 ac 0"
                      for node in held_nodes())
    title = (f"model_open: stage transfer curves and capacitances, "
             f"fast={mode.fast} quarter={mode.quarter}")
    return (HEADER.format(title=title, header=header, netlist=netlist)
            + SUPPLIES.format(fast=mode.fast, quarter=mode.quarter)
            + OPEN.format(corp=f"{corp:.6g}", corn=f"{corn:.6g}", top=open_top(), holds=holds,
                          sweep=f"{SWEEP_SOURCE:g}", dc_nodes=node_lets(PROBES),
                          names=" ".join(NODES), dc_file=dc_file, cap_runs=cap_runs()))


def eye_deck(header, netlist, bench=EYE_FAST):
    """An eye bench with the corner's models and cells and absolute includes."""
    text = (ROOT / "benches" / bench.deck).read_text()
    title, _, rest = text.partition("\n")
    replaced = {"../cells/remlim.spice": str(ROOT / "cells" / "remlim.spice"),
                bench.source: str(ROOT / "benches" / bench.source)}
    lines = []
    for line in rest.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            if words[1] not in replaced:
                raise ModelError(f"benches/{bench.deck} includes {words[1]}, "
                                 "which the model does not know")
            line = f".include {replaced[words[1]]}"
        lines.append(line)
    return HEADER.format(title=title, header=header, netlist=netlist) + "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# ngspice runs and their output
# ----------------------------------------------------------------------------

def printed(text, names):
    """Values printed as `name = number` by ngspice, every name required once."""
    found = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", text, re.M):
        if name in names:
            if name in found:
                raise ModelError(f"{name} is printed twice")
            try:
                number = float(value)
            except ValueError as error:
                raise ModelError(f"{name} is not a number: {value!r}") from error
            if not math.isfinite(number):
                raise ModelError(f"{name} is not finite: {value!r}")
            found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"no value printed for {', '.join(missing)}")
    return found


def run_deck(folder, name, text, outputs=()):
    """Run one deck in `folder`; its own output files are removed first."""
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode or re.search(r"^\s*Error", log, re.M | re.I) \
            or "simulation interrupted" in log.lower():
        raise ModelError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    for output in outputs:
        if not (folder / output).is_file():
            raise ModelError(f"{name}: ngspice wrote no {output}, see {folder / (name + '.log')}")
    return run.stdout


def columns(path, names, scale):
    data = measure.read_wrdata(path)
    if data.scale_name != scale:
        raise ModelError(f"{path.name} is a {data.scale_name!r} plot, not {scale!r}")
    missing = [name for name in names if name not in data.columns]
    if missing:
        raise ModelError(f"{path.name} lacks {', '.join(missing)}")
    return data.scale, {name: data.columns[name] for name in names}


# ============================================================================
# Parameters
# ============================================================================

def fit_poles(frequency, ratio, band=(100e6, 20e9), count=2):
    """Gain and `count` real poles of a ratio, fitted in log magnitude and phase.

    Returns the gain and the poles in Hz, lowest first; a single pole is
    returned with an infinite second one.
    """
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 2 * count + 2:
        raise ModelError(f"too few AC points between {band[0]:g} and {band[1]:g} Hz")
    f = frequency[inside]
    measured = np.log(ratio[inside])
    if not np.all(np.isfinite(measured)):
        raise ModelError("a node ratio is zero or not finite")
    gain0 = abs(ratio[inside][0])
    below = np.flatnonzero(np.abs(ratio[inside]) < gain0 / math.sqrt(2))
    guess = f[below[0]] if below.size else 4 * f[-1]
    def error(p):
        response = np.log(p[0]) - sum(np.log(1 + 1j * f / 10 ** exponent) for exponent in p[1:])
        difference = response - measured
        return np.concatenate([difference.real, difference.imag])

    start = [gain0] + [math.log10(guess) + 0.5 * k for k in range(count)]
    bounds = ([0] + [6] * count, [np.inf] + [13] * count)
    result = least_squares(error, start, bounds=bounds)
    poles = sorted(10 ** exponent for exponent in result.x[1:])
    if count == 1:
        poles.append(math.inf)
    return float(result.x[0]), float(poles[0]), float(poles[1])


def fit_swing(x, y, gain):
    """Limit V of V tanh(A x / V) that fits a DC transfer curve best."""
    x = np.asarray(x)
    y = np.asarray(y)
    start = float(np.max(np.abs(y)))
    result = least_squares(lambda p: p[0] * np.tanh(gain * x / p[0]) - y, [start],
                           bounds=([start * 0.5], [start * 4]))
    return float(result.x[0])


@dataclass
class ModeParameters:
    chain: Chain
    ratio_cn: dict
    noise_rms: float             # V at the pins, output noise over the mid-band gain


def mode_parameters(ac, noise, dc, capacitances):
    """Chain of one mode from its closed-loop AC, noise, DC curves and capacitances."""
    frequency, nodes = ac
    ratios = {}
    for previous, node in zip(NODES[:-1], NODES[1:]):
        ratios[node] = nodes[node] / nodes[previous]

    # pins against the open-circuit source, whose differential AC amplitude is 1
    pins = nodes["pins"]
    dc_ratio = abs(pins[0])
    termination = SOURCE_OHM * dc_ratio / (1 - dc_ratio)
    _, pin_pole, _ = fit_poles(frequency, pins, band=(100e6, 30e9), count=1)

    # offset loop: mid-band against DC gain, low corner of the whole response
    through = np.abs(nodes["output"] / pins)
    bandwidth = measure.bandwidth(frequency, through)
    if bandwidth.f_low_khz is None:
        raise ModelError("the AC response has no low corner")
    mid = 10 ** (bandwidth.gain_db / 20)
    loop_gain = mid / through[0] - 1

    _, curves = dc
    # C_N may be near zero, as in a stage without dummies
    for name in cap_names():
        if not name.startswith("cn_") and capacitances[name] <= 0:
            raise ModelError(f"{name} is not positive: {capacitances[name]:g}")
    stages = []
    cn = {}
    fits = {}
    for index, stage in enumerate(STAGES):
        fits[stage] = fit_poles(frequency, ratios[NODES[index + 1]])
    for index, stage in enumerate(STAGES):
        gain, first, second = fits[stage]
        # differential R and C of a node are twice and half its single-ended ones
        resistance = 2.0 / capacitances[f"g_{stage}"]
        if index + 1 < len(STAGES):
            following = STAGES[index + 1]
            residual = fits[following][0] * (capacitances[f"cgd_{following}"]
                                             - capacitances[f"cn_{following}"]) / 2
        else:
            residual = 0.0
        capacitance = 1.0 / (2 * math.pi * first * resistance) - residual
        x = curves[NODES[index]]
        y = curves[NODES[index + 1]]
        swing = fit_swing(x, y, gain)
        stages.append(Stage(name=stage, gain=gain, swing=swing, resistance=resistance,
                            capacitance=capacitance, residual=residual, second_pole=second))
        cn[stage] = capacitances[f"cn_{stage}"] / capacitances[f"cgd_{stage}"]

    noise_frequency, onoise = noise
    gain_at_noise = np.exp(np.interp(np.log(noise_frequency), np.log(frequency), np.log(through)))
    chain = Chain(termination=termination, pin_pole=pin_pole, stages=tuple(stages),
                  loop_gain=float(loop_gain), low_corner=bandwidth.f_low_khz * 1e3,
                  noise_frequency=noise_frequency, noise_density=onoise / gain_at_noise)
    output_rms = integrated_noise(noise_frequency, onoise)
    return ModeParameters(chain=chain, ratio_cn=cn, noise_rms=output_rms / mid)


# ============================================================================
# Sign-off command
# ============================================================================

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set; the model runs as a signoff command bench")
    seed = os.environ.get("SIGNOFF_SEED") or str(NOISE_SEED)
    if not seed.isdigit():
        raise ModelError(f"SIGNOFF_SEED is not an integer: {seed!r}")
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
            Path(os.environ["SIGNOFF_NETLIST"]), int(seed))


def block_benches(folder, header, netlist, mode):
    """Closed-loop AC and noise, then the open-loop DC sweep and capacitances, of one mode."""
    tag = mode.name
    ac_file, noise_file, dc_file = f"ac_{tag}.dat", f"noise_{tag}.dat", f"dc_{tag}.dat"

    text = run_deck(folder, f"closed_{tag}", closed_deck(header, netlist, mode, ac_file, noise_file),
                    (ac_file, noise_file))
    operating = printed(text, ("vtail_v", "corp_v", "corn_v"))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not 0.1 < operating["vtail_v"] < vdd - 0.1:
        raise ModelError(f"vtail is {operating['vtail_v']:.3f} V at the operating point, "
                         "so the bias did not come up")
    ac = columns(folder / ac_file, NODES, "frequency")
    noise = columns(folder / noise_file, ["onoise_spectrum"], "frequency")

    exposed = netlist.read_text()
    for cell, nets in EXPOSED.items():
        exposed = with_ports(exposed, cell, nets)
    open_netlist = folder / "model_cells.spice"
    open_netlist.write_text(exposed)
    text = run_deck(folder, f"open_{tag}", open_deck(header, open_netlist, mode, operating["corp_v"],
                                                     operating["corn_v"], dc_file), (dc_file,))
    capacitances = printed(text, cap_names())
    dc = columns(folder / dc_file, NODES, "v-sweep")
    return mode_parameters(ac, (noise[0], noise[1]["onoise_spectrum"]), dc, capacitances)


def eye_arguments(bench):
    """measure.py's arguments for an eye bench's record, as its post line gives them."""
    return ["eye", "--file", bench.record, "--rate", f"{bench.mode.rate:g}",
            "--prbs7", str(EYE_BITS), "--delay-first", f"{FIRST_BIT:g}",
            "--from-bit", str(EYE_FROM_BIT)]


def transistor_eye(folder, header, netlist, bench=EYE_FAST):
    run_deck(folder, bench.name, eye_deck(header, netlist, bench), (bench.record,))
    command = [sys.executable, str(ROOT / "model" / "measure.py"), *eye_arguments(bench)]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                         env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    if run.returncode:
        raise ModelError(f"measure.py eye failed on the transistor eye: {run.stderr.strip()}")
    return printed(run.stdout, ("eye_mv",))["eye_mv"] * 1e-3


def prbs7_record(chain, rate, amplitude=AMPLITUDE, bits=EYE_BITS, stop=EYE_STOP,
                 samples_per_ui=2 * SAMPLES_PER_UI):
    """Noiseless output for the eye bench's source: amplitude at the pins, so +-amplitude open."""
    sent = np.array(prbs.prbs7(bits), dtype=np.int8)
    time = time_grid(rate, bits, samples_per_ui, stop=stop)
    return time, simulate(chain, time, amplitude * nrz(sent, rate, time)), sent


def long_records(chain, rate, bits, seed, amplitude=AMPLITUDE):
    """Clean and noisy outputs of a PRBS15 record, with the same noise for every amplitude."""
    sent = np.array(prbs.prbs15(bits), dtype=np.int8)
    time = time_grid(rate, bits)
    source = amplitude * nrz(sent, rate, time)
    noise = noise_record(chain.noise_frequency, chain.noise_density, time.size,
                         time[1] - time[0], seed)
    return time, simulate(chain, time, source), simulate(chain, time, source, noise), sent


def long_eye(chain, rate, seed, delay, bits=LONG_BITS, amplitude=AMPLITUDE):
    """Noisy eye, bathtub and eye width of a PRBS15 record."""
    time, clean, noisy, sent = long_records(chain, rate, bits, seed, amplitude)
    eye = model_eye(time, noisy, rate, sent, EYE_FROM_BIT, delay=delay)
    clean_eye = model_eye(time, clean, rate, sent, EYE_FROM_BIT, delay=delay)
    offsets, clean_folded, folded_sent = folded_record(time, clean, rate, sent, clean_eye)
    _, noisy_folded, _ = folded_record(time, noisy, rate, sent, clean_eye)
    ber, sigma, ones, zeros = bathtub(clean_folded, noisy_folded, folded_sent)
    return {"eye": eye.opening, "width": eye_width(offsets, ber), "phase": offsets, "ber": ber,
            "sigma": sigma, "ones": ones, "zeros": zeros}


def sensitivity(chain, rate, seed, delay, bits=SENSITIVITY_BITS):
    """Input amplitude at the pins (Vppd) whose best-phase BER estimate is BER_TARGET."""
    def best_ber(amplitude):
        time, clean, noisy, sent = long_records(chain, rate, bits, seed, amplitude)
        eye = model_eye(time, clean, rate, sent, EYE_FROM_BIT, delay=delay)
        _, clean_folded, folded_sent = folded_record(time, clean, rate, sent, eye)
        _, noisy_folded, _ = folded_record(time, noisy, rate, sent, eye)
        ber, _, _, _ = bathtub(clean_folded, noisy_folded, folded_sent)
        return float(ber.min())

    low, high = 1e-5, AMPLITUDE
    if best_ber(high) > BER_TARGET:
        raise ModelError(f"BER stays above {BER_TARGET:g} at {AMPLITUDE * 1e3:g} mVppd")
    for _ in range(SENSITIVITY_STEPS):
        middle = math.sqrt(low * high)
        if best_ber(middle) > BER_TARGET:
            low = middle
        else:
            high = middle
    return high


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def stage_figures(parameters, suffix):
    for stage in parameters.chain.stages:
        figure(f"{stage.name}_gain{suffix}", stage.gain)
        figure(f"{stage.name}_pole_ghz{suffix}", stage.pole / 1e9)
        figure(f"{stage.name}_second_pole_ghz{suffix}", min(stage.second_pole, 1e13) / 1e9)
        figure(f"{stage.name}_swing_mv{suffix}", stage.swing * 1e3)
        figure(f"{stage.name}_cn_ratio{suffix}", parameters.ratio_cn[stage.name])
        figure(f"{stage.name}_residual_ff{suffix}", stage.residual * 2e15)
    chain = parameters.chain
    figure(f"termination_ohm{suffix}", chain.termination)
    figure(f"pin_pole_ghz{suffix}", chain.pin_pole / 1e9)
    figure(f"loop_gain{suffix}", chain.loop_gain)
    figure(f"low_corner_khz{suffix}", chain.low_corner / 1e3)
    figure(f"noise_in_uv{suffix}", parameters.noise_rms * 1e6)


def signoff():
    folder, header, netlist, seed = environment()
    fast = block_benches(folder, header, netlist, MODES["fast"])
    low = block_benches(folder, header, netlist, MODES["low"])
    transistor = transistor_eye(folder, header, netlist)

    time, output, sent = prbs7_record(fast.chain, RATE_FAST)
    short = model_eye(time, output, RATE_FAST, sent, EYE_FROM_BIT)
    low_time, low_output, low_sent = prbs7_record(low.chain, RATE_LOW, stop=None)
    low_short = model_eye(low_time, low_output, RATE_LOW, low_sent, EYE_FROM_BIT)

    eye_fast = long_eye(fast.chain, RATE_FAST, seed, short.delay)
    eye_low = long_eye(low.chain, RATE_LOW, seed, low_short.delay)
    sensitivity_fast = sensitivity(fast.chain, RATE_FAST, seed, short.delay)

    print(f"chain.py: {os.environ['SIGNOFF_CORNER']}: eye_transistor_mv is the transistor chain "
          "with the extracted front; every other figure is the model's")
    stage_figures(fast, "")
    stage_figures(low, "_lp")
    figure("eye_transistor_mv", transistor * 1e3)
    figure("eye_model_mv", short.opening * 1e3)
    figure("eye_error_pct", 100 * abs(short.opening - transistor) / transistor, 3)
    figure("eye_6g_prbs15_mv", eye_fast["eye"] * 1e3)
    figure("eye_2g5_prbs15_mv", eye_low["eye"] * 1e3)
    figure("bathtub_width_ui", eye_fast["width"], 3)
    figure("bathtub_width_2g5_ui", eye_low["width"], 3)
    figure("sensitivity_uvpp", sensitivity_fast * 1e6)

    # records on one grid of 16 points a bit, for plots
    transistor_data = measure.read_wrdata(folder / "eye.dat")
    grid = np.arange(0.0, EYE_STOP, 1 / (16 * RATE_FAST))
    kept = {"eye_6g": {"time": grid, "model": np.interp(grid, time, output),
                       "transistor": np.interp(grid, transistor_data.scale,
                                               measure.pick_column(transistor_data)),
                       "model_delay": short.delay},
            "bathtub_6g": eye_fast, "bathtub_2g5": eye_low}
    (folder / "model.json").write_text(json.dumps(kept, default=_listed))
    return 0


def signoff_quarter():
    folder, header, netlist, seed = environment()
    quarter = block_benches(folder, header, netlist, MODES["quarter"])
    transistor = transistor_eye(folder, header, netlist, EYE_QUARTER)

    time, output, sent = prbs7_record(quarter.chain, RATE_QUARTER, stop=EYE_QUARTER.stop)
    short = model_eye(time, output, RATE_QUARTER, sent, EYE_FROM_BIT)
    eye_long = long_eye(quarter.chain, RATE_QUARTER, seed, short.delay)
    sensitivity_quarter = sensitivity(quarter.chain, RATE_QUARTER, seed, short.delay)

    print(f"chain.py: {os.environ['SIGNOFF_CORNER']}: eye_quarter_transistor_mv is the transistor "
          "chain's; every other figure is the model's")
    stage_figures(quarter, "_qr")
    figure("eye_quarter_transistor_mv", transistor * 1e3)
    figure("eye_quarter_model_mv", short.opening * 1e3)
    figure("eye_quarter_error_pct", 100 * abs(short.opening - transistor) / transistor, 3)
    figure("eye_1g25_prbs15_mv", eye_long["eye"] * 1e3)
    figure("bathtub_width_1g25_ui", eye_long["width"], 3)
    figure("sensitivity_1g25_uvpp", sensitivity_quarter * 1e6)

    transistor_data = measure.read_wrdata(folder / EYE_QUARTER.record)
    grid = np.arange(0.0, EYE_QUARTER.stop, 1 / (16 * RATE_QUARTER))
    kept = {"eye_1g25": {"time": grid, "model": np.interp(grid, time, output),
                         "transistor": np.interp(grid, transistor_data.scale,
                                                 measure.pick_column(transistor_data)),
                         "model_delay": short.delay},
            "bathtub_1g25": eye_long}
    (folder / "model.json").write_text(json.dumps(kept, default=_listed))
    return 0


def _listed(value):
    if isinstance(value, np.ndarray):
        return [float(f"{item:.6g}") for item in value]
    raise TypeError(f"can't write {type(value).__name__}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model/chain.py", description="behavioural model of the chain")
    parser.add_argument("--signoff", action="store_true", required=True,
                        help="block benches at the signoff corner, the model and the transistor eye")
    parser.add_argument("--quarter", action="store_true",
                        help="the quarter rate alone, against the 1.25 Gb/s transistor eye")
    args = parser.parse_args(argv)
    run = signoff_quarter if args.quarter else signoff
    try:
        return run()
    except (ModelError, measure.MeasureError) as error:
        print(f"chain.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
