#!/usr/bin/env python3
# ============================================================================
# quarter_trip.py           Quarter-rate round trip and residual at ready
# ============================================================================

import math
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import chain, measure, prbs  # noqa: E402
from model.chain import ModelError  # noqa: E402

DECK  = ROOT / "benches" / "quarter_trip.sp"
PINS  = ROOT / "benches" / "quarter_trip_pins.inc"
IMAGE = ROOT / "build" / "cosim" / "remlim_ctrl_quarter.vvp"

IMAGE_REFERENCE = '"$ROOT/build/cosim/remlim_ctrl_quarter.vvp"'
RUN_INCLUDE     = "quarter_trip_run.inc"
RECORD          = "quarter_trip.dat"

OFFSET       = 15e-3        # V at the pins
OFFSET_STEPS = 15
MIN_SLOPE    = 1e-3         # correction per volt at the pins

PERIOD       = 10e-9
EDGE_DELAY   = 50e-12       # clock rise to its threshold
OUTPUT_DELAY = 1.1e-9       # clock edge to the mode pins and ready
PRBS7_PERIOD = 127

# Clock periods from a ready edge to the next mode change, and from the last
# ready edge to the end. Each gated window then holds more than one PRBS7
# period at its own rate.
HOLD_LOW_POWER = 6
HOLD_QUARTER   = 11
HOLD_RETURN    = 5

# Data starts this long before each ready and stops at the next mode change:
# the acquisitions with data are the acquire_data bench's, and a quiet
# input keeps the 2.5 us round trip affordable.
DATA_LEAD      = 20e-9

# The two-flop reset release and the request filter, in clock edges
RESET_EDGES   = 3
REQUEST_EDGES = 3


# ============================================================================
# Counts and timeline
# ============================================================================

@dataclass(frozen=True)
class Counts:
    powerup: int
    settle: int
    acquire_low_power: int
    acquire_quarter: int
    acquire_after_quarter: int


def image_counts(text):
    """remlim_ctrl's counts from a vvp image, which must leave reset in low-power mode."""
    values = {}
    for name, bits in re.findall(r'\.param/l\s+"(\w+)"[^;\n]*?C4<([01]+)>', text):
        values.setdefault(name, set()).add(int(bits, 2))
    wanted = {"POWERUP_CYCLES": None, "SETTLE_CYCLES": None, "ACQUIRE_LOW_POWER": None,
              "ACQUIRE_QUARTER": None, "ACQUIRE_AFTER_QUARTER": None, "RESET_RATE": 0,
              "FAST_INVERTED": 0}
    found = {}
    for name, required in wanted.items():
        if name not in values:
            raise ModelError(f"the image has no value for {name}")
        if len(values[name]) != 1:
            raise ModelError(f"the image gives {name} as {sorted(values[name])}")
        found[name] = values[name].pop()
        if required is not None and found[name] != required:
            raise ModelError(f"the image has {name} = {found[name]}, the bench needs {required}")
    counts = Counts(powerup=found["POWERUP_CYCLES"], settle=found["SETTLE_CYCLES"],
                    acquire_low_power=found["ACQUIRE_LOW_POWER"],
                    acquire_quarter=found["ACQUIRE_QUARTER"],
                    acquire_after_quarter=found["ACQUIRE_AFTER_QUARTER"])
    if min(counts.settle, counts.acquire_low_power, counts.acquire_quarter,
           counts.acquire_after_quarter) < 1:
        raise ModelError(f"the image's counts must be at least 1: {counts}")
    return counts


@dataclass(frozen=True)
class Segment:
    name: str                    # PWL source
    node: str
    rate: float
    delay: float                 # s, first bit
    bits: int
    gate: int                    # ready interval judged

    def window(self):
        return (f"rate={self.rate:g},prbs7={self.bits},delay-first={self.delay:g},"
                f"from-bit=0,gate=gate:{self.gate}")

    def source(self):
        stimulus = prbs.prbs7_stimulus(self.bits, self.rate, self.delay, hold=0.0)
        return stimulus.pwl_card(self.name, self.node)


def bits_between(start, stop, rate):
    return math.ceil((stop - start) * rate - 1e-6)


