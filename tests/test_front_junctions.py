# ============================================================================
# test_front_junctions.py   Mended front junctions against the drawn strips
# ============================================================================

import re
import tomllib
from collections import defaultdict
from pathlib import Path

import pytest

ROOT       = Path(__file__).resolve().parents[1]
CELL       = "remlim_front"
SCHEMATIC  = ROOT / "cells" / f"{CELL}.spice"
CONFIG     = ROOT / "signoff" / "remlim.toml"
TOLERANCE  = 0.05

MOS_MODEL  = re.compile(r"sg13_\w*[np]mos$", re.IGNORECASE)
NUMBER     = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*")
SCALE      = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
              "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------


def spice_number(text):
    match = NUMBER.fullmatch(text.lower())
    if match is None:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def element(number, line):
    """Nodes and junction figures of one element line; junction is None for
    every element but a MOS."""
    tokens = line.split()
    kind = tokens[0][0].upper()
    positional = [token for token in tokens[1:] if "=" not in token]
    if any("=" in token for token in tokens[1:len(positional) + 1]):
        raise ValueError(f"line {number}: parameter before a node: {line}")
    parameters = {}
    for token in tokens[len(positional) + 1:]:
        name, _, value = token.partition("=")
        if not name or not value:
            raise ValueError(f"line {number}: unreadable parameter {token}")
        parameters[name.lower()] = value

    if kind in "CRLD":
        if len(positional) != 3:
            raise ValueError(f"line {number}: unreadable element: {line}")
        if kind in "CRL":
            spice_number(positional[2])
        return positional[:2], None
    if kind not in "XM" or len(positional) < 2:
        raise ValueError(f"line {number}: unreadable element: {line}")

    nodes, model = positional[:-1], positional[-1]
    if not MOS_MODEL.match(model):
        return nodes, None
    if len(nodes) != 4:
        raise ValueError(f"line {number}: a MOS needs drain, gate, source and bulk: {line}")
    missing = [name for name in ("ad", "as") if name not in parameters]
    if missing:
        raise ValueError(f"line {number}: MOS without {', '.join(missing)}: {line}")
    try:
        multiplier = spice_number(parameters.get("m", "1"))
        junction = {"drain": nodes[0], "source": nodes[2],
                    "ad": spice_number(parameters["ad"]) * multiplier,
                    "as": spice_number(parameters["as"]) * multiplier}
    except ValueError as error:
        raise ValueError(f"line {number}: {error}") from None
    return nodes, junction


def read_cell(text, cell):
    """Ports, nets and the junction area on each net of one subcircuit."""
    ports, nets, area, devices = None, set(), defaultdict(float), 0
    for number, line in logical_lines(text):
        tokens = line.split()
        directive = tokens[0].lower()
        if directive == ".subckt" and len(tokens) > 1 and tokens[1] == cell:
            if ports is not None:
                raise ValueError(f"line {number}: {cell} defined twice")
            ports = tokens[2:]
            nets.update(ports)
            inside = True
        elif ports is not None and inside:
            if directive.startswith(".ends"):
                inside = False
                continue
            if directive.startswith("."):
                raise ValueError(f"line {number}: unexpected directive in {cell}: {line}")
            nodes, junction = element(number, line)
            nets.update(nodes)
            if junction is not None:
                area[junction["drain"]] += junction["ad"]
                area[junction["source"]] += junction["as"]
                devices += 1
        elif not directive.startswith("."):
            raise ValueError(f"line {number}: element outside {cell}: {line}")

    if ports is None:
        raise ValueError(f"no subcircuit {cell}")
    if inside:
        raise ValueError(f"{cell} has no .ends")
    if devices == 0:
        raise ValueError(f"{cell} holds no MOS")
    return {"ports": ports, "nets": nets, "area": dict(area)}


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------


