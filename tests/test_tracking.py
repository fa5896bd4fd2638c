#------------------------------------------------------------------------------
# test_tracking.py  Tests of the tracking bench's figures
#------------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "tracking.py"
sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("tracking", SCRIPT)
tracking = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tracking)

VDD     = 1.2
VREF    = 0.4
VSTEP   = 0.03
REXT    = 400e3
TSTEP   = 200e-6
TFIRST  = 210e-6
TPERIOD = 120e-6
STEP    = 0.05e-6                # s, time step of the made-up record
START   = 49                     # code after the calibration
IBRANCH = 1e-6                   # A
IDLE    = 4e-6                   # A, supply current less the branches
BENCH   = (VDD, VREF, VSTEP, REXT, TSTEP, TFIRST, TPERIOD)

POWER = """corner typ_idle
Group                    Internal    Switching      Leakage        Total
------------------------------------------------------------------------
Total                1.000000e-06 0.000000e+00 0.000000e+00 1.000000e-06 100.0%
corner typ_track
Group                    Internal    Switching      Leakage        Total
------------------------------------------------------------------------
Total                3.000000e-06 0.000000e+00 0.000000e+00 3.000000e-06 100.0%
"""


def record(codes, kick=0.0, kick_branch=0, master=1.03e-6, step_current=0.0, end=1150e-6):
    """A made-up tracking record: done at 180 us, track pulses from TFIRST,
    the code after wake k is codes[k], set 83 us after the wake, and branch
    `kick_branch` moved by the share `kick` from 30 to 32 us after each wake.
    step_current flows from the wake to 50 us after it."""
    time = np.arange(0, end + STEP / 2, STEP)
    waves = {"time": time}
    waves["v(done)"] = np.where(time >= 180e-6, VDD, 0.0)
    waves["v(err)"] = np.zeros_like(time)
    wakes = [TFIRST + k * TPERIOD for k in range(len(codes))]
    track = np.zeros_like(time)
    code = np.full(len(time), START)
    extra = np.zeros_like(time)
    moved = np.zeros_like(time)
    for wake, after in zip(wakes, codes):
        track[(time >= wake) & (time < wake + 5e-6)] = VDD
        code[time >= wake + 83e-6] = after
        extra[(time >= wake) & (time < wake + 50e-6)] = step_current
        moved[(time >= wake + 30e-6) & (time < wake + 32e-6)] = kick
    waves["v(track)"] = track
    for name in ("v(xdut.en)", "v(xdut.up)", "v(xdut.down)"):
        waves[name] = np.zeros_like(time)
    for bit in range(7):
        waves[f"v(xdut.t{bit})"] = np.where((code >> bit) & 1, VDD, 0.0)
    branches = []
    for out in range(8):
        current = np.full_like(time, IBRANCH)
        if out == kick_branch:
            current = current * (1 + moved)
        waves[f"i(vout{out})"] = current
        branches.append(current)
    waves["imaster"] = np.full_like(time, master)
    waves["i(vsupply)"] = -(IDLE + extra + sum(branches))
    return waves


#------------------------------------------------------------------------------
# Wake-ups
#------------------------------------------------------------------------------
def test_wakeups_count_until_within_one_code():
    assert tracking.wakeup_count(49, [48, 47, 46, 45, 45], 45) == 3
    assert tracking.wakeup_count(49, [48], 48) == 0
    assert tracking.wakeup_count(45, [46, 47, 48, 49], 49) == 3


def test_wakeups_that_never_reach_the_code_count_one_more():
    assert tracking.wakeup_count(49, [49] * 8, 45) == 9
    assert tracking.wakeup_count(49, [50, 51, 52], 45) == 4


