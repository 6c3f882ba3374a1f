#!/usr/bin/env python3
# ============================================================================
# front_cn.py               C_N and C_gd of the front end stages
# ============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

FREQUENCY = 100e6
OPTIONS   = "reltol=1e-4 method=gear"

# The bench around the front stays schematic.
AROUND = ["remlim_bias", "remlim_replica", "remlim_gain"]

# Every stage node and both bias nets are held at AC ground through 1 F and a
# 0 V probe, and one drain node at a time is driven with 1 V through its own
# probe. A capacitance is then the imaginary part of a gate probe's current
# over omega. It is read at the gate because that charge is what loads the
# previous stage. Driving the gate instead reads the on device's C_dg, whose
# transcapacitance the input never sees, and a free vtail lets the next
# stage's swing reach the correction tails. The front's inner nets become
# ports so that the probes can reach them.
HELD  = ["inp", "inn", "in_p", "in_n", "itail", "gtail", "s1p", "s1n", "vtail", "nbias"]
INNER = ["in_p", "in_n", "itail", "gtail"]

# driven gate, drain across C_gd, drain across C_N
STAGES = {
    "input": [("inp", "in_n", "in_p"), ("inn", "in_p", "in_n")],
    "gain1": [("in_p", "s1n", "s1p"), ("in_n", "s1p", "s1n")],
}

DECK = """front_cn: gate-to-drain capacitance of the front end stages
.include {header}
.include {netlist}
{around}
.option {options}

vdd  vdd  0 {vdd}
vfst fast 0 {vdd}

xbias vdd 0 vtail nbias rout rtail gtail vtin remlim_bias
xrep  vdd 0 vtail fast quarter rout rtail remlim_replica

vcor  cor  0    0.70
xrcp  cor  corp 0 rppd w=0.5u l=38u
xrcn  cor  corn 0 rppd w=0.5u l=38u
xccp  corp 0    cap_cmim w=41u l=41u
xccn  corn 0    cap_cmim w=41u l=41u

vcm  cm   0  {input_cm}
rsp  cm   inp 50
rsn  cm   inn 50

xdut  vdd 0 inp inn s1p s1n corp corn vtail vtin gtail nbias fast quarter {inner} remlim_front
xnext vdd 0 s1p s1n s2p s2n vtail fast quarter remlim_gain w=24

{holds}

.control
set num_threads=1
op
print v(vtail)
{runs}
.endc
.end
"""


def exposed(text):
    """The netlist with the front's inner nets added to its port list."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if re.match(r"\s*\.subckt\s+remlim_front\b", line, re.I):
            end = index
            while end + 1 < len(lines) and lines[end + 1].lstrip().startswith("+"):
                end += 1
            ports = " ".join(part.lstrip("+ ") for part in lines[index:end + 1]).split()[2:]
            if taken := sorted(set(INNER) & set(ports)):
                raise ValueError(f"remlim_front already has the port {', '.join(taken)}")
            lines[end] += " " + " ".join(INNER)
            return "\n".join(lines) + "\n"
    raise ValueError("the netlist has no remlim_front subcircuit")


def deck(header, netlist, root, vdd):
    holds = "\n".join(f"c_{node} {node} p_{node} 1\nv_{node} p_{node} 0 dc 0 ac 0" for node in HELD)
    omega = 2 * math.pi * FREQUENCY
    runs = []
    for pairs in STAGES.values():
        for drain in sorted({node for _, direct, cross in pairs for node in (direct, cross)}):
            runs.append(f"alter @v_{drain}[acmag] = 1")
            runs.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
            for gate, direct, cross in pairs:
                kind = "direct" if drain == direct else "cross"
                runs.append(f"let c_{kind}_{gate} = imag(i(v_{gate}))/{omega:.6e}")
                runs.append(f"print c_{kind}_{gate}")
            runs.append(f"alter @v_{drain}[acmag] = 0")
    around = "\n".join(f".include {root / 'cells' / (name + '.spice')}" for name in AROUND)
    return DECK.format(header=header, netlist=netlist, around=around, options=OPTIONS, vdd=vdd,
                       input_cm=f"{vdd - 0.1:g}", inner=" ".join(INNER), holds=holds, runs="\n".join(runs))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = folder / "front_cn_cells.spice"
    try:
        netlist.write_text(exposed(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))
    except ValueError as error:
        print(f"front_cn.py: {error}", file=sys.stderr)
        return 1
    path = folder / "front_cn.sp"
    path.write_text(deck(os.environ["SIGNOFF_HEADER"], netlist, Path.cwd(), vdd))

    run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "front_cn.log").write_text(log)
    found = dict(re.findall(r"^(c_\w+)\s*=\s*(\S+)", run.stdout, re.M))
    wanted = [f"c_{kind}_{gate}" for pairs in STAGES.values() for gate, _, _ in pairs for kind in ("direct", "cross")]
    if run.returncode or re.search(r"^Error", log, re.M) or any(name not in found for name in wanted):
        print(f"front_cn.py: the simulation failed or measured nothing, see {folder / 'front_cn.log'}", file=sys.stderr)
        return 1

    for stage, pairs in STAGES.items():
        direct = sum(float(found[f"c_direct_{gate}"]) for gate, _, _ in pairs) / len(pairs)
        cross = sum(float(found[f"c_cross_{gate}"]) for gate, _, _ in pairs) / len(pairs)
        if direct <= 0 or cross <= 0:
            print(f"front_cn.py: a {stage} stage capacitance is not positive", file=sys.stderr)
            return 1
        print(f"cgd_{stage}_ff = {direct * 1e15:.3f}")
        print(f"cn_{stage}_ff = {cross * 1e15:.3f}")
        print(f"ratio_{stage} = {cross / direct:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
