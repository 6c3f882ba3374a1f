#!/usr/bin/env python3
# ============================================================================
# budget.py   gain, bandwidth and power budget of the chain
# ============================================================================

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devicedata import ROOT, Device, DeviceDataError, load  # noqa: E402

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------

TAIL_VDS        = 0.12      # V, held by the replica
SWING_CLAMP     = 0.55      # V, I_ref * R_ref
WIRE_FF         = 8.0       # fF per node
SAMPLER_FF      = 50.0      # fF per output side
BIAS_MA         = 0.8       # reference, replica and OTA
OFFSET_MA       = 0.3       # offset loop
DUMMY_RATIO     = 0.5       # C_N dummy width over pair width

RPPD_SHEET      = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}    # ohm/sq, kit corners
RPPD_TC1        = 170e-6    # 1/K
NOMINAL_TEMP    = 27.0

GAIN_MIN_DB     = 24.0
FAST_BW_MIN_GHZ = 3.0
LOW_BW_MIN_GHZ  = 1.2
POWER_MAX_MW    = 24.0

DEFAULT_CORNERS = ("typ", "slow_hot", "slow_cold", "fast_cold")
LIMITS_FILE     = ROOT / "signoff" / "remlim.limits.toml"


# ----------------------------------------------------------------------------
# Stage equations
# ----------------------------------------------------------------------------

def parallel(first, second):
    return first * second / (first + second)


def headroom_swing(vdd, vgs):
    return min(SWING_CLAMP, 2.0 * (vdd - vgs - TAIL_VDS))


def stage_gain(gm, r_load, r_out):
    return gm * parallel(r_load, r_out)


def node_contributors_ff(own, following=None):
    """Capacitance at the output of a stage by contributor. own and following
    are dicts of per-um figures with the pair width; no following stage means
    the sampler load. own may carry "extra", a dict of named loads in fF."""
    parts = {
        "own drain": own["cdb"] * own["width"],
        "own 2 C_gd": 2.0 * own["cgd"] * own["width"],
        "own dummy strip": own["cn_strip"] * DUMMY_RATIO * own["width"] * own.get("strip_scale", 1.0),
    }
    if following is None:
        parts["sampler"] = SAMPLER_FF
    else:
        # C_gs here is all gate capacitance that is not to the drain, so
        # C_gs + 2 C_gd is C_gg + C_gd.
        parts["next gate"] = (following["cgg"] + following["cgd"]) * following["width"]
        parts["next dummy gate"] = following["cn_gb"] * DUMMY_RATIO * following["width"]
    parts["wire"] = own.get("wire", WIRE_FF)
    parts.update(own.get("extra", {}))
    return parts


def node_capacitance_ff(own, following=None):
    return sum(node_contributors_ff(own, following).values())


def pole_hz(resistance, capacitance_ff):
    return 1.0 / (2.0 * math.pi * resistance * capacitance_ff * 1e-15)


# ----------------------------------------------------------------------------
# Chain response
# ----------------------------------------------------------------------------

def chain_bandwidth_hz(poles):
    """-3 dB frequency of a product of real one-pole responses, by bisection
    on the log of the magnitude (it lies below the lowest pole)."""
    def excess(frequency):
        return sum(math.log1p((frequency / pole) ** 2) for pole in poles) - math.log(2.0)

    low, high = 0.0, min(poles)
    for _ in range(200):
        middle = 0.5 * (low + high)
        if excess(middle) > 0.0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def equal_stage_bandwidth_hz(pole, stages):
    return pole * math.sqrt(2.0 ** (1.0 / stages) - 1.0)


def geometric_mean(values):
    return math.exp(sum(math.log(value) for value in values) / len(values))


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    res: str

    @property
    def resistor_factor(self):
        return RPPD_SHEET[self.res] / RPPD_SHEET["typ"] * (1.0 + RPPD_TC1 * (self.temp - NOMINAL_TEMP))


def read_corners(path=LIMITS_FILE):
    content = tomllib.loads(Path(path).read_text())
    corners = {}
    for entry in content.get("corner", []):
        corners[entry["name"]] = Corner(entry["name"], float(entry["vdd"]), float(entry["temp"]),
                                        entry.get("res", "typ"))
    if "typ" not in corners:
        raise SystemExit(f"no typ corner in {path}")
    return corners


# ----------------------------------------------------------------------------
# Design and evaluation
# ----------------------------------------------------------------------------

@dataclass
class Design:
    stages: int
    density: float          # uA/um per device at typ, fast mode
    taper: float
    width_first: float      # um per pair device

    @property
    def widths(self):
        return [self.width_first * self.taper ** index for index in range(self.stages)]

    @property
    def tails_ma(self):
        return [2.0 * self.density * width * 1e-3 for width in self.widths]