def test_figures_of_a_record():
    waves = record([48, 47, 46, 45, 45, 45, 45, 45])
    result = tracking.figures(waves, BENCH, 45, 0.0)
    assert result["code_start"] == START
    assert result["code_end"] == 45
    assert result["steps"] == 8
    assert result["wakeups"] == 3
    assert result["wakeup_branch_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["master_err_pct"] == pytest.approx(0.0, abs=1e-6)


#------------------------------------------------------------------------------
# Branch disturbance
#------------------------------------------------------------------------------
def test_a_kick_is_seen_through_a_one_us_average():
    # 2 us at +1 %, so a 1 us average reaches the full 1 %
    waves = record([48] + [47] * 7, kick=0.01, kick_branch=3)
    result = tracking.figures(waves, BENCH, 47, 0.0)
    assert result["wakeup_branch_pct"] == pytest.approx(1.0, rel=1e-3)


def test_the_sign_of_the_kick_is_kept():
    waves = record([48] + [47] * 7, kick=-0.004, kick_branch=6)
    result = tracking.figures(waves, BENCH, 47, 0.0)
    assert result["wakeup_branch_pct"] == pytest.approx(-0.4, rel=1e-3)


def test_the_larger_kick_wins_in_either_order():
    time = np.arange(0, 100e-6, STEP)
    small = np.where((time >= 40e-6) & (time < 42e-6), 1.002e-6, 1e-6)
    large = np.where((time >= 40e-6) & (time < 42e-6), 0.995e-6, 1e-6)
    for branches in ([small, large], [large, small]):
        assert tracking.disturbance_pct(time, branches, 30e-6, 80e-6) == pytest.approx(-0.5, rel=1e-3)


def test_the_code_step_itself_is_not_a_disturbance():
    # The code moves 83 us after the wake; the window ends there.
    waves = record([48] * 8)
    waves["i(vout0)"] = np.where(np.isin(waves["v(xdut.t0)"], [0.0]) & (waves["time"] > TFIRST + 83e-6),
                                 1.01e-6, waves["i(vout0)"])
    result = tracking.figures(waves, BENCH, 48, 0.0)
    assert abs(result["wakeup_branch_pct"]) < 1e-9


#------------------------------------------------------------------------------
# Master and quiescent current
#------------------------------------------------------------------------------
def test_master_error_is_against_the_stepped_vref():
    waves = record([48] * 8, master=1.0e-6)
    result = tracking.figures(waves, BENCH, 48, 0.0)
    assert result["master_err_pct"] == pytest.approx((1 / 1.03 - 1) * 100, rel=1e-6)


def test_quiescent_current_adds_a_step_a_millisecond_and_the_fsm():
    # 2 uA for 50 us is 100 pC, 0.1 uA at one step a millisecond
    waves = record([48] * 8, step_current=2e-6)
    result = tracking.figures(waves, BENCH, 48, 0.5e-6)
    assert result["iq_idle_ua"] == pytest.approx(4.0, rel=1e-3)
    assert result["iq_step_ua"] == pytest.approx(0.1, rel=1e-2)
    assert result["iq_ua"] == pytest.approx(4.6, rel=1e-3)


def test_fsm_current_weights_the_step_window():
    # 80 cycles of 1 MHz a millisecond: 8 % at 3 uW, 92 % at 1 uW
    assert tracking.fsm_current(POWER) == pytest.approx((0.92e-6 + 0.08 * 3e-6) / 1.2)


#------------------------------------------------------------------------------
# Bad input
#------------------------------------------------------------------------------
def test_a_power_report_without_the_windows_fails():
    with pytest.raises(tracking.MeasureError):
        tracking.fsm_current(POWER.split("corner typ_track")[0])
    with pytest.raises(tracking.MeasureError):
        tracking.fsm_current("")


def test_a_record_without_done_or_track_fails():
    waves = record([48] * 8)
    waves["v(done)"] = np.zeros_like(waves["time"])
    with pytest.raises(tracking.PowerupError):
        tracking.figures(waves, BENCH, 48, 0.0)
    waves = record([48] * 8)
    waves["v(track)"] = np.zeros_like(waves["time"])
    with pytest.raises(tracking.PowerupError):
        tracking.figures(waves, BENCH, 48, 0.0)


def test_a_short_record_fails():
    waves = record([48] * 8, end=1000e-6)
    with pytest.raises(tracking.PowerupError):
        tracking.figures(waves, BENCH, 48, 0.0)


def test_bench_line_must_be_complete_and_numeric(tmp_path):
    path = tmp_path / "bench.txt"
    path.write_text("1.2 0.4 0.03 400000 2e-4 2.1e-4 1.2e-4\n")
    assert tracking.read_bench(path) == BENCH
    path.write_text("1.2 0.4 0.03 400000 2e-4 2.1e-4\n")
    with pytest.raises(tracking.PowerupError):
        tracking.read_bench(path)
    path.write_text("1.2 0.4 x 400000 2e-4 2.1e-4 1.2e-4\n")
    with pytest.raises(tracking.PowerupError):
        tracking.read_bench(path)
    with pytest.raises(tracking.PowerupError):
        tracking.read_bench(tmp_path / "missing.txt")


def test_garbled_waves_fail(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(done)\n0 0\n1e-6 1.2\n")
    with pytest.raises(tracking.PowerupError):
        tracking.read_waves(path)