def net_names(schematic, extracted):
    """Schematic net to extracted net. signoff writes the flat netlist in the
    schematic's port order and keeps its inner net names, so ports are
    paired by position and inner nets by name."""
    if len(schematic["ports"]) != len(extracted["ports"]):
        raise ValueError(f"{len(extracted['ports'])} ports extracted, "
                         f"{len(schematic['ports'])} in the schematic")
    names = {net: net for net in schematic["nets"]}
    names.update(zip(schematic["ports"], extracted["ports"]))
    return names


def junction_errors(schematic, extracted, tolerance=TOLERANCE):
    names = net_names(schematic, extracted)
    errors = []
    for net, drawn in sorted(schematic["area"].items()):
        if drawn <= 0:
            continue
        name = names[net]
        if name not in extracted["nets"]:
            errors.append(f"{net}: no such net in the extraction")
            continue
        area = extracted["area"].get(name, 0.0)
        if abs(area - drawn) > tolerance * drawn:
            errors.append(f"{net}: {area * 1e12:.3f} um2 extracted, {drawn * 1e12:.3f} um2 drawn "
                          f"({(area / drawn - 1) * 100:+.1f} %)")

    carried = {names[net] for net, drawn in schematic["area"].items() if drawn > 0}
    for name, area in sorted(extracted["area"].items()):
        if area > 0 and name not in carried:
            errors.append(f"{name}: {area * 1e12:.3f} um2 extracted, none drawn")
    return errors


def mended_netlist():
    config = tomllib.loads(CONFIG.read_text())
    paths = [entry["extracted"] for entry in config.get("cell", [])
             if entry.get("name") == CELL and "extracted" in entry]
    assert len(paths) == 1, f"{CONFIG.name} names no extracted netlist of {CELL}"
    return ROOT / paths[0]


# ----------------------------------------------------------------------------
# The drawn front
# ----------------------------------------------------------------------------


def test_mended_front_carries_the_drawn_junctions():
    schematic = read_cell(SCHEMATIC.read_text(), CELL)
    extracted = read_cell(mended_netlist().read_text(), CELL)
    assert schematic["area"], "the schematic gives no junction"
    errors = junction_errors(schematic, extracted)
    assert not errors, "\n".join(errors)


# ----------------------------------------------------------------------------
# Small cases
# ----------------------------------------------------------------------------

DRAWN = """* two-stage cell
.subckt pair vdd vss inp out
x1 out inp tail vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=2p as=3p pd=9u ps=14u
x2 out inp out  vss sg13_lv_nmos w=4u l=0.13u ad=1p as=1p pd=5u ps=5u
x3 tail vdd vss vss sg13_lv_nmos w=8u l=0.26u ad=2p as=2p
+ pd=9u ps=9u
xr out vdd vss rppd w=2u l=1u
.ends pair
"""

EXTRACTED = """* pair, extracted
.subckt pair vdd vss inp out
X0 out inp tail vss sg13_lv_nmos ad=1p pd=4.5u as=1.5p ps=7u w=4u l=0.13u
X1 tail inp out vss sg13_lv_nmos ad=1.5p pd=7u as=1p ps=4.5u w=4u l=0.13u
X2 out inp out vss sg13_lv_nmos ad=0.5p pd=2.5u as=0.5p ps=2.5u w=2u l=0.13u
X3 out inp out vss sg13_lv_nmos ad=0.5p pd=2.5u as=0.5p ps=2.5u w=2u l=0.13u
X4 tail vdd vss vss sg13_lv_nmos ad=2p pd=9u as=2p ps=9u w=8u l=0.26u
X5 out vdd vss rppd l=1u w=2u b=0
C0 out vss 1.5f
.ends
"""


def cell(text):
    return read_cell(text, "pair")


def test_tied_device_counts_both_sides_on_its_net():
    drawn = cell(DRAWN)
    assert drawn["area"]["out"] == pytest.approx(4e-12)
    assert drawn["area"]["tail"] == pytest.approx(5e-12)
    assert drawn["area"]["vss"] == pytest.approx(2e-12)