def design_loads(design, typ_corner, typ_device):
    """Load resistors drawn so that the swing at typ in fast mode is the one
    that headroom and clamp allow at the design density."""
    swing = headroom_swing(typ_corner.vdd, typ_device.at("vgs_sb", design.density))
    return [swing / (tail * 1e-3) for tail in design.tails_ma]


def settle_density(design, loads, corner, device):
    """The replica sets I_tail * R_L to the headroom swing at the density
    that this current gives, so solve for that density."""
    width, resistor = design.widths[0], loads[0]

    def excess(density):
        return 2.0 * density * 1e-6 * width * resistor - headroom_swing(corner.vdd, device.at("vgs_sb", density))

    low, high = device.density_range
    if excess(low) > 0.0 or excess(high) < 0.0:
        raise DeviceDataError(f"{corner.name}: the settled density lies outside the device bench range")
    for _ in range(100):
        middle = 0.5 * (low + high)
        if excess(middle) > 0.0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def evaluate(design, corner, device, typ_corner, typ_device, mode, options=None):
    loads = design_loads(design, typ_corner, typ_device)
    scale = corner.resistor_factor * (2.0 if mode == "low" else 1.0)
    loads = [resistor * scale for resistor in loads]

    density = settle_density(design, loads, corner, device)
    swing = headroom_swing(corner.vdd, device.at("vgs_sb", density))
    figures = {name: device.at(name, density) for name in ("gmid", "gmro", "cgg_ff_um", "cgd_ff_um", "cdb_ff_um")}

    stages = []
    for width, resistor in zip(design.widths, loads):
        tail = 2.0 * density * width * 1e-6
        gm = figures["gmid"] * tail / 2.0
        r_out = figures["gmro"] / gm
        stages.append({
            "width": width, "tail_ma": tail * 1e3, "load": resistor, "gm": gm,
            "gain": stage_gain(gm, resistor, r_out), "r_node": parallel(resistor, r_out),
            "cgg": figures["cgg_ff_um"], "cgd": figures["cgd_ff_um"], "cdb": figures["cdb_ff_um"],
            "cn_strip": device.scalar("cn_strip_ff_um"), "cn_gb": device.scalar("cn_gb_ff_um"),
        })

    options = options or {}
    for index, stage in enumerate(stages):
        stage["strip_scale"] = options.get("strip_scale", 1.0)
        stage["wire"] = options.get("wire_ff", WIRE_FF)
        if index == 0 and "correction_ff" in options:
            stage["extra"] = {"correction": options["correction_ff"]}

    for index, stage in enumerate(stages):
        following = stages[index + 1] if index + 1 < len(stages) else None
        stage["parts_ff"] = node_contributors_ff(stage, following)
        stage["c_node_ff"] = node_capacitance_ff(stage, following)
        stage["pole_hz"] = pole_hz(stage["r_node"], stage["c_node_ff"])

    poles = [stage["pole_hz"] for stage in stages]
    gain = math.prod(stage["gain"] for stage in stages)
    current_ma = sum(stage["tail_ma"] for stage in stages) + BIAS_MA + OFFSET_MA
    return {
        "mode": mode, "density": density, "swing": swing, "stages": stages,
        "gain_db": 20.0 * math.log10(gain),
        "bandwidth_hz": chain_bandwidth_hz(poles),
        "equal_stage_hz": equal_stage_bandwidth_hz(geometric_mean(poles), len(poles)),
        "power_mw": corner.vdd * current_ma,
    }


def evaluate_corners(design, corners, devices, all_corners):
    results = {}
    for name in corners:
        results[name] = {mode: evaluate(design, all_corners[name], devices[name],
                                        all_corners["typ"], devices["typ"], mode)
                         for mode in ("fast", "low")}
    return results


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def print_corner(name, corner, result):
    fast, low = result["fast"], result["low"]
    print(f"{name}  (vdd {corner.vdd:.2f} V, {corner.temp:+.0f} C, rppd {corner.res})")
    print(f"  {'node':>4}  {'W um':>6}  {'I mA':>5}  {'R_L ohm':>7}  {'C fF':>6}  "
          f"{'A fast':>6}  {'f_p GHz':>7}  {'A low':>6}  {'f_p GHz':>7}")
    for index, (stage, slow) in enumerate(zip(fast["stages"], low["stages"]), start=1):
        print(f"  {index:>4}  {stage['width']:>6.2f}  {stage['tail_ma']:>5.2f}  {stage['load']:>7.0f}  "
              f"{stage['c_node_ff']:>6.1f}  {stage['gain']:>6.3f}  {stage['pole_hz'] / 1e9:>7.2f}  "
              f"{slow['gain']:>6.3f}  {slow['pole_hz'] / 1e9:>7.2f}")
    print(f"  {'mode':<5}  {'uA/um':>6}  {'V_sw V':>6}  {'gain dB':>7}  {'f_3dB GHz':>9}  "
          f"{'equal-stage GHz':>15}  {'power mW':>8}")
    for entry in (fast, low):
        print(f"  {entry['mode']:<5}  {entry['density']:>6.1f}  {entry['swing']:>6.3f}  "
              f"{entry['gain_db']:>7.2f}  {entry['bandwidth_hz'] / 1e9:>9.2f}  "
              f"{entry['equal_stage_hz'] / 1e9:>15.2f}  {entry['power_mw']:>8.2f}")
    print()


