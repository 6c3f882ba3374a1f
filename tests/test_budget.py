# ============================================================================
# test_budget.py   budget equations and device figure parsing
# ============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import budget  # noqa: E402
from devicedata import (DENSITIES, PER_DENSITY, SCALARS, Device,  # noqa: E402
                        DeviceDataError, parse_figures, table_from_figures)


def flat_table(**overrides):
    values = {"vgs": 0.65, "vgs_sb": 0.6, "gmid": 8.0, "ft_ghz": 40.0, "gmro": 20.0,
              "cgg_ff_um": 1.3, "cgd_ff_um": 0.5, "cdb_ff_um": 0.2}
    values.update(overrides)
    table = {"density": list(DENSITIES)}
    for name in PER_DENSITY:
        table[name] = [values[name]] * len(DENSITIES)
    table.update({"cn_ff_um": 1.0, "cn_gb_ff_um": 0.1, "cn_strip_ff_um": 0.3,
                  "op_density_error_pct": 0.01})
    return table


def bench_text(skip=None, replace=None):
    lines = ["Circuit: device bench", "Doing analysis at TEMP = 27.000000"]
    for density in DENSITIES:
        for name in PER_DENSITY:
            lines.append(f"{name}_{density} = {0.5 + density / 1000:.4f}")
    for name in SCALARS:
        lines.append(f"{name} = 0.2")
    if skip:
        lines = [line for line in lines if not line.startswith(f"{skip} =")]
    if replace:
        name, text = replace
        lines = [f"{name} = {text}" if line.startswith(f"{name} =") else line for line in lines]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Stage equations
# ----------------------------------------------------------------------------

def test_swing_follows_headroom_below_clamp():
    assert budget.headroom_swing(1.08, 0.70) == pytest.approx(0.52)
    assert budget.headroom_swing(1.08, 0.78) == pytest.approx(0.36)


def test_swing_clamps_at_typ():
    assert budget.headroom_swing(1.2, 0.60) == pytest.approx(0.55)


def test_gain_uses_load_parallel_output_resistance():
    assert budget.stage_gain(2e-3, 1000.0, 9000.0) == pytest.approx(1.8)
    assert budget.stage_gain(2e-3, 9000.0, 1000.0) == pytest.approx(1.8)


def test_interstage_node_capacitance():
    own = {"width": 10.0, "cdb": 0.2, "cgd": 0.5, "cn_strip": 0.3}
    following = {"width": 12.0, "cgg": 1.3, "cgd": 0.5, "cn_gb": 0.1}
    # own 12 + dummy strip 1.5, next 21.6 + dummy gate 0.6, wiring 8
    assert budget.node_capacitance_ff(own, following) == pytest.approx(43.7)


def test_last_node_sees_sampler():
    own = {"width": 10.0, "cdb": 0.2, "cgd": 0.5, "cn_strip": 0.3}
    assert budget.node_capacitance_ff(own) == pytest.approx(12.0 + 1.5 + 50.0 + 8.0)


def test_pole():
    assert budget.pole_hz(1000.0, 1e6 / (2 * math.pi * 1000.0)) == pytest.approx(1e9)


# ----------------------------------------------------------------------------
# Chain response
# ----------------------------------------------------------------------------

def test_single_pole_bandwidth_is_the_pole():
    assert budget.chain_bandwidth_hz([2e9]) == pytest.approx(2e9, rel=1e-9)


@pytest.mark.parametrize("stages", [2, 4, 7])
def test_equal_poles_match_formula(stages):
    exact = budget.chain_bandwidth_hz([5e9] * stages)
    assert exact == pytest.approx(budget.equal_stage_bandwidth_hz(5e9, stages), rel=1e-9)


def test_equal_stage_formula_values():
    assert budget.equal_stage_bandwidth_hz(1e9, 1) == pytest.approx(1e9)
    assert budget.equal_stage_bandwidth_hz(1e9, 4) == pytest.approx(0.434979e9, rel=1e-5)


@pytest.mark.parametrize("poles", [[1e9, 3e9], [3e9, 1e9]])
def test_unequal_poles_in_either_order(poles):
    # (1 + u)(1 + u/9) = 2 gives u = (-10 + sqrt(136)) / 2
    expected = 1e9 * math.sqrt((-10.0 + math.sqrt(136.0)) / 2.0)
    assert budget.chain_bandwidth_hz(poles) == pytest.approx(expected, rel=1e-9)


# ----------------------------------------------------------------------------
# Corners and evaluation
# ----------------------------------------------------------------------------

def test_resistor_factor():
    slow_hot = budget.Corner("slow_hot", 1.08, 85.0, "wcs")
    fast_cold = budget.Corner("fast_cold", 1.32, -40.0, "bcs")
    assert slow_hot.resistor_factor == pytest.approx(286 / 260 * (1 + 170e-6 * 58))
    assert fast_cold.resistor_factor == pytest.approx(234 / 260 * (1 - 170e-6 * 67))


