# ============================================================================
# helpers.py                Test helpers: wrdata files and the measure.py command line
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]


def write_wrdata(path, scale_name, scale, columns):
    """Write a file exactly as ngspice wrdata does with the default numdgt."""
    names = [scale_name]
    values = [scale]
    for name, column in columns.items():
        if np.iscomplexobj(column):
            names += [name, name]
            values += [column.real, column.imag]
        else:
            names.append(name)
            values.append(column)
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in zip(*values):
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")


def run_cli(folder, *arguments):
    """Run model/measure.py as a bench's post script would, in `folder`."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "model" / "measure.py"), *arguments],
                          capture_output=True, text=True, cwd=ROOT, env=environment)


def figures(stdout):
    """The `name = value` lines of a run, every line parsed."""
    values = {}
    for line in stdout.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, line
        values[name] = float(number)
    return values