def margins(results):
    worst_gain = min(result["fast"]["gain_db"] for result in results.values())
    worst_fast = min(result["fast"]["bandwidth_hz"] for result in results.values()) / 1e9
    worst_low = min(result["low"]["bandwidth_hz"] for result in results.values()) / 1e9
    return worst_gain, worst_fast, worst_low


# ----------------------------------------------------------------------------
# Bandwidth levers
# ----------------------------------------------------------------------------

CORRECTION_UM = 32.0        # correction pair width on the input stage's output
CASCODE_UM    = 8.0         # correction cascode width
CORRECTION_DENSITY = 15.0   # uA/um, near weak inversion


def correction_load_ff(device, width):
    return (device.at("cdb_ff_um", CORRECTION_DENSITY) + device.at("cgd_ff_um", CORRECTION_DENSITY)) * width


def lever_options(device):
    """The first cut and each lever on its own, as (name, tail V_DS,
    density, evaluate options). The device bench's dummy strip is one
    contacted strip per dummy finger, as drawn in the opposite drain; the
    first cut's schematic gave the dummy half of that."""
    first_cut = {"strip_scale": 0.5, "correction_ff": correction_load_ff(device, CORRECTION_UM)}
    drawn = dict(first_cut, strip_scale=1.0)
    cascode = dict(drawn, correction_ff=correction_load_ff(device, CASCODE_UM))
    return [
        ("first cut (schematic dummy strip, direct correction)", 0.12, 50.0, first_cut),
        ("A: dummy strip as drawn", 0.12, 50.0, drawn),
        ("A+B: correction through an 8 um cascode", 0.12, 50.0, cascode),
        ("A+B+C: tail V_DS 0.08 V, loads 9 % lower", 0.08, 55.0, cascode),
        ("wire at 4 fF a node (A+B+C)", 0.08, 55.0, dict(cascode, wire_ff=4.0)),
    ]


