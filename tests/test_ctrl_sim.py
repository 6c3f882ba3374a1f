# ============================================================================
# test_ctrl_sim.py          Figure parsing and failures of the logic bench
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("ctrl_sim", ROOT / "tb" / "ctrl_sim.py")
ctrl_sim = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ctrl_sim)

FAKE_IVERILOG = """#!/bin/sh
[ -n "$FAKE_COMPILE_ERROR" ] && { echo "syntax error" >&2; exit 1; }
while [ $# -gt 0 ]; do
    [ "$1" = "-o" ] && : > "$2"
    shift
done
exit 0
"""

FAKE_VVP = """#!/bin/sh
[ -n "$FAKE_SLEEP" ] && /bin/sleep "$FAKE_SLEEP"
printf '%b\\n' "$FAKE_OUTPUT"
exit "${FAKE_STATUS:-0}"
"""


@pytest.fixture
def tools(tmp_path, monkeypatch):
    """Stand-in iverilog and vvp on an otherwise empty PATH."""
    folder = tmp_path / "bin"
    folder.mkdir()
    for name, text in (("iverilog", FAKE_IVERILOG), ("vvp", FAKE_VVP)):
        path = folder / name
        path.write_text(text)
        path.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    for name in ("FAKE_COMPILE_ERROR", "FAKE_SLEEP", "FAKE_OUTPUT", "FAKE_STATUS"):
        monkeypatch.delenv(name, raising=False)
    return monkeypatch


def outcome(capsys):
    status = ctrl_sim.main(["ctrl_sim.py"])
    return status, capsys.readouterr().out


# ----------------------------------------------------------------------------
# Figure lines
# ----------------------------------------------------------------------------

def test_figure_is_read_among_other_lines():
    assert ctrl_sim.figure("12 checks\nfailures = 3\n$finish called\n", "failures") == 3


def test_missing_figure_fails():
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.figure("FAIL 20.0 ns  cycle differs from the model\n", "failures")


@pytest.mark.parametrize("line", ["failures = 3x", "failures = -1", "failures = ", "failures = 2.5"])
def test_garbled_figure_fails(line):
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.figure(line + "\n", "failures")


def test_repeated_figure_fails():
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.figure("failures = 0\nfailures = 0\n", "failures")


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_both_figures_are_printed(tools, capsys):
    tools.setenv("FAKE_OUTPUT", "failures = 0\\nreset_unknowns = 0")
    assert outcome(capsys) == (0, "failures = 0\nreset_unknowns = 0\n")


def test_failed_compile_prints_no_figure(tools, capsys):
    tools.setenv("FAKE_COMPILE_ERROR", "1")
    tools.setenv("FAKE_OUTPUT", "failures = 0\\nreset_unknowns = 0")
    assert outcome(capsys) == (1, "")


def test_bench_without_figure_prints_none(tools, capsys):
    tools.setenv("FAKE_OUTPUT", "failures = 0")
    assert outcome(capsys) == (1, "")


def test_garbled_bench_output_prints_no_figure(tools, capsys):
    tools.setenv("FAKE_OUTPUT", "failures = none\\nreset_unknowns = 0")
    assert outcome(capsys) == (1, "")


def test_crashed_run_prints_no_figure(tools, capsys):
    tools.setenv("FAKE_OUTPUT", "failures = 0\\nreset_unknowns = 0")
    tools.setenv("FAKE_STATUS", "1")
    assert outcome(capsys) == (1, "")


def test_run_out_of_time_prints_no_figure(tools, capsys):
    tools.setattr(ctrl_sim, "RUN_SECONDS", 1)
    tools.setenv("FAKE_SLEEP", "5")
    tools.setenv("FAKE_OUTPUT", "failures = 0\\nreset_unknowns = 0")
    assert outcome(capsys) == (1, "")


def test_missing_tool_prints_no_figure(tools, tmp_path, capsys):
    empty = tmp_path / "empty"
    empty.mkdir()
    tools.setenv("PATH", str(empty))
    assert outcome(capsys) == (1, "")


def test_real_compile_error_fails(tmp_path):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb;\n    initial begin\nendmodule\n")
    with pytest.raises(ctrl_sim.BenchError, match="iverilog exited"):
        ctrl_sim.simulate("broken_tb", tmp_path, [broken])
