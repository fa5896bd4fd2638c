#------------------------------------------------------------------------------
# test_fsm_flow.py  Tests of the FSM flow report parsing
#------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

# flow/ is a prerequisite of the flow target, so no byte code is left in it.
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
from fsm_flow import (ReportError, corner_slacks, main, power_totals, read_text,
                      route_violations, worst_of_corners)

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


#------------------------------------------------------------------------------
# Slack of one corner
#------------------------------------------------------------------------------
def test_known_report_gives_its_slack():
    # worst max path is the 20 ns bound on rst_n, worst min path the synchroniser
    slacks = corner_slacks(case("fsm_timing_slow.rpt"), "slow")
    assert slacks["setup"] == pytest.approx(18.7347, abs=1e-9)
    assert slacks["hold"] == pytest.approx(0.3014, abs=1e-9)


def test_violated_slack_keeps_its_sign():
    slacks = corner_slacks(case("fsm_timing_fast.rpt"), "fast")
    assert slacks["hold"] == pytest.approx(-0.0150, abs=1e-9)
    assert slacks["setup"] == pytest.approx(19.5048, abs=1e-9)


def test_picosecond_report_gives_nanoseconds():
    slacks = corner_slacks(case("fsm_timing_ps.rpt"), "slow")
    assert slacks["setup"] == pytest.approx(18.7347, abs=1e-9)
    assert slacks["hold"] == pytest.approx(0.3014, abs=1e-9)


def test_doubled_slack_is_caught():
    with pytest.raises(ReportError, match="disagrees"):
        corner_slacks(case("fsm_timing_doubled.rpt"), "slow")


def test_report_of_another_corner_is_refused():
    with pytest.raises(ReportError, match="corner slow"):
        corner_slacks(case("fsm_timing_slow.rpt"), "fast")


#------------------------------------------------------------------------------
# Worst of two corners
#------------------------------------------------------------------------------
def test_worst_corner_in_either_order():
    slow = corner_slacks(case("fsm_timing_slow.rpt"), "slow")
    fast = corner_slacks(case("fsm_timing_fast.rpt"), "fast")
    for per_corner in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        worst = worst_of_corners(per_corner)
        assert worst["setup"] == pytest.approx(18.7347, abs=1e-9)
        assert worst["hold"] == pytest.approx(-0.0150, abs=1e-9)


def test_worst_corner_when_the_corners_swap_roles():
    first = {"setup": 5.0, "hold": -0.2}
    second = {"setup": 3.0, "hold": 0.4}
    assert worst_of_corners({"slow": first, "fast": second}) == {"setup": 3.0, "hold": -0.2}
    assert worst_of_corners({"slow": second, "fast": first}) == {"setup": 3.0, "hold": -0.2}


def test_missing_corner_raises():
    with pytest.raises(ReportError, match="fast"):
        worst_of_corners({"slow": {"setup": 1.0, "hold": 1.0}})


#------------------------------------------------------------------------------
# Missing and garbled reports
#------------------------------------------------------------------------------
def test_missing_report_raises(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        read_text(tmp_path / "6_timing_slow.rpt")


def test_report_without_unit_raises():
    text = case("fsm_timing_slow.rpt").replace(" time 1ns\n", "")
    with pytest.raises(ReportError, match="time unit"):
        corner_slacks(text, "slow")


def test_report_without_hold_path_raises():
    text = case("fsm_timing_slow.rpt")
    text = text[:text.index("Startpoint: ok_sync")]
    with pytest.raises(ReportError, match="no min path"):
        corner_slacks(text, "slow")


def test_truncated_slack_line_raises():
    text = case("fsm_timing_slow.rpt").replace("0.3014   slack (MET)", "0.30")
    with pytest.raises(ReportError):
        corner_slacks(text, "slow")


def test_met_with_negative_slack_raises():
    text = case("fsm_timing_fast.rpt").replace("-0.0150   slack (VIOLATED)", "-0.0150   slack (MET)")
    with pytest.raises(ReportError, match="marked MET"):
        corner_slacks(text, "fast")


def test_empty_report_raises():
    with pytest.raises(ReportError):
        corner_slacks("", "slow")


#------------------------------------------------------------------------------
# Routing and power
#------------------------------------------------------------------------------
def test_route_violations_add_drc_and_antenna_nets():
    assert route_violations(case("fsm_route_drc.rpt"), case("fsm_route.log")) == 3


def test_clean_route_has_an_empty_drc_report():
    log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 0 net violations.\n"
    assert route_violations("", log) == 0


def test_drc_report_that_disagrees_with_the_log_raises():
    with pytest.raises(ReportError, match="lists 2"):
        route_violations(case("fsm_route_drc.rpt"), "[INFO DRT-0199]   Number of violations = 0.\n")


def test_route_log_without_antenna_check_raises():
    with pytest.raises(ReportError, match="antenna"):
        route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n")


def test_power_of_each_corner():
    leakage, total = power_totals(case("fsm_power.rpt"), "typ")
    assert leakage == pytest.approx(2.599065e-08)
    assert total == pytest.approx(2.069456e-06, rel=1e-9)
    assert power_totals(case("fsm_power.rpt"), "slow")[0] == pytest.approx(9.268527e-08)


def test_idle_power_is_its_own_section():
    leakage, total = power_totals(case("fsm_power.rpt"), "typ_idle")
    assert total == pytest.approx(1.610204e-06)
    assert total < power_totals(case("fsm_power.rpt"), "typ")[1]


def test_missing_power_corner_raises():
    text = case("fsm_power.rpt").split("corner slow")[0]
    with pytest.raises(ReportError, match="no corner fast"):
        power_totals(text, "fast")


def test_power_of_each_window():
    # search, gate closed after done, and one tracking step, from the VCDs
    text = case("fsm_power_windows.rpt")
    assert power_totals(text, "typ")[1] == pytest.approx(3.012305e-06, rel=1e-9)
    assert power_totals(text, "typ_idle")[1] == pytest.approx(8.771875e-07, rel=1e-9)
    assert power_totals(text, "typ_track")[1] == pytest.approx(3.063900e-06, rel=1e-9)
    assert power_totals(text, "typ_idle")[0] == pytest.approx(5.402263e-08, rel=1e-9)


def test_missing_tracking_window_raises():
    text = case("fsm_power_windows.rpt").split("corner typ_track")[0]
    with pytest.raises(ReportError, match="no corner typ_track"):
        power_totals(text, "typ_track")


def test_doubled_tracking_total_is_caught():
    text = case("fsm_power_windows.rpt").replace("3.063900e-06 100.0%", "6.127800e-06 100.0%")
    with pytest.raises(ReportError, match="disagrees"):
        power_totals(text, "typ_track")


#------------------------------------------------------------------------------
# Command
#------------------------------------------------------------------------------
def test_empty_run_folder_prints_no_figure(tmp_path, capsys):
    assert main(["fsm_flow.py", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_power_figures_of_a_run_folder(tmp_path, capsys):
    reports = tmp_path / "reports" / "ihp-sg13g2" / "burnish_cal" / "base"
    reports.mkdir(parents=True)
    (reports / "6_power.rpt").write_text(case("fsm_power_windows.rpt"))
    assert main(["fsm_flow.py", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "power_uw = 3.01231\n" in out
    assert "power_idle_uw = 0.877188\n" in out
    assert "power_track_uw = 3.0639\n" in out
    assert "violations" not in out
