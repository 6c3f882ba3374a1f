#!/usr/bin/env python3
# ============================================================================
# dummy_junctions.py        extracted front with drawn dummy junctions
# ============================================================================

# Magic writes a device whose drain and source are one net with a single
# terminal area: the first such device on a net gets the whole net's diffusion
# and metal as its source junction, every later one as=0, which makes the
# kit's model recompute both junctions from its own defaults. Each C_N dummy
# is drawn as one gate finger splitting a contacted drain strip, so its two
# sides are alike: this script gives the source side the drain side's figures,
# which Magic extracts correctly, and leaves every other line alone.

import argparse
import re
import sys
from pathlib import Path

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.IGNORECASE)


def parameter(text, name):
    match = re.search(rf"\b{name}=(\S+)", text)
    if match is None:
        raise ValueError(f"no {name}= in: {text}")
    return match.group(1)


def mend(netlist):
    lines, mended = [], 0
    for line in netlist.splitlines():
        match = DEVICE.match(line)
        if match and match.group(2) == match.group(4):
            rest = match.group(7)
            rest = re.sub(r"\bas=\S+", "as=" + parameter(rest, "ad"), rest)
            rest = re.sub(r"\bps=\S+", "ps=" + parameter(rest, "pd"), rest)
            line = " ".join(match.group(index) for index in range(1, 7)) + " " + rest
            mended += 1
        lines.append(line)
    return "\n".join(lines) + "\n", mended


def main(argv=None):
    parser = argparse.ArgumentParser(description="give tied-diffusion devices their drawn junctions")
    parser.add_argument("netlist", help="Magic's extracted netlist")
    parser.add_argument("out", help="netlist to write")
    parser.add_argument("--expect", type=int, required=True, help="number of tied-diffusion devices drawn")
    args = parser.parse_args(argv)

    text, mended = mend(Path(args.netlist).read_text())
    if mended != args.expect:
        print(f"dummy_junctions: {mended} tied-diffusion devices in {args.netlist}, {args.expect} drawn",
              file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"dummy_junctions: {mended} devices mended, written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