@dataclass(frozen=True)
class Timeline:
    """Edges and times of the round trip for one set of counts.

    A request first sampled on edge k is taken on edge k + 3, where the mode
    pins move and ready falls. It is placed half a period before that first
    edge.
    """
    counts: Counts

    def __post_init__(self):
        for segment in self.segments():
            gated = (self.gate_stop(segment.gate) - self.gate_start(segment.gate)) * segment.rate
            if gated < PRBS7_PERIOD:
                raise ModelError(f"the ready window of {segment.name} holds {gated:.0f} bits, "
                                 f"less than one PRBS7 period")

    @staticmethod
    def edge(index):
        return (index - 0.5) * PERIOD + EDGE_DELAY

    @property
    def ready_lp_edge(self):
        return RESET_EDGES + self.counts.powerup + self.counts.acquire_low_power

    @property
    def quarter_change_edge(self):
        return self.ready_lp_edge + HOLD_LOW_POWER

    @property
    def ready_quarter_edge(self):
        return self.quarter_change_edge + self.counts.settle + self.counts.acquire_quarter

    @property
    def lp_change_edge(self):
        return self.ready_quarter_edge + HOLD_QUARTER

    @property
    def ready_back_edge(self):
        return self.lp_change_edge + self.counts.settle + self.counts.acquire_after_quarter

    @staticmethod
    def request(change_edge):
        return (change_edge - REQUEST_EDGES - 1) * PERIOD

    @property
    def t_quarter_request(self):
        return self.request(self.quarter_change_edge)

    @property
    def t_lp_request(self):
        return self.request(self.lp_change_edge)

    @property
    def t_quarter_change(self):
        return self.quarter_change_edge * PERIOD

    @property
    def t_lp_change(self):
        return self.lp_change_edge * PERIOD

    @property
    def t_first_data(self):
        return self.gate_start(1) - DATA_LEAD

    @property
    def t_quarter_data(self):
        return self.gate_start(2) - DATA_LEAD

    @property
    def t_lp_data(self):
        return self.gate_start(3) - DATA_LEAD

    @property
    def t_stop(self):
        return (self.ready_back_edge + HOLD_RETURN) * PERIOD

    def expected(self):
        """Times at which the deck's ready measures should land."""
        edges = {"ready_lp": self.ready_lp_edge, "quarter_change": self.quarter_change_edge,
                 "ready_quarter": self.ready_quarter_edge, "lp_change": self.lp_change_edge,
                 "ready_back": self.ready_back_edge}
        return {name: self.edge(index) + OUTPUT_DELAY for name, index in edges.items()}

    def gate_start(self, index):
        ready = (self.ready_lp_edge, self.ready_quarter_edge, self.ready_back_edge)[index - 1]
        return self.edge(ready) + OUTPUT_DELAY

    def gate_stop(self, index):
        if index == 3:
            return self.t_stop
        change = (self.quarter_change_edge, self.lp_change_edge)[index - 1]
        return self.edge(change) + OUTPUT_DELAY

    def segments(self):
        low, quarter = chain.RATE_LOW, chain.RATE_QUARTER
        return (
            Segment("vlp1", "bits_lp1", low, self.t_first_data,
                    bits_between(self.t_first_data, self.t_quarter_change, low), 1),
            Segment("vqrt", "bits_quarter", quarter, self.t_quarter_data,
                    bits_between(self.t_quarter_data, self.t_lp_change, quarter), 2),
            Segment("vlp2", "bits_lp2", low, self.t_lp_data,
                    bits_between(self.t_lp_data, self.t_stop, low), 3),
        )


# ============================================================================
# Decks
# ============================================================================

DC = """
.param offset=0 amp={amp}
vbits bits 0 0
.include {pins}

.control
set num_threads=1
save v(inp) v(inn) v(xdut.corp) v(xdut.corn)
dc vos 0 {stop} {step}
let pins = v(inp)-v(inn)
let corr = v(xdut.corp)-v(xdut.corn)
let last = length(corr) - 1
let slope = (corr[last] - corr[0])/(pins[last] - pins[0])
let settled_mv = corr[last]*1e3
let pins_mv = pins[last]*1e3
let corp_settled = v(xdut.corp)[last]
let corn_settled = v(xdut.corn)[last]
print slope settled_mv pins_mv corp_settled corn_settled
.endc
.end
"""

