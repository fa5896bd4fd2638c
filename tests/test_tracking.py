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

VDD      = 1.2
VSTART   = 0.4
VSTEP    = 0.03
REXT     = 400e3
TSTEP    = 200e-6
TFIRST   = 210e-6
TPERIOD  = 100e-6
EDGES    = 7
TRESTART = TFIRST + EDGES * TPERIOD
TARGET   = VSTART * (1 + VSTEP) / REXT
STEP     = 0.05e-6               # s, time step of the made-up record
MOVE     = 82.5e-6               # s, from a wake to its code move
SEARCH   = 170e-6                # s, from the reset to done
START    = 49                    # code after the calibration
IBRANCH  = 1e-6                  # A, branch current at START
IDLE     = 4e-6                  # A, supply current less the branches
BENCH    = (VDD, VSTART, VSTEP, REXT, TSTEP, TFIRST, TPERIOD, EDGES, TRESTART)
POWERS   = (1e-6, 3e-6)          # W, FSM after done and in a step

POWER = """corner typ_idle
Group                    Internal    Switching      Leakage        Total
------------------------------------------------------------------------
Total                1.000000e-06 0.000000e+00 0.000000e+00 1.000000e-06 100.0%
corner typ_track
Group                    Internal    Switching      Leakage        Total
------------------------------------------------------------------------
Total                3.000000e-06 0.000000e+00 0.000000e+00 3.000000e-06 100.0%
"""


def record(codes, searched=46, tracked=TARGET, master=TARGET, kick=0.0, kick_branch=0,
           step_current=0.0, second_done=True):
    """A made-up tracking record: done at 180 us, one track pulse a period
    from TFIRST, the code after wake k is codes[k], set MOVE after the wake,
    and branch `kick_branch` moved by the share `kick` from 30 to 32 us after
    each wake. Every branch follows the code at once. The reset at TRESTART
    drops done, which rises SEARCH later with the code `searched`.
    step_current flows from each wake to 50 us after it."""
    time = np.arange(0, TRESTART + 200e-6 + STEP / 2, STEP)
    waves = {"time": time}
    done = (time >= 180e-6) & (time < TRESTART)
    if second_done:
        done |= time >= TRESTART + SEARCH
    waves["v(done)"] = np.where(done, VDD, 0.0)
    waves["v(err)"] = np.zeros_like(time)
    wakes = [TFIRST + k * TPERIOD for k in range(len(codes))]
    track = np.zeros_like(time)
    code = np.full(len(time), START)
    extra = np.zeros_like(time)
    moved = np.zeros_like(time)
    for wake, after in zip(wakes, codes):
        track[(time >= wake) & (time < wake + 5e-6)] = VDD
        code[time >= wake + MOVE] = after
        extra[(time >= wake) & (time < wake + 50e-6)] = step_current
        moved[(time >= wake + 30e-6) & (time < wake + 32e-6)] = kick
    code[time >= TRESTART] = 0
    code[time >= TRESTART + SEARCH] = searched
    waves["v(track)"] = track
    for name in ("v(xdut.en)", "v(xdut.up)", "v(xdut.down)"):
        waves[name] = np.zeros_like(time)
    for bit in range(7):
        waves[f"v(xdut.t{bit})"] = np.where((code >> bit) & 1, VDD, 0.0)
    share = (tracking.UNITS + START) / (tracking.UNITS + code)
    branches = []
    for out in range(8):
        current = IBRANCH * share
        if out == kick_branch:
            current = current * (1 + moved)
        waves[f"i(vout{out})"] = current
        branches.append(current)
    waves["imaster"] = np.where(time < TRESTART, tracked, master)
    waves["i(vsupply)"] = -(IDLE + extra + sum(branches))
    return waves


def bump(waves, branch, start, width, share):
    """Branch `branch` moved by `share` of itself from `start` for `width`."""
    time = waves["time"]
    inside = (time >= start) & (time < start + width)
    waves[f"i(vout{branch})"] = np.where(inside, waves[f"i(vout{branch})"] * (1 + share),
                                         waves[f"i(vout{branch})"])
    return waves


#------------------------------------------------------------------------------
# Cases
#------------------------------------------------------------------------------
NOMINAL = {"tt": 49, "slow": 28, "fast": 78}
GAIN    = 1.2                    # drawn steps over 1 / (fixed + code), with margin


