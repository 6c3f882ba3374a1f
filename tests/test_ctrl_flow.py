# ============================================================================
# test_ctrl_flow.py         remlim_ctrl flow report parsing
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("ctrl_flow", ROOT / "flow" / "ctrl_flow.py")
ctrl_flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ctrl_flow)

FlowError = ctrl_flow.FlowError

STA_REPORT = """\
check_setup begin
check_setup end
Startpoint: mode_sync[1]$_DFF_PN1_
Endpoint: fast$_DFFE_PN1P_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: min
                                        0.1551   data required time
                                       -0.2537   data arrival time
-------------------------------------------------------------------------------------
                                        0.0986   slack (MET)

worst slack min 0.0986
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 5 violations.
[INFO DRT-0199]   Number of violations = 5.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""

DRC_REPORT = """\
violation type: Metal Spacing
	srcs: net:net24
	bbox = (53.6600, 28.7050) - (53.8650, 28.8800) on Layer Metal2
violation type: Metal Spacing
	srcs: net:count\\[5\\] net:count\\[7\\]
	bbox = (48.3800, 35.8450) - (48.5800, 36.0200) on Layer Metal2
"""


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_hold_slack_is_read_from_the_report():
    assert ctrl_flow.worst_slack(STA_REPORT, "min") == pytest.approx(0.0986)


def test_setup_and_hold_lines_are_told_apart():
    text = "worst slack max 6.2215\nworst slack min 0.1447\n"
    assert ctrl_flow.worst_slack(text, "max") == pytest.approx(6.2215)
    assert ctrl_flow.worst_slack(text, "min") == pytest.approx(0.1447)


def test_negative_slack_keeps_its_sign():
    assert ctrl_flow.worst_slack("worst slack max -0.3120\n", "max") == pytest.approx(-0.312)


def test_report_without_the_slack_line_fails():
    with pytest.raises(FlowError):
        ctrl_flow.worst_slack(STA_REPORT, "max")


@pytest.mark.parametrize("value", ["abc", "INF", "-INF", "nan", "0.09.86"])
def test_garbled_slack_fails(value):
    with pytest.raises(FlowError):
        ctrl_flow.worst_slack(f"worst slack max {value}\n", "max")


def test_two_slack_lines_fail():
    with pytest.raises(FlowError):
        ctrl_flow.worst_slack("worst slack max 1.0\nworst slack max 2.0\n", "max")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        ctrl_flow.read_report(tmp_path / "sta_slow.rpt")


# ----------------------------------------------------------------------------
# Timing setup
# ----------------------------------------------------------------------------

def test_clean_check_setup_gives_no_warning():
    assert ctrl_flow.setup_warnings(STA_REPORT) == []


def test_check_setup_warnings_are_returned():
    text = "check_setup begin\nWarning: There is 1 input port missing set_input_delay.\n  mode_req\ncheck_setup end\n"
    assert len(ctrl_flow.setup_warnings(text)) == 2


def test_report_without_check_setup_fails():
    with pytest.raises(FlowError):
        ctrl_flow.setup_warnings("worst slack min 0.0986\n")


def test_timing_script_derates_cells_and_nets_both_ways():
    text = ctrl_flow.STA_SCRIPT.format(liberty="slow.lib", odb="a.odb", spef="a.spef", sdc="a.sdc",
                                       early=1 - ctrl_flow.DERATE, late=1 + ctrl_flow.DERATE, side="max")
    for line in ("-early 0.95 -cell_delay", "-early 0.95 -net_delay",
                 "-late  1.05 -cell_delay", "-late  1.05 -net_delay"):
        assert line in text


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def test_last_router_count_is_taken():
    assert ctrl_flow.route_violations(ROUTE_LOG, "") == 0


def test_violations_left_are_counted():
    log = ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 2.")
    assert ctrl_flow.route_violations(log, DRC_REPORT) == 2


def test_log_and_report_that_disagree_fail():
    with pytest.raises(FlowError):
        ctrl_flow.route_violations(ROUTE_LOG, DRC_REPORT)


def test_log_without_a_count_fails():
    with pytest.raises(FlowError):
        ctrl_flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_garbled_last_count_fails():
    log = ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = many.")
    with pytest.raises(FlowError):
        ctrl_flow.route_violations(log, "")


# ----------------------------------------------------------------------------
# signoff's SDC helpers
# ----------------------------------------------------------------------------

def fake_signoff(folder, with_sdc):
    (folder / "bin").mkdir()
    command = folder / "bin" / "signoff"
    command.write_text("#!/bin/sh\n")
    command.chmod(0o755)
    if with_sdc:
        (folder / "sdc.tcl").write_text("proc at_mean_arrival {clock} {}\n")
    return folder / "bin"


def test_sdc_helpers_are_found_beside_the_signoff_command(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_signoff(tmp_path, True)))
    assert ctrl_flow.signoff_sdc() == (tmp_path / "sdc.tcl").resolve()


def test_missing_sdc_helpers_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_signoff(tmp_path, False)))
    with pytest.raises(FlowError):
        ctrl_flow.signoff_sdc()


def test_missing_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FlowError):
        ctrl_flow.signoff_sdc()