DC_FIGURES = ("slope", "settled_mv", "pins_mv", "corp_settled", "corn_settled")

TRANSIENT_FIGURES = ("ready_lp_ns", "quarter_change_ns", "ready_quarter_ns", "lp_change_ns",
                     "ready_back_ns", "quarter_rise_ns", "quarter_fall_ns", "fast_high_mv",
                     "corr_start_mv", "corr_lp_mv", "corr_quarter_mv", "corr_back_mv")


def dc_deck(header, netlist, mode):
    """Offset swept from zero to OFFSET at the pins in one mode, without data."""
    title = (f"quarter_trip_dc: settled correction and its slope, "
             f"fast={mode.fast} quarter={mode.quarter}")
    return (chain.HEADER.format(title=title, header=header, netlist=netlist)
            + f".include {ROOT / 'cells' / 'remlim.spice'}\n"
            + chain.SUPPLIES.format(fast=mode.fast, quarter=mode.quarter)
            + DC.format(amp=0, pins=PINS, stop=f"{OFFSET:g}", step=f"{OFFSET / OFFSET_STEPS:g}"))


def spice_time(value):
    return f"{value:.10g}"


def run_include(timeline, low):
    """Timeline, offset, start correction and data segments of the transient."""
    counts = timeline.counts
    lines = [
        "* " + "=" * 76,
        f"* {RUN_INCLUDE:<25} round trip for ACQUIRE_QUARTER = {counts.acquire_quarter}",
        "* " + "=" * 76,
        "",
        f".param period={spice_time(PERIOD)}",
        f".param t_quarter_request={spice_time(timeline.t_quarter_request)} "
        f"t_lp_request={spice_time(timeline.t_lp_request)}",
        f".param t_quarter_change={spice_time(timeline.t_quarter_change)} "
        f"t_lp_change={spice_time(timeline.t_lp_change)}",
        f".param t_quarter_data={spice_time(timeline.t_quarter_data)} "
        f"t_lp_data={spice_time(timeline.t_lp_data)} t_stop={spice_time(timeline.t_stop)}",
        f".param offset={OFFSET:g}",
        f".param corp_start={low['corp_settled']:.9g} corn_start={low['corn_settled']:.9g}",
        "",
    ]
    for segment in timeline.segments():
        lines += [segment.source(), ""]
    return "\n".join(lines)


def transient_deck(header, netlist, include, image):
    """benches/quarter_trip.sp with the corner's files and absolute paths."""
    text = DECK.read_text()
    title, _, rest = text.partition("\n")
    if rest.count(IMAGE_REFERENCE) != 1:
        raise ModelError(f"{DECK.name} must name {IMAGE_REFERENCE} exactly once")
    rest = rest.replace(IMAGE_REFERENCE, f'"{image}"')
    if "$ROOT" in rest:
        raise ModelError(f"{DECK.name} names $ROOT outside the image")

    replaced = {"../cells/remlim.spice": ROOT / "cells" / "remlim.spice",
                PINS.name: PINS, RUN_INCLUDE: include}
    lines = []
    for line in rest.splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            if len(words) != 2 or words[1] not in replaced:
                raise ModelError(f"{DECK.name} includes {' '.join(words[1:])}, "
                                 "which the bench does not know")
            line = f".include {replaced[words[1]]}"
        lines.append(line)
    head = chain.HEADER.format(title=title, header=header, netlist=netlist)
    return head + "\n".join(lines) + "\n"


# ============================================================================
# Figures
# ============================================================================

def residual_mv(settled_mv, correction_mv, slope):
    """Pin offset in mV left uncancelled by a correction, from the mode's settled one."""
    if not math.isfinite(slope) or abs(slope) < MIN_SLOPE:
        raise ModelError(f"the correction's slope is {slope:g}, so the loop does not correct")
    return (settled_mv - correction_mv) / slope


