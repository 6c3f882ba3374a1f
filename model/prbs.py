#!/usr/bin/env python3
# ============================================================================
# prbs.py                   PRBS7 and PRBS15 patterns, NRZ PWL sources
# ============================================================================

import argparse
import math
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

PRBS7_PERIOD = 127
SEED_ALL_ONES = 0x7F
LEVEL = {0: -1.0, 1: 1.0}
PAIRS_PER_LINE = 4


# ----------------------------------------------------------------------------
# Pattern
# ----------------------------------------------------------------------------

def _lfsr(order, count, seed):
    """`count` bits of the sequence x^order + x^(order-1) + 1 as 0/1 integers.

    The register shifts towards stage `order` and the bit leaving that stage
    is sent, so the seed bits come out first.
    """
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"bit count must be a non-negative integer, not {count!r}")
    mask = (1 << order) - 1
    if not 0 < seed <= mask:
        raise ValueError(f"PRBS{order} seed must be 1 to {mask}, not {seed!r}")

    state = seed
    bits = []
    for _ in range(count):
        bits.append((state >> (order - 1)) & 1)
        feedback = ((state >> (order - 1)) ^ (state >> (order - 2))) & 1
        state = ((state << 1) | feedback) & mask
    return bits


def prbs7(count, seed=SEED_ALL_ONES):
    """Return `count` bits of PRBS7 (x^7 + x^6 + 1), seven seed bits first."""
    return _lfsr(7, count, seed)


def prbs15(count, seed=0x7FFF):
    """Return `count` bits of PRBS15 (x^15 + x^14 + 1), fifteen seed bits first."""
    return _lfsr(15, count, seed)