def path_codes(start, ratio, longest=False, gain=1.0):
    """Codes from `start` towards the code whose master is `ratio` times the
    master at `start`, for steps `gain` times the array's 1 / (fixed + code),
    stopping short of the fractional end or, with `longest`, going past it."""
    end = (tracking.UNITS + start) / ratio ** (1 / gain) - tracking.UNITS
    sense = 1 if end > start else -1
    last = (np.ceil(end) if (sense > 0) == longest else np.floor(end)).astype(int)
    return list(range(start, last + sense, sense))


def widest_carry(codes):
    return max(bin(low ^ high).count("1") for low, high in zip(codes, codes[1:]))


def case_paths(corner, case, gain):
    """The codes from the corner's search to the start, and on to the end."""
    start = path_codes(NOMINAL[corner], 1 + case.raised, gain=gain)[-1] if case.raised else NOMINAL[corner]
    return start, path_codes(start, 1 + case.step, gain=gain)


def test_every_case_crosses_a_carry_of_four_bits_with_edges_to_spare():
    # The drawn steps are about 15 % above the nominal law, which shortens
    # the path, so the carry is checked with both, and the edges with the
    # nominal steps, which move the most codes.
    for (corner, direction), case in tracking.CASES.items():
        assert abs(case.step) >= 0.03
        assert np.sign(case.step) == direction
        for gain in (1.0, GAIN):
            _, path = case_paths(corner, case, gain)
            assert widest_carry(path) >= 4, (corner, direction, gain)
        start, _ = case_paths(corner, case, 1.0)
        moves = len(path_codes(start, 1 + case.step, longest=True)) - 1
        assert case.edges >= moves + 2, (corner, direction)


def test_the_slow_case_upwards_starts_among_the_lowest_codes():
    case = tracking.CASES[("slow", 1)]
    for gain in (1.0, GAIN):
        start, path = case_paths("slow", case, gain)
        assert 17 <= start <= 21
        assert 16 in path and 15 in path


def test_the_case_table_catches_a_step_without_a_carry():
    # +3 % at fast stops near 74, short of 72 to 71
    assert widest_carry(path_codes(78, 1.03, gain=GAIN)) < 4


def test_a_case_is_picked_by_corner_and_direction():
    assert tracking.pick_case("tt", "1") == tracking.CASES[("tt", 1)]
    assert tracking.pick_case("fast", "-1.0") == tracking.CASES[("fast", -1)]
    for corner, direction in (("tt", "0.5"), ("tt", None), ("tt", "up"), ("typical", "1")):
        with pytest.raises(tracking.MeasureError):
            tracking.pick_case(corner, direction)


def test_one_code_is_the_trim_arrays_step():
    assert tracking.UNITS == 76
    for code in (0, 49, 127):
        assert tracking.step_share(code) == pytest.approx(0.00788 / (0.6 + 0.00788 * code), rel=5e-3)
    assert tracking.step_share(49) == pytest.approx(0.008)


#------------------------------------------------------------------------------
# Code path
#------------------------------------------------------------------------------
def test_wakeups_count_until_within_one_code():
    assert tracking.wakeup_count(49, [48, 47, 46, 45, 45], 45) == 3
    assert tracking.wakeup_count(49, [48], 48) == 0
    assert tracking.wakeup_count(45, [46, 47, 48, 49], 49) == 3


def test_wakeups_that_never_reach_the_code_read_never():
    assert tracking.wakeup_count(49, [49] * 8, 45) == tracking.NEVER
    assert tracking.wakeup_count(49, [50, 51, 52], 45) == tracking.NEVER
    assert tracking.NEVER > 8


def test_spare_edges_follow_the_last_move():
    assert tracking.spare_edges(49, [48, 47, 46, 46, 46, 46, 46]) == 3
    assert tracking.spare_edges(46, [47, 48, 49, 49]) == 0
    assert tracking.spare_edges(49, [49, 49, 49]) == 2
    assert tracking.spare_edges(49, [48, 49, 48, 49]) == -1


def test_carry_bits_count_the_widest_move():
    assert tracking.carry_bits(49, [48, 47, 46]) == 5
    assert tracking.carry_bits(46, [47, 48, 49]) == 5
    assert tracking.carry_bits(28, [29, 30, 31, 32]) == 6
    assert tracking.carry_bits(19, [18, 17]) == 2
    assert tracking.carry_bits(20, [20]) == 0


def test_reversals_count_moves_against_the_one_before():
    assert tracking.reversals(49, [48, 47, 46, 46]) == 0
    assert tracking.reversals(19, [18, 19, 18, 19]) == 3
    assert tracking.reversals(19, [20, 20, 19]) == 1