def check_times(timeline, values):
    """Every ready and change edge where the image's counts put it."""
    for name, expected in timeline.expected().items():
        measured = values[f"{name}_ns"] * 1e-9
        if abs(measured - expected) > PERIOD / 2:
            raise ModelError(f"{name} at {measured * 1e9:.2f} ns, where the image's counts put "
                             f"it at {expected * 1e9:.2f} ns")


def error_count(folder, timeline):
    command = [sys.executable, str(ROOT / "model" / "measure.py"), "errors", "--file", RECORD,
               "--column", "vout", "--verbose"]
    for segment in timeline.segments():
        command += ["--window", segment.window()]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                         env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    sys.stderr.write(run.stderr)
    if run.returncode:
        raise ModelError(f"measure.py errors failed: {run.stderr.strip()}")
    count = chain.printed(run.stdout, ("bit_errors",))["bit_errors"]
    if count != int(count) or count < 0:
        raise ModelError(f"bit_errors is not a count: {count!r}")
    return int(count)


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ============================================================================
# Sign-off command
# ============================================================================

def settled(folder, header, netlist, mode):
    text = chain.run_deck(folder, f"dc_{mode.name}", dc_deck(header, netlist, mode))
    return chain.printed(text, DC_FIGURES)


def signoff():
    folder, header, netlist, _ = chain.environment()
    image = folder / IMAGE.name
    try:
        shutil.copyfile(IMAGE, image)
    except OSError as error:
        raise ModelError(f"can't copy {IMAGE}: {error.strerror or error}") from error
    timeline = Timeline(image_counts(image.read_text(errors="replace")))

    seconds = {}
    start = child_seconds()
    low = settled(folder, header, netlist, chain.MODES["low"])
    seconds["dc_low"] = child_seconds() - start
    start = child_seconds()
    quarter = settled(folder, header, netlist, chain.MODES["quarter"])
    seconds["dc_quarter"] = child_seconds() - start

    include = folder / RUN_INCLUDE
    include.write_text(run_include(timeline, low))
    start = child_seconds()
    text = chain.run_deck(folder, "quarter_trip", transient_deck(header, netlist, include, image),
                          (RECORD,))
    seconds["transient"] = child_seconds() - start
    values = chain.printed(text, TRANSIENT_FIGURES)
    check_times(timeline, values)

    start = child_seconds()
    errors = error_count(folder, timeline)
    seconds["errors"] = child_seconds() - start

    residuals = {
        "start": residual_mv(low["settled_mv"], values["corr_start_mv"], low["slope"]),
        "first": residual_mv(low["settled_mv"], values["corr_lp_mv"], low["slope"]),
        "quarter": residual_mv(quarter["settled_mv"], values["corr_quarter_mv"], quarter["slope"]),
        "lp": residual_mv(low["settled_mv"], values["corr_back_mv"], low["slope"]),
    }

    print(f"quarter_trip.py: {os.environ['SIGNOFF_CORNER']}: ACQUIRE_QUARTER "
          f"{timeline.counts.acquire_quarter}, CPU "
          + ", ".join(f"{name} {value:.1f} s" for name, value in seconds.items()))
    print(f"bit_errors = {errors}")
    chain.figure("residual_quarter_mv", residuals["quarter"])
    chain.figure("residual_lp_mv", residuals["lp"])
    chain.figure("residual_first_mv", residuals["first"])
    chain.figure("residual_start_mv", residuals["start"])
    for name in ("ready_lp_ns", "ready_quarter_ns", "ready_back_ns",
                 "quarter_change_ns", "lp_change_ns"):
        chain.figure(name, values[name], 5)
    chain.figure("fast_high_mv", values["fast_high_mv"])
    chain.figure("pin_offset_mv", low["pins_mv"])
    chain.figure("settled_lp_mv", low["settled_mv"])
    chain.figure("settled_quarter_mv", quarter["settled_mv"])
    chain.figure("slope_lp", low["slope"])
    chain.figure("slope_quarter", quarter["slope"])
    for name in ("corr_start_mv", "corr_lp_mv", "corr_quarter_mv", "corr_back_mv"):
        chain.figure(name, values[name])
    print(f"acquire_quarter_cycles = {timeline.counts.acquire_quarter}")
    return 0


def main():
    try:
        return signoff()
    except (ModelError, measure.MeasureError) as error:
        print(f"quarter_trip.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