def test_matching_cells_give_no_error():
    assert junction_errors(cell(DRAWN), cell(EXTRACTED)) == []


def test_spice_suffixes():
    assert spice_number("0.26648m") == pytest.approx(266.48e-6)
    assert spice_number("4.608p") == pytest.approx(4.608e-12)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("2.5e-12") == pytest.approx(2.5e-12)
    assert spice_number("0") == 0.0
    with pytest.raises(ValueError):
        spice_number("p4")


def test_multiplier_scales_the_junction():
    text = DRAWN.replace("ad=1p as=1p", "ad=1p as=1p m=2")
    assert cell(text)["area"]["out"] == pytest.approx(6e-12)


def test_ports_are_paired_by_position():
    text = EXTRACTED.replace("vdd vss inp out\n", "vdd vss inp y\n").replace(" out ", " y ")
    assert junction_errors(cell(DRAWN), cell(text)) == []


def test_area_within_tolerance_passes():
    text = EXTRACTED.replace("X4 tail vdd vss vss sg13_lv_nmos ad=2p", "X4 tail vdd vss vss sg13_lv_nmos ad=2.2p")
    assert junction_errors(cell(DRAWN), cell(text)) == []


def test_area_off_by_more_than_tolerance_fails_with_figures():
    text = EXTRACTED.replace("ad=0.5p pd=2.5u as=0.5p", "ad=0.5p pd=2.5u as=0", 1)
    errors = junction_errors(cell(DRAWN), cell(text))
    assert errors == ["out: 3.500 um2 extracted, 4.000 um2 drawn (-12.5 %)"]


def test_missing_net_fails():
    text = EXTRACTED.replace(" tail ", " tail2 ")
    errors = junction_errors(cell(DRAWN), cell(text))
    assert "tail: no such net in the extraction" in errors
    assert any(error.startswith("tail2:") and "none drawn" in error for error in errors)


def test_junction_where_none_is_drawn_fails():
    text = EXTRACTED.replace("X5 out vdd vss rppd l=1u w=2u b=0",
                             "X5 vdd inp vdd vdd sg13_lv_pmos ad=1p as=1p w=2u l=0.13u")
    assert junction_errors(cell(DRAWN), cell(text)) == ["vdd: 2.000 um2 extracted, none drawn"]


def test_port_count_mismatch_fails():
    with pytest.raises(ValueError, match="ports"):
        junction_errors(cell(DRAWN), cell(EXTRACTED.replace("inp out\n", "inp out extra\n", 1)))


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit"),
    ("* pair, extracted\n.subckt pair vdd vss inp out\nC0 out vss 1.5f\n.ends\n", "no MOS"),
    (EXTRACTED.replace(".ends\n", ""), "no .ends"),
    (EXTRACTED.replace("X2 out inp out vss", "X2 out inp out vss ad=0.5p vss"), "parameter before"),
    (EXTRACTED.replace("C0 out vss 1.5f", "C0 out vss 1.5.f"), "not a number"),
    (EXTRACTED.replace("C0 out vss 1.5f", "V0 out vss 1"), "unreadable element"),
    (EXTRACTED.replace("as=1.5p", "as=1,5p"), "not a number"),
    (EXTRACTED.replace("as=1.5p", "as="), "unreadable parameter"),
    (EXTRACTED.replace("ad=2p pd=9u as=2p", "pd=9u as=2p"), "without ad"),
    (EXTRACTED.replace("X4 tail vdd vss vss", "X4 tail vdd vss"), "drain, gate, source and bulk"),
    (EXTRACTED.replace("C0 out vss 1.5f", "C0 out vss 1.5f\n.include other.spice"), "unexpected directive"),
    (EXTRACTED + "R9 a b 1k\n", "outside pair"),
    ("+ vdd vss\n" + EXTRACTED, "continuation"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(ValueError, match=message):
        cell(text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_cell((tmp_path / "none.spice").read_text(), "pair")