def test_replica_settles_density():
    device = Device(flat_table())
    corner = budget.Corner("typ", 1.2, 27.0, "typ")
    design = budget.Design(1, 50.0, 1.0, 10.0)
    # 0.55 V over 550 ohm is 1 mA, so 50 uA/um in each 10 um device
    assert budget.settle_density(design, [550.0], corner, device) == pytest.approx(50.0, rel=1e-6)


def test_typ_stage_and_power():
    device = Device(flat_table())
    typ = budget.Corner("typ", 1.2, 27.0, "typ")
    design = budget.Design(3, 50.0, 1.0, 10.0)
    result = budget.evaluate(design, typ, device, typ, device, "fast")
    stage = result["stages"][0]
    assert stage["tail_ma"] == pytest.approx(1.0)
    assert stage["load"] == pytest.approx(550.0)
    # gm 4 mS, r_o 5 kohm, R_L 550 ohm
    assert stage["gain"] == pytest.approx(4e-3 * 550.0 * 5000.0 / 5550.0)
    assert result["gain_db"] == pytest.approx(60.0 * math.log10(stage["gain"]))
    assert result["power_mw"] == pytest.approx(1.2 * (3.0 + 0.8 + 0.3))


def test_low_power_mode_halves_poles_and_current():
    device = Device(flat_table())
    typ = budget.Corner("typ", 1.2, 27.0, "typ")
    design = budget.Design(4, 50.0, 1.2, 8.0)
    fast = budget.evaluate(design, typ, device, typ, device, "fast")
    low = budget.evaluate(design, typ, device, typ, device, "low")
    assert low["density"] == pytest.approx(25.0, rel=1e-6)
    for quick, slow in zip(fast["stages"], low["stages"]):
        assert slow["pole_hz"] == pytest.approx(quick["pole_hz"] / 2.0, rel=1e-6)
        assert slow["gain"] == pytest.approx(quick["gain"], rel=1e-6)
    assert low["bandwidth_hz"] == pytest.approx(fast["bandwidth_hz"] / 2.0, rel=1e-6)


def test_taper_widths():
    design = budget.Design(3, 40.0, 1.2, 5.0)
    assert design.widths == pytest.approx([5.0, 6.0, 7.2])
    assert design.tails_ma == pytest.approx([0.4, 0.48, 0.576])


def test_density_outside_bench_fails():
    device = Device(flat_table())
    corner = budget.Corner("typ", 1.2, 27.0, "typ")
    design = budget.Design(1, 50.0, 1.0, 10.0)
    with pytest.raises(DeviceDataError):
        budget.settle_density(design, [55.0], corner, device)


# ----------------------------------------------------------------------------
# Device figures
# ----------------------------------------------------------------------------

def test_parse_complete_bench_output():
    table = table_from_figures(parse_figures(bench_text()))
    assert table["gmid"][DENSITIES.index(45)] == pytest.approx(0.545)
    assert table["cn_strip_ff_um"] == pytest.approx(0.2)


def test_missing_figure_fails():
    with pytest.raises(DeviceDataError, match="gmid_45"):
        table_from_figures(parse_figures(bench_text(skip="gmid_45")))


@pytest.mark.parametrize("text", ["failed", "nan", "7.4.1"])
def test_garbled_figure_fails(text):
    with pytest.raises(DeviceDataError, match="ft_ghz_20"):
        table_from_figures(parse_figures(bench_text(replace=("ft_ghz_20", text))))


def test_missed_operating_point_fails():
    with pytest.raises(DeviceDataError):
        table_from_figures(parse_figures(bench_text(replace=("op_density_error_pct", "3.5"))))


def test_interpolation_on_log_density():
    table = flat_table()
    table["gmid"] = [10.0 - math.log(density) for density in DENSITIES]
    device = Device(table)
    assert device.at("gmid", 25.0) == pytest.approx(10.0 - math.log(25.0))
    with pytest.raises(DeviceDataError):
        device.at("gmid", 250.0)


def test_failed_bench_run_fails(monkeypatch, tmp_path):
    import subprocess

    import devicedata

    def failing_run(command, **kwargs):
        return subprocess.CompletedProcess(command, 1, stdout="", stderr="ngspice error")

    monkeypatch.setattr(devicedata.subprocess, "run", failing_run)
    with pytest.raises(DeviceDataError, match="exited with 1"):
        devicedata.run_bench("typ", root=tmp_path)


def test_bench_without_log_fails(monkeypatch, tmp_path):
    import subprocess

    import devicedata

    def silent_run(command, **kwargs):
        return subprocess.CompletedProcess(command, 0, stdout="", stderr="")

    monkeypatch.setattr(devicedata.subprocess, "run", silent_run)
    with pytest.raises(DeviceDataError, match="run.log"):
        devicedata.run_bench("typ", root=tmp_path)