def price_levers(devices, all_corners, corners):
    global TAIL_VDS
    kept = TAIL_VDS
    try:
        for name in corners:
            corner, device = all_corners[name], devices[name]
            levers = lever_options(device)

            TAIL_VDS = levers[0][1]
            base = evaluate(Design(6, levers[0][2], 1.0, 24.0), corner, device,
                            all_corners["typ"], devices["typ"], "fast", levers[0][3])
            print(f"{name}: node capacitance of the first cut, fast mode, fF by contributor")
            labels = list(dict.fromkeys(label for stage in base["stages"] for label in stage["parts_ff"]))
            print("  " + f"{'node':>4}  " + "  ".join(f"{label:>15}" for label in labels) + f"  {'total':>6}")
            for index, stage in enumerate(base["stages"], start=1):
                cells = "  ".join(f"{stage['parts_ff'].get(label, 0.0):>15.1f}" for label in labels)
                print(f"  {index:>4}  {cells}  {stage['c_node_ff']:>6.1f}")

            print(f"{name}: each lever, fast mode")
            for label, tail_vds, density, options in levers:
                TAIL_VDS = tail_vds
                result = evaluate(Design(6, density, 1.0, 24.0), corner, device,
                                  all_corners["typ"], devices["typ"], "fast", options)
                print(f"  {label:<52}  {result['gain_db']:>6.2f} dB  {result['bandwidth_hz'] / 1e9:>5.2f} GHz")
            print()
    finally:
        TAIL_VDS = kept


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def search(devices, all_corners, corners, gain_margin_db, bandwidth_margin, count):
    slow = [name for name in corners if name.startswith("slow")]
    if "typ" not in corners or not slow:
        raise SystemExit("the search needs typ and at least one slow corner")

    candidates = []
    for stages in range(5, 10):
        for density in range(30, 71, 2):
            for taper in (1.0, 1.1, 1.2, 1.3):
                for width_first in (6, 8, 10, 12, 16, 20, 24, 28):
                    design = Design(stages, density, taper, width_first)
                    try:
                        results = evaluate_corners(design, corners, devices, all_corners)
                    except DeviceDataError:
                        continue
                    power = results["typ"]["fast"]["power_mw"]
                    gain, fast, low = margins({name: results[name] for name in slow})
                    if power > POWER_MAX_MW or gain < GAIN_MIN_DB + gain_margin_db:
                        continue
                    score = min(fast / FAST_BW_MIN_GHZ, low / LOW_BW_MIN_GHZ)
                    candidates.append((score, design, gain, fast, low, power))

    candidates.sort(key=lambda entry: -entry[0])
    print(f"designs with slow-corner gain >= {GAIN_MIN_DB + gain_margin_db:.1f} dB and typ power "
          f"<= {POWER_MAX_MW:.0f} mW, best bandwidth margin first")
    print(f"  {'n':>2}  {'uA/um':>5}  {'taper':>5}  {'W1 um':>5}  {'gain dB':>7}  "
          f"{'fast GHz':>8}  {'low GHz':>7}  {'typ mW':>6}  {'meets':>5}")
    for score, design, gain, fast, low, power in candidates[:count]:
        meets = fast >= FAST_BW_MIN_GHZ * (1 + bandwidth_margin) and low >= LOW_BW_MIN_GHZ * (1 + bandwidth_margin)
        print(f"  {design.stages:>2}  {design.density:>5.0f}  {design.taper:>5.1f}  {design.width_first:>5.1f}  "
              f"{gain:>7.2f}  {fast:>8.2f}  {low:>7.2f}  {power:>6.2f}  {'yes' if meets else 'no':>5}")
    return candidates


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="REMLIM stage chain budget from the device bench")
    parser.add_argument("--stages", type=int, default=6)
    parser.add_argument("--density", type=float, default=50.0, help="uA/um per device at typ, fast mode")
    parser.add_argument("--taper", type=float, default=1.0)
    size = parser.add_mutually_exclusive_group()
    size.add_argument("--width-first", type=float, help="um per device of the first pair")
    size.add_argument("--tail-first", type=float, help="mA in the first tail at typ, fast mode")
    parser.add_argument("--corners", nargs="+", default=list(DEFAULT_CORNERS))
    parser.add_argument("--cached", help="JSON of device figures under build/, read or written")
    parser.add_argument("--search", action="store_true", help="scan n, density, taper and width")
    parser.add_argument("--levers", action="store_true", help="price each bandwidth lever by node")
    parser.add_argument("--gain-margin-db", type=float, default=1.0)
    parser.add_argument("--bandwidth-margin", type=float, default=0.1)
    args = parser.parse_args(argv)

    if args.stages < 1 or args.density <= 0 or args.taper <= 0:
        parser.error("stages, density and taper must be positive")
    if args.width_first is not None:
        width_first = args.width_first
    elif args.tail_first is not None:
        width_first = args.tail_first * 1e3 / (2.0 * args.density)
    else:
        width_first = 24.0
    if width_first <= 0:
        parser.error("the first pair must have a positive width")

    all_corners = read_corners()
    unknown = [name for name in args.corners if name not in all_corners]
    if unknown:
        parser.error(f"unknown corners: {' '.join(unknown)}")

    needed = list(dict.fromkeys(["typ", *args.corners]))
    try:
        devices = {name: Device(table) for name, table in load(needed, args.cached).items()}
        if args.levers:
            price_levers(devices, all_corners, args.corners)
            return 0
        if args.search:
            search(devices, all_corners, args.corners, args.gain_margin_db, args.bandwidth_margin, 15)
            return 0

        design = Design(args.stages, args.density, args.taper, width_first)
        results = evaluate_corners(design, args.corners, devices, all_corners)
    except DeviceDataError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1

    print(f"{design.stages} stages, {design.density:g} uA/um at typ, taper {design.taper:g}, "
          f"first pair {design.width_first:.2f} um, schematic device data\n")
    for name in args.corners:
        print_corner(name, all_corners[name], results[name])

    gain, fast, low = margins(results)
    print(f"worst over these corners: gain {gain:.2f} dB, fast {fast:.2f} GHz, low power {low:.2f} GHz")
    if "typ" in results:
        print(f"typ fast-mode power {results['typ']['fast']['power_mw']:.2f} mW")
    return 0


if __name__ == "__main__":
    sys.exit(main())
