#!/usr/bin/env python3
# ============================================================================
# ctrl_sim.py               Icarus benches of remlim_ctrl
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL  = ROOT / "rtl" / "remlim_ctrl.sv"

COMPILE_SECONDS = 120
RUN_SECONDS     = 600

# bench (also its top module) and its figure
BENCHES = [
    ("remlim_ctrl_tb",       "failures"),
    ("remlim_ctrl_reset_tb", "reset_unknowns"),
]


class BenchError(Exception):
    pass


def run(command, folder, seconds, log):
    """Run one tool, keep its output in `log`, and return its stdout."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=seconds)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran out of its {seconds} s, see {log}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def figure(output, name):
    """The one `name = N` line of a bench, N a whole number."""
    lines = [line for line in output.splitlines() if line.startswith(f"{name} ")]
    if len(lines) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(lines)}")
    found = re.fullmatch(rf"{name} = (\d+)", lines[0].strip())
    if not found:
        raise BenchError(f"unreadable figure line: {lines[0]!r}")
    return int(found.group(1))


def simulate(bench, folder, sources):
    """Compile one bench with the RTL, run it, and return its output."""
    image = folder / f"{bench}.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-s", bench, "-o", str(image), *map(str, sources)],
        folder, COMPILE_SECONDS, folder / f"{bench}.compile.log")
    if not image.is_file():
        raise BenchError(f"iverilog wrote no {image.name}")
    return run(["vvp", "-n", str(image)], folder, RUN_SECONDS, folder / f"{bench}.log")


def main(argv):
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    elif len(argv) > 1:
        folder = Path(argv[1])
    else:
        folder = Path.cwd()
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Every figure is held back until both benches have given theirs.
    figures = []
    try:
        for bench, name in BENCHES:
            output = simulate(bench, folder, [ROOT / "tb" / f"{bench}.sv", RTL])
            figures.append((name, figure(output, name)))
            if figures[-1][1]:
                print(f"ctrl_sim.py: {bench} counted {figures[-1][1]}, see {folder / bench}.log", file=sys.stderr)
    except BenchError as error:
        print(f"ctrl_sim.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
