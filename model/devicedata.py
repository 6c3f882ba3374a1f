# ============================================================================
# devicedata.py   sg13_lv device figures from the device bench
# ============================================================================

import hashlib
import json
import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/remlim.toml"
BENCH = "device"
DECK = ROOT / "benches" / "device.sp"

DENSITIES = (5, 7, 10, 15, 20, 30, 45, 60, 90, 120, 200)
PER_DENSITY = ("vgs", "vgs_sb", "gmid", "ft_ghz", "gmro",
               "cgg_ff_um", "cgd_ff_um", "cdb_ff_um")
SCALARS = ("cn_ff_um", "cn_gb_ff_um", "cn_strip_ff_um", "op_density_error_pct")

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")


class DeviceDataError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def _number(figures, name):
    if name not in figures:
        raise DeviceDataError(f"figure {name} missing from the device bench")
    try:
        value = float(figures[name])
    except ValueError:
        raise DeviceDataError(f"figure {name} is not a number: {figures[name]!r}") from None
    if not math.isfinite(value):
        raise DeviceDataError(f"figure {name} is not finite: {figures[name]!r}")
    return value


def table_from_figures(figures):
    table = {"density": list(DENSITIES)}
    for name in PER_DENSITY:
        table[name] = [_number(figures, f"{name}_{density}") for density in DENSITIES]
    for name in SCALARS:
        table[name] = _number(figures, name)

    # The bench prints a number here only when every point converged within 1%.
    if table["op_density_error_pct"] > 1.0:
        raise DeviceDataError("device bench operating points missed their densities")
    return table


# ----------------------------------------------------------------------------
# Running the bench
# ----------------------------------------------------------------------------

def run_bench(corner, root=ROOT):
    out = Path("build") / "budget" / f"device_{corner}"
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--out", str(out), "-j", "1"]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    if result.returncode != 0:
        raise DeviceDataError(
            f"{' '.join(command)} exited with {result.returncode}\n{result.stdout}{result.stderr}")

    logs = sorted((root / out).glob(f"**/{BENCH}/{corner}/run.log"))
    if len(logs) != 1:
        raise DeviceDataError(f"expected one run.log for {corner} under {root / out}, found {len(logs)}")
    return table_from_figures(parse_figures(logs[0].read_text()))


def deck_digest():
    return hashlib.sha256(DECK.read_bytes()).hexdigest()


def load(corners, cached=None, root=ROOT):
    # The cache is keyed on the deck's digest, so an edited bench reruns.
    digest = deck_digest()
    stored = {}
    if cached is not None and Path(cached).exists():
        content = json.loads(Path(cached).read_text())
        if content.get("deck_sha256") == digest:
            stored = content.get("corners", {})

    tables = {}
    for corner in corners:
        if corner in stored:
            tables[corner] = stored[corner]
        else:
            tables[corner] = run_bench(corner, root)

    if cached is not None:
        stored.update(tables)
        Path(cached).parent.mkdir(parents=True, exist_ok=True)
        Path(cached).write_text(json.dumps({"deck_sha256": digest, "corners": stored}, indent=1))
    return tables


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

class Device:
    def __init__(self, table):
        self.table = table
        self.log_density = [math.log(value) for value in table["density"]]

    @property
    def density_range(self):
        return self.table["density"][0], self.table["density"][-1]

    def at(self, name, density):
        low, high = self.density_range
        if not low <= density <= high:
            raise DeviceDataError(
                f"{density:.3g} uA/um is outside the device bench range {low} to {high} uA/um")
        x = math.log(density)
        values = self.table[name]
        for index in range(1, len(self.log_density)):
            if x <= self.log_density[index]:
                x0, x1 = self.log_density[index - 1], self.log_density[index]
                y0, y1 = values[index - 1], values[index]
                return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
        return values[-1]

    def scalar(self, name):
        return self.table[name]