# ----------------------------------------------------------------------------
# NRZ stimulus
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class NrzStimulus:
    """NRZ sequence at levels -1 and +1 with linear edges.

    Bit k is sent from delay + k/rate to delay + (k+1)/rate. Each edge takes
    `edge` seconds from 0 to 100 % and is centred on the bit boundary, so the
    waveform crosses zero exactly at the boundary. The level `hold` is driven
    before the first bit and the last bit's level is held after the sequence.
    """

    bits: tuple
    rate: float
    delay: float
    edge: float
    hold: float

    def __post_init__(self):
        bits = tuple(self.bits)
        if not bits:
            raise ValueError("the bit sequence is empty")
        if any(isinstance(bit, bool) or bit not in (0, 1) for bit in bits):
            raise ValueError("bits must be the integers 0 and 1")
        object.__setattr__(self, "bits", bits)

        for name in ("rate", "delay", "edge", "hold"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{name} must be a finite number, not {value!r}")
        if self.rate <= 0:
            raise ValueError(f"rate must be positive, not {self.rate!r}")
        if not 0 < self.edge < self.bit_period:
            raise ValueError(f"edge {self.edge:g} s must be positive and shorter "
                             f"than the bit period {self.bit_period:g} s")
        if self.delay < self.edge / 2:
            raise ValueError(f"delay {self.delay:g} s leaves no room for the "
                             f"first half edge ({self.edge / 2:g} s)")
        if not -1 <= self.hold <= 1:
            raise ValueError(f"hold level must lie within -1 to +1, not {self.hold!r}")

    @property
    def bit_period(self):
        return 1.0 / self.rate

    @property
    def end(self):
        return self.bit_start(len(self.bits))

    def bit_start(self, index):
        return self.delay + index * self.bit_period

    def level(self, index):
        return LEVEL[self.bits[index]]

    def breakpoints(self):
        """Return the (time, level) corners of the waveform, time ascending."""
        half = self.edge / 2
        points = [(0.0, float(self.hold))]

        def step(time, before, after):
            if before != after:
                points.append((time - half, before))
                points.append((time + half, after))

        step(self.delay, float(self.hold), self.level(0))
        for index in range(1, len(self.bits)):
            step(self.bit_start(index), self.level(index - 1), self.level(index))
        points.append((self.end, self.level(len(self.bits) - 1)))

        # The first edge may start at t = 0, which would repeat the first time
        unique = [points[0]]
        for point in points[1:]:
            if point[0] > unique[-1][0]:
                unique.append(point)
        return unique

    def pwl_card(self, name, node):
        """Return the SPICE lines of a voltage source from `node` to ground."""
        pairs = [f"{_time_text(time)} {level:g}" for time, level in self.breakpoints()]
        lines = [f"{name} {node} 0 pwl("]
        for first in range(0, len(pairs), PAIRS_PER_LINE):
            lines.append("+ " + "  ".join(pairs[first:first + PAIRS_PER_LINE]))
        lines.append("+ )")
        return "\n".join(lines)


def prbs7_stimulus(count, rate, delay, edge=30e-12, hold=None):
    """Return the NrzStimulus of the first `count` PRBS7 bits."""
    bits = prbs7(count)
    if hold is None:
        hold = LEVEL[bits[0]] if bits else 0.0
    return NrzStimulus(bits=tuple(bits), rate=rate, delay=delay, edge=edge, hold=hold)


def _time_text(time):
    return f"{time:.10g}"


def _rate_text(rate):
    return f"{rate / 1e9:g} Gb/s"


# ----------------------------------------------------------------------------
# Include file
# ----------------------------------------------------------------------------

def include_text(stimulus, name, node, title, command):
    rule = "* " + "=" * 76
    description = f"PRBS7 NRZ source, {len(stimulus.bits)} bits at {_rate_text(stimulus.rate)}"
    return "\n".join([
        rule,
        f"* {title:<25} {description}",
        rule,
        "* Generated by model/prbs.py with the command below. Edit the command, not",
        "* this file.",
        f"*   {command}",
        f"* The first bit starts at {stimulus.delay * 1e9:g} ns. Levels are -1 and +1, and the",
        f"* {stimulus.edge * 1e12:g} ps edges are centred on the bit boundaries. The level before",
        f"* the first bit is {stimulus.hold:g}.",
        "",
        stimulus.pwl_card(name, node),
        "",
    ])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def _parse(argv):
    parser = argparse.ArgumentParser(prog="model/prbs.py",
                                     description="PRBS7 patterns and NRZ PWL sources")
    commands = parser.add_subparsers(dest="command", required=True)

    pwl = commands.add_parser("pwl", help="print an ngspice PWL source")
    pwl.add_argument("--name", required=True, help="source name, e.g. vfast")
    pwl.add_argument("--node", required=True, help="positive node; the other is 0")
    pwl.add_argument("--rate", type=float, required=True, help="bit rate in b/s")
    pwl.add_argument("--bits", type=int, required=True, help="number of PRBS7 bits")
    pwl.add_argument("--edge", type=float, default=30e-12, help="0 to 100 %% edge in s")
    pwl.add_argument("--delay", type=float, required=True, help="start of the first bit in s")
    pwl.add_argument("--hold", type=float, default=None,
                     help="level before the first bit (default: the first bit's level)")
    pwl.add_argument("--output", default=None, help="write to this file instead of stdout")

    bits = commands.add_parser("bits", help="print PRBS7 bits as a 0/1 string")
    bits.add_argument("--bits", type=int, required=True, help="number of bits")

    return parser.parse_args(argv)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    args = _parse(argv)

    try:
        if args.command == "bits":
            print("".join(str(bit) for bit in prbs7(args.bits)))
            return 0

        if args.name[:1].lower() != "v":
            raise ValueError(f"source name {args.name!r} must start with v")
        stimulus = prbs7_stimulus(args.bits, args.rate, args.delay, args.edge, args.hold)
        title = Path(args.output).name if args.output else args.name
        command = "python3 model/prbs.py " + shlex.join(argv)
        text = include_text(stimulus, args.name, args.node, title, command)
    except ValueError as error:
        print(f"prbs.py: {error}", file=sys.stderr)
        return 1

    if args.output:
        Path(args.output).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