#------------------------------------------------------------------------------
# A whole record
#------------------------------------------------------------------------------
def test_figures_of_a_record():
    waves = record([48, 47, 46, 46, 46, 46, 46], searched=45)
    result = tracking.figures(waves, BENCH, POWERS)
    assert result["code_start"] == START
    assert result["code_end"] == 46
    assert result["code_search"] == 45
    assert result["code_diff"] == 1
    assert result["edges"] == EDGES
    assert result["wakeups"] == 3
    assert result["spare_edges"] == 3
    assert result["carry_bits"] == 5
    assert result["reversals"] == 0
    assert result["vstep_pct"] == pytest.approx(3.0)
    assert result["wakeup_branch_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["move_overshoot_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["master_err_pct"] == pytest.approx(0.0, abs=1e-6)
    assert result["search_steps"] == pytest.approx(0.0, abs=1e-6)


def test_the_tracked_master_is_read_before_the_reset():
    waves = record([48, 47, 46, 46, 46, 46, 46], tracked=TARGET * 0.99, master=TARGET)
    result = tracking.figures(waves, BENCH, POWERS)
    assert result["master_err_pct"] == pytest.approx(-1.0, rel=1e-6)
    assert result["master_search_err_pct"] == pytest.approx(0.0, abs=1e-6)


def test_search_steps_are_in_steps_at_the_searched_code():
    # half a step of code 46 above, then below, the searched master
    half = 0.5 / (tracking.UNITS + 46)
    for sign in (1, -1):
        waves = record([48, 47, 46, 46, 46, 46, 46], searched=46, tracked=TARGET * (1 + sign * half))
        result = tracking.figures(waves, BENCH, POWERS)
        assert result["search_steps"] == pytest.approx(0.5 * sign, rel=1e-6)
        assert result["search_pct"] == pytest.approx(100 * sign * half, rel=1e-6)
        assert result["code_diff"] == 0


def test_wakeups_are_against_the_chips_own_search():
    waves = record([48, 47, 46, 46, 46, 46, 46], searched=47)
    result = tracking.figures(waves, BENCH, POWERS)
    assert result["wakeups"] == 1
    waves = record([48, 47, 46, 46, 46, 46, 46], searched=44)
    result = tracking.figures(waves, BENCH, POWERS)
    assert result["wakeups"] == tracking.NEVER


#------------------------------------------------------------------------------
# Branch disturbance at the wake
#------------------------------------------------------------------------------
def test_a_kick_is_seen_through_a_one_us_average():
    # 2 us at +1 %, so a 1 us average reaches the full 1 %
    waves = record([48] + [47] * 6, kick=0.01, kick_branch=3)
    result = tracking.figures(waves, BENCH, POWERS)
    assert result["wakeup_branch_pct"] == pytest.approx(1.0, rel=1e-3)
    assert result["wakeup_branch_peak_pct"] == pytest.approx(1.0, rel=1e-3)


def test_the_sign_of_the_kick_is_kept():
    waves = record([48] + [47] * 6, kick=-0.004, kick_branch=6)
    result = tracking.figures(waves, BENCH, POWERS)
    assert result["wakeup_branch_pct"] == pytest.approx(-0.4, rel=1e-3)


def test_a_short_spike_reads_full_only_in_the_peak_figure():
    # 200 ns at +1 %: a fifth of it through 1 us, all of it through 100 ns
    waves = bump(record([48] + [47] * 6), 2, TFIRST + 40e-6, 0.2e-6, 0.01)
    result = tracking.figures(waves, BENCH, POWERS)
    assert result["wakeup_branch_pct"] == pytest.approx(0.2, rel=1e-2)
    assert result["wakeup_branch_peak_pct"] == pytest.approx(1.0, rel=1e-2)


def test_the_larger_kick_wins_in_either_order():
    time = np.arange(0, 100e-6, STEP)
    small = np.where((time >= 40e-6) & (time < 42e-6), 1.002e-6, 1e-6)
    large = np.where((time >= 40e-6) & (time < 42e-6), 0.995e-6, 1e-6)
    for branches in ([small, large], [large, small]):
        assert tracking.disturbance_pct(time, branches, 30e-6, 80e-6) == pytest.approx(-0.5, rel=1e-3)


def test_the_code_move_is_not_a_wakeup_disturbance():
    # every branch steps by a code 82.5 us after the wake; the window ends before
    waves = record([48] * 7)
    result = tracking.figures(waves, BENCH, POWERS)
    assert abs(result["wakeup_branch_pct"]) < 1e-9
    assert abs(result["wakeup_branch_peak_pct"]) < 1e-9


#------------------------------------------------------------------------------
# Overshoot of the code move
#------------------------------------------------------------------------------
def test_a_clean_code_move_has_no_overshoot():
    waves = record([48, 47, 46, 46, 46, 46, 46])
    result = tracking.figures(waves, BENCH, POWERS)
    assert abs(result["move_overshoot_pct"]) < 1e-9
    assert abs(result["move_overshoot_peak_pct"]) < 1e-9


def test_an_overshoot_beyond_the_new_level_is_read_in_both_directions():
    # 2 us at 0.3 % beyond the new level right after the first move, which
    # raises the branches (code down) in one record and lowers them in the other
    for codes, sign in (([48] + [48] * 6, 1), ([50] + [50] * 6, -1)):
        waves = bump(record(codes, searched=codes[0]), 5, TFIRST + MOVE, 2e-6, 0.003 * sign)
        result = tracking.figures(waves, BENCH, POWERS)
        assert result["move_overshoot_pct"] == pytest.approx(0.3 * sign, rel=1e-2)
        assert result["move_overshoot_peak_pct"] == pytest.approx(0.3 * sign, rel=1e-2)


def test_a_kick_the_wrong_way_counts_against_the_old_level():
    # the branches rise by a code, and branch 1 first dips 0.5 % below its old level
    waves = record([48] * 7, searched=48)
    new = IBRANCH * (tracking.UNITS + START) / (tracking.UNITS + 48)
    waves = bump(waves, 1, TFIRST + MOVE, 2e-6, 0.995 * IBRANCH / new - 1)
    result = tracking.figures(waves, BENCH, POWERS)
    assert result["move_overshoot_pct"] == pytest.approx(-0.5 * IBRANCH / new, rel=1e-2)


def test_a_short_overshoot_reads_full_only_in_the_peak_figure():
    waves = bump(record([48] * 7, searched=48), 0, TFIRST + MOVE + 1e-6, 0.2e-6, 0.01)
    result = tracking.figures(waves, BENCH, POWERS)
    assert result["move_overshoot_pct"] == pytest.approx(0.2, rel=2e-2)
    assert result["move_overshoot_peak_pct"] == pytest.approx(1.0, rel=2e-2)


def test_the_larger_overshoot_wins_in_either_order():
    time = np.arange(0, 100e-6, STEP)
    rise = np.where(time >= 40e-6, 1.01e-6, 1e-6)
    small = np.where((time >= 40e-6) & (time < 42e-6), rise * 1.001, rise)
    large = np.where((time >= 40e-6) & (time < 42e-6), rise * 1.004, rise)
    for branches in ([small, large], [large, small]):
        assert tracking.overshoot_pct(time, branches, 40e-6, 90e-6) == pytest.approx(0.4, rel=1e-2)


#------------------------------------------------------------------------------
# Quiescent current
#------------------------------------------------------------------------------
def test_quiescent_current_adds_a_step_a_millisecond_and_the_fsm():
    # 2 uA for 50 us is 100 pC, 0.1 uA at one step a millisecond
    waves = record([48] * 7, searched=48, step_current=2e-6)
    result = tracking.figures(waves, BENCH, POWERS)
    fsm = (0.92e-6 + 0.08 * 3e-6) / 1.2
    assert result["iq_idle_ua"] == pytest.approx(4.0, rel=1e-3)
    assert result["iq_step_ua"] == pytest.approx(0.1, rel=1e-2)
    assert result["iq_fsm_ua"] == pytest.approx(fsm * 1e6, rel=1e-6)
    assert result["iq_ua"] == pytest.approx(4.1 + fsm * 1e6, rel=1e-3)


def test_quiescent_current_at_the_fastest_step_rate():
    # one step every 83 cycles: 80/83 of the time in the step window
    waves = record([48] * 7, searched=48, step_current=2e-6)
    result = tracking.figures(waves, BENCH, POWERS)
    rate = 1 / 83e-6
    duty = 80 / 83
    expected = 4e-6 + 100e-12 * rate + (1e-6 * (1 - duty) + 3e-6 * duty) / 1.2
    assert result["iq_fastest_ua"] == pytest.approx(expected * 1e6, rel=1e-2)


def test_rate_max_is_where_the_current_reaches_the_limit():
    # 4 uA + 1/1.2 uA idle, and 100 pC + 160 fJ / 1.2 V a step: 6 uA at 5 kHz
    assert tracking.rate_max(4e-6, 100e-12, POWERS) == pytest.approx(5000, rel=1e-6)
    assert tracking.rate_max(4e-6, 200e-12, POWERS) == pytest.approx(1.16667e-6 / 3.33333e-10, rel=1e-4)


def test_rate_max_is_zero_above_the_limit_and_the_fsm_sets_the_top():
    assert tracking.rate_max(6e-6, 100e-12, POWERS) == 0.0
    assert tracking.rate_max(1e-6, 1e-15, (0.0, 0.0)) == pytest.approx(1 / 83e-6)


def test_fsm_current_weights_the_step_window():
    # 80 cycles of 1 MHz a millisecond: 8 % at 3 uW, 92 % at 1 uW
    powers = tracking.fsm_powers(POWER)
    assert powers == pytest.approx(POWERS)
    assert tracking.fsm_current(powers) == pytest.approx((0.92e-6 + 0.08 * 3e-6) / 1.2)
    with pytest.raises(tracking.MeasureError):
        tracking.fsm_current(powers, 2e4)


#------------------------------------------------------------------------------
# Bad input
#------------------------------------------------------------------------------
def test_a_power_report_without_the_windows_fails():
    with pytest.raises(tracking.MeasureError):
        tracking.fsm_powers(POWER.split("corner typ_track")[0])
    with pytest.raises(tracking.MeasureError):
        tracking.fsm_powers("")


def test_a_record_without_done_or_track_fails():
    waves = record([48] * 7)
    waves["v(done)"] = np.zeros_like(waves["time"])
    with pytest.raises(tracking.PowerupError):
        tracking.figures(waves, BENCH, POWERS)
    waves = record([48] * 7)
    waves["v(track)"] = np.zeros_like(waves["time"])
    with pytest.raises(tracking.PowerupError):
        tracking.figures(waves, BENCH, POWERS)


def test_a_record_without_the_second_search_fails():
    with pytest.raises(tracking.PowerupError):
        tracking.figures(record([48] * 7, second_done=False), BENCH, POWERS)
    waves = record([48] * 7)
    waves["v(done)"] = np.where(waves["time"] < 180e-6, 0.0, VDD)
    with pytest.raises(tracking.PowerupError):
        tracking.figures(waves, BENCH, POWERS)


def test_err_after_the_second_search_fails():
    waves = record([48] * 7)
    waves["v(err)"] = np.where(waves["time"] > TRESTART + SEARCH, VDD, 0.0)
    with pytest.raises(tracking.PowerupError):
        tracking.figures(waves, BENCH, POWERS)


def test_a_code_that_never_moves_fails():
    with pytest.raises(tracking.PowerupError):
        tracking.figures(record([START] * 7, searched=START), BENCH, POWERS)


def test_missing_edges_fail():
    with pytest.raises(tracking.PowerupError):
        tracking.figures(record([48] * 6), BENCH, POWERS)


def test_a_short_record_fails():
    waves = record([48] * 7)
    short = waves["time"] <= TRESTART + 100e-6
    waves = {name: values[short] for name, values in waves.items()}
    with pytest.raises(tracking.PowerupError):
        tracking.figures(waves, BENCH, POWERS)


def test_bench_line_must_be_complete_and_numeric(tmp_path):
    path = tmp_path / "bench.txt"
    path.write_text("1.2 0.4 0.03 400000 2e-4 2.1e-4 1e-4 7 9.1e-4\n")
    assert tracking.read_bench(path) == pytest.approx(BENCH)
    assert isinstance(tracking.read_bench(path)[7], int)
    for line in ("1.2 0.4 0.03 400000 2e-4 2.1e-4 1e-4 7\n",
                 "1.2 0.4 x 400000 2e-4 2.1e-4 1e-4 7 9.1e-4\n",
                 "1.2 0.4 0.03 400000 2e-4 2.1e-4 1e-4 7.5 9.1e-4\n",
                 "1.2 0.4 0.03 400000 2e-4 2.1e-4 1e-4 7 8e-4\n",
                 "1.2 0.4 0.03 400000 2e-4 2.1e-4 1e-4 0 9.1e-4\n"):
        path.write_text(line)
        with pytest.raises(tracking.PowerupError):
            tracking.read_bench(path)
    with pytest.raises(tracking.PowerupError):
        tracking.read_bench(tmp_path / "missing.txt")


def test_garbled_waves_fail(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(done)\n0 0\n1e-6 1.2\n")
    with pytest.raises(tracking.PowerupError):
        tracking.read_waves(path)
