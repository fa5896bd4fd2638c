#------------------------------------------------------------------------------
# test_model.py  Tests of the error model and its bench's arithmetic
#------------------------------------------------------------------------------
import importlib.util
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "rtl"))
import analog_chain
import burnish_band
import burnish_model as model
from gmr_measure import MeasureError
from model_measure import (top_loads, check_converged, check_sweep, chi2_quantile, device_line, finger_shares,
                           integrated_rms,
                           mismatch_header, offset_sigma, read_raw, relative_sigma, residual_fraction,
                           section_header, seed_comparison, settled_ratio, sheet_spread,
                           sigma_ratio_range, staircase_offset)
from powerup import read_table

# the bench script, whose name the model folder would shadow
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

BITS = 7
CODES = 1 << BITS
RNOM = 67.4e3
LSB = RNOM / 127
VREF = 0.4
REXT = 400e3


#------------------------------------------------------------------------------
# Synthetic corner
#------------------------------------------------------------------------------
def linear_sweep(vdd=1.2, temp=27, volts=0.0674, ratio=1.0):
    """I = V / (0.6 Rnom + code LSB), with V chosen so that 1 uA falls at code 50.8."""
    r = 0.6 * RNOM + np.arange(CODES) * LSB
    master = volts / r
    return {"vdd": vdd, "temp": temp, "i_master": list(master), "i_replica": list(master * ratio),
            "v_rtop": list(master * r), "i_rtop": list(master)}


# The master's step at code 50 of the linear array. The test band is one
# step each side there: up a step, base half a step and band pieces of a
# sixteenth to half a step, of which band code 8 (codes 42 to 50) takes the last.
FINGER = LSB / (0.6 * RNOM + 50 * LSB)
FINGERS = {"up": FINGER, "base": FINGER / 2, "pieces": [FINGER * 2 ** k / 16 for k in range(4)]}


def parameters(sweeps=None, **sigma):
    return {
        "corner": "tt", "bits": BITS, "fixed_units": 76, "vdd": 1.2, "temp": 27, "hold_temp": 27,
        "vref": VREF, "rext": REXT, "seeds": 400, "seed": 1, "bands_pct": [3, 1],
        "sigma": {"replica": 0.0, "offset_v": 0.0, "unit": 0.0, "sheet": 0.0, **sigma},
        "offset_mean_v": 0.0, "replica_hold": 1.0, "strobe": {"currents": [0.7e-6, 1.2e-6], "shares": [0.0, 0.0]},
        "fingers": json.loads(json.dumps(FINGERS)),
        "sweeps": sweeps or [linear_sweep()],
    }


@pytest.fixture
def params_file(tmp_path):
    def write(content):
        path = tmp_path / "params.json"
        path.write_text(content if isinstance(content, str) else json.dumps(content))
        return path
    return write


def loaded(params_file, **sigma):
    return model.load(params_file(parameters(**sigma)))


#------------------------------------------------------------------------------
# Search and error, known answers
#------------------------------------------------------------------------------
def test_linear_array_lands_on_the_known_code(params_file):
    # 0.0674 V over 0.6 Rnom + code LSB is 1 uA at code 50.8: codes up to 50 read above
    params = loaded(params_file)
    code, error = model.nominal(params, params["sweeps"][0])
    assert code == 50
    expected = 0.0674 / (0.6 * RNOM + 50 * LSB) * REXT / VREF - 1
    assert error == pytest.approx(expected, rel=1e-12)
    assert 0 < error < 0.01


def test_search_keeps_a_bit_only_while_the_pin_is_above_vref():
    high = np.full(CODES, 2 * VREF / REXT)
    low = np.full(CODES, 0.5 * VREF / REXT)
    assert model.sar(high, REXT, VREF, 0.0, BITS)[0] == 127
    assert model.sar(low, REXT, VREF, 0.0, BITS)[0] == 0


def test_a_doubled_rext_moves_the_code_to_half_the_current(params_file):
    params = loaded(params_file)
    replica = np.array(params["sweeps"][0]["i_replica"])
    assert model.sar(replica, REXT, VREF, 0.0, BITS)[0] == 50
    # 0.5 uA needs 134.8 kOhm, beyond the array, so every bit is kept
    assert model.sar(replica, 2 * REXT, VREF, 0.0, BITS)[0] == 127
    assert model.master_error(1e-6, REXT, VREF) == pytest.approx(0.0)
    assert model.master_error(1e-6, 2 * REXT, VREF) == pytest.approx(1.0)


def test_offset_of_each_sign_moves_the_code_its_own_way(params_file):
    params = loaded(params_file)
    replica = np.array(params["sweeps"][0]["i_replica"])
    # one LSB is 0.79 % of the current here, 3.2 mV at the pin
    assert model.sar(replica, REXT, VREF, 5e-3, BITS)[0] < 50
    assert model.sar(replica, REXT, VREF, -5e-3, BITS)[0] > 50
    higher, lower = model.sar(replica, REXT, VREF, [5e-3, -5e-3], BITS).tolist()
    assert higher < 50 < lower


def test_wider_replica_lowers_the_master(params_file):
    wide = model.load(params_file(parameters(sweeps=[linear_sweep(ratio=1.004)])))
    code, error = model.nominal(wide, wide["sweeps"][0])
    assert code == 51
    assert error < 0


def test_held_replica_searches_as_a_wider_replica(params_file):
    held = model.load(params_file({**parameters(), "replica_hold": 1.004}))
    wide = model.load(params_file(parameters(sweeps=[linear_sweep(ratio=1.004)])))
    assert model.nominal(held, held["sweeps"][0]) == model.nominal(wide, wide["sweeps"][0])
    assert model.nominal(held, held["sweeps"][0])[0] == 51


def test_hold_factor_of_each_side_moves_the_code_its_own_way(params_file):
    up = model.load(params_file({**parameters(), "replica_hold": 1.004}))
    down = model.load(params_file({**parameters(), "replica_hold": 0.996}))
    assert model.nominal(up, up["sweeps"][0])[1] < 0 < model.nominal(down, down["sweeps"][0])[1]
    assert up["sweeps"][0]["i_master"] == pytest.approx(down["sweeps"][0]["i_master"])


#------------------------------------------------------------------------------
# Trim array and seeds
#------------------------------------------------------------------------------
def test_sheet_scales_every_code(params_file):
    params = loaded(params_file)
    factor = model.array_factor(params, np.array([1.1]), np.zeros(1), np.zeros((1, BITS)))
    assert factor == pytest.approx(np.full((1, CODES), 1.1))


def test_segment_error_weighs_by_its_share_of_the_units(params_file):
    params = loaded(params_file)
    segments = np.zeros((1, BITS))
    segments[0, 5] = 0.01
    factor = model.array_factor(params, np.ones(1), np.zeros(1), segments)[0]
    assert factor[31] == pytest.approx(1.0)
    assert factor[32] == pytest.approx(1 + 0.01 * 32 / (76 + 32))
    assert factor[127] == pytest.approx(1 + 0.01 * 32 / (76 + 127))


def test_parts_add_up_to_the_error(params_file):
    params = loaded(params_file, replica=0.003, offset_v=0.3e-3, unit=0.004, sheet=0.03)
    terms = model.draw(params, 300, 7)
    _, errors, parts = model.calibrate(params, params["sweeps"][0], terms)
    assert np.exp(sum(parts.values())) - 1 == pytest.approx(errors, abs=1e-12)
    shares = model.shares(parts)
    assert sum(shares.values()) == pytest.approx(1.0)


def test_draws_repeat_with_a_seed(params_file):
    params = loaded(params_file, replica=0.003, offset_v=0.3e-3, unit=0.004, sheet=0.03)
    first, second = model.draw(params, 50, 3), model.draw(params, 50, 3)
    assert all(np.array_equal(first[key], second[key]) for key in first)
    assert np.std(first["segments"][:, 0]) > np.std(first["segments"][:, 6])


def test_no_random_term_gives_the_nominal_error_on_every_seed(params_file):
    params = loaded(params_file)
    _, errors, _ = model.calibrate(params, params["sweeps"][0], model.draw(params, 20, 1))
    assert errors == pytest.approx(np.full(20, model.nominal(params, params["sweeps"][0])[1]))


def test_drift_holds_the_code_of_the_hold_temperature(params_file):
    cold = linear_sweep(temp=0, volts=0.0674 * 0.95)
    warm = linear_sweep(temp=27)
    params = model.load(params_file(parameters(sweeps=[warm, cold])))
    held, table = model.drift(params)
    assert held == 50
    assert [row["temp"] for row in table] == [0, 27]
    assert table[0]["held"] == pytest.approx(0.95 * (1 + table[1]["held"]) - 1)
    assert table[0]["code"] < 50


#------------------------------------------------------------------------------
# Tracking over temperature
#------------------------------------------------------------------------------
TARGET = VREF / REXT
R0 = 0.6 * RNOM


def step_at(code):
    """The linear array's master step from code to code + 1."""
    return LSB / (R0 + code * LSB)


def replica_of(sweep):
    return np.array(sweep["i_replica"])


def sweeps_at(params, temp):
    return model.find_sweep(params, params["vdd"], temp)


def test_down_share_adds_the_pieces_of_the_band_code():
    # band codes 15 at code 0, 8 at code 50 and 2 at code 127
    table = model.band_codes(CODES)
    assert (table[0], table[50], table[127]) == (15, 8, 2)
    fingers = {"up": 1e-3, "base": 5e-3, "pieces": [1e-4, 2e-4, 4e-4, 8e-4]}
    down = model.down_shares(fingers, table)
    assert down[[0, 50, 127]] == pytest.approx([5e-3 + 15e-4, 5e-3 + 8e-4, 5e-3 + 2e-4])
    # the pieces taken in the other order give other shares
    reversed_down = model.down_shares({**fingers, "pieces": [8e-4, 4e-4, 2e-4, 1e-4]}, table)
    assert reversed_down[[50, 127]] == pytest.approx([5e-3 + 1e-4, 5e-3 + 4e-4])


def test_loaded_band_follows_the_table(params_file):
    params = loaded(params_file)
    assert params["fingers"]["up"] == pytest.approx(FINGER)
    assert params["down"][50] == pytest.approx(FINGER)
    assert params["down"][0] == pytest.approx(FINGER * (0.5 + 15 / 16))
    assert params["down"][127] == pytest.approx(FINGER * (0.5 + 2 / 16))


def test_band_moves_toward_the_target_from_either_side():
    assert model.band(TARGET, REXT, VREF, 0.0, 0.01, 0.01) == 0
    assert model.band(0.98 * TARGET, REXT, VREF, 0.0, 0.01, 0.01) == -1
    assert model.band(1.02 * TARGET, REXT, VREF, 0.0, 0.01, 0.01) == 1
    assert model.band(0.995 * TARGET, REXT, VREF, 0.0, 0.01, 0.01) == 0
    assert model.band(1.005 * TARGET, REXT, VREF, 0.0, 0.01, 0.01) == 0


def test_band_reads_the_up_finger_low_and_the_down_pieces_high():
    # up 1 %, down 2 %: the band runs from 0.990 to 1.0204 of the target
    assert model.band(0.985 * TARGET, REXT, VREF, 0.0, 0.01, 0.02) == -1
    assert model.band(1.015 * TARGET, REXT, VREF, 0.0, 0.01, 0.02) == 0
    assert model.band(1.025 * TARGET, REXT, VREF, 0.0, 0.01, 0.02) == 1
    # and the other way round, from 0.980 to 1.0101
    assert model.band(0.985 * TARGET, REXT, VREF, 0.0, 0.02, 0.01) == 0
    assert model.band(1.015 * TARGET, REXT, VREF, 0.0, 0.02, 0.01) == 1
    assert model.band([0.975 * TARGET, 1.015 * TARGET], REXT, VREF, 0.0, 0.02, [0.01, 0.02]).tolist() == [-1, 0]


def test_band_offset_of_each_sign_moves_its_own_way():
    # 5 mV is 1.25 % of VREF, beyond a 1 % finger
    assert model.band([TARGET, TARGET], REXT, VREF, [5e-3, -5e-3], 0.01, 0.01).tolist() == [-1, 1]
    assert model.band([TARGET, TARGET], REXT, VREF, [-5e-3, 5e-3], 0.01, 0.01).tolist() == [1, -1]
    assert model.band(TARGET, REXT, VREF, 3e-3, 0.01, 0.01) == 0


@pytest.mark.parametrize("scale, fresh, tracked", [(1.03, 54, 54), (0.96, 45, 46)])
def test_tracked_code_follows_a_target_moved_by_a_few_percent(scale, fresh, tracked):
    # 1 uA moves from code 50.8 to 54.6 at +3 % and to 45.7 at -4 %. Tracking
    # stops once the pin lies within a finger, which going down is one code
    # short of the search.
    replica = replica_of(linear_sweep(volts=0.0674 * scale))
    assert model.sar(replica, REXT, VREF, 0.0, BITS)[0] == fresh
    code, steps, stuck = model.track(replica, REXT, VREF, 0.0, FINGER, np.full(CODES, FINGER), 50)
    assert code[0] == tracked
    assert steps[0] == abs(tracked - 50)
    assert not stuck[0]
    assert abs(code[0] - fresh) <= 1


def test_tracking_takes_the_down_share_of_the_code_it_stands_on():
    # A flat replica 1 % high moves up while the down share is below 0.99 %,
    # and stops on code 53, the first whose share is larger.
    down = np.full(CODES, 0.005)
    down[53] = 0.02
    code, steps, stuck = model.track(np.full(CODES, 1.01 * TARGET), REXT, VREF, 0.0, 0.005, down, 50)
    assert (code[0], steps[0], stuck[0]) == (53, 3, False)


def test_a_band_narrower_than_the_step_stops_at_the_step_limit():
    # the code toggles between 50 and 51 on every step
    replica = replica_of(linear_sweep())
    code, steps, stuck = model.track(replica, REXT, VREF, 0.0, 1e-5, np.full(CODES, 1e-5), 50, limit=32)
    assert code[0] in (50, 51)
    assert steps[0] == 32
    assert stuck[0]


def test_tracking_stops_at_the_end_of_the_array():
    high = np.full(CODES, 2 * TARGET)
    down = np.full(CODES, FINGER)
    code, steps, stuck = model.track(high, REXT, VREF, 0.0, FINGER, down, 120)
    assert (code[0], steps[0], stuck[0]) == (127, 7, False)
    code, steps, stuck = model.track(np.full(CODES, 0.5 * TARGET), REXT, VREF, 0.0, FINGER, down, 3)
    assert (code[0], steps[0], stuck[0]) == (0, 3, False)


def test_tracking_decisions_ignore_the_hold_factor(params_file):
    # The search sees 0.99 of the DC replica and stops at code 49, 1.4 % high
    # on the DC current, so tracking with gates joined moves it to code 50.
    # 20 C then starts from code 50.
    cold = linear_sweep(temp=20, volts=0.0674 * 0.97)
    params = model.load(params_file({**parameters([linear_sweep(), cold]), "replica_hold": 0.99}))
    sweep = model.find_sweep(params, 1.2, 27)
    assert sweep["i_replica"] == pytest.approx(0.99 * sweep["i_replica_dc"])
    assert model.nominal(params, sweep)[0] == 49
    cold_row, row = model.drift_seeds(params, model.draw(params, 4, 1))
    assert row["code"].tolist() == [50] * 4
    assert row["steps"].tolist() == [1] * 4
    assert cold_row["code"].tolist() == [47] * 4
    assert cold_row["steps"].tolist() == [3] * 4


def test_tracking_runs_out_from_the_hold_temperature(params_file):
    # 50 C follows from the code of 40 C, 20 C from the code of 27 C and 10 C
    # from the code of 20 C
    sweeps = [linear_sweep(), linear_sweep(temp=40, volts=0.0674 * 1.03),
              linear_sweep(temp=50, volts=0.0674 * 1.06), linear_sweep(temp=10, volts=0.0674 * 0.94),
              linear_sweep(temp=20, volts=0.0674 * 0.97)]
    params = model.load(params_file(parameters(sweeps)))
    rows = model.drift_seeds(params, model.draw(params, 3, 1))
    assert [row["temp"] for row in rows] == [10, 20, 27, 40, 50]
    assert [int(row["code"][0]) for row in rows] == [44, 47, 50, 54, 58]
    assert [int(row["steps"][0]) for row in rows] == [3, 3, 0, 4, 4]
    assert [int(row["fresh_code"][0]) for row in rows] == [43, 46, 50, 54, 58]


@pytest.mark.parametrize("cold, warm, worst", [(0.88, 1.10, -12.0), (0.90, 1.12, 12.0)])
def test_drift_worst_of_each_way(params_file, cold, warm, worst):
    sweeps = [linear_sweep(), linear_sweep(temp=0, volts=0.0674 * cold), linear_sweep(temp=70, volts=0.0674 * warm)]
    params = model.load(params_file(parameters(sweeps)))
    figures = dict(model.drift_report(params, model.draw(params, 20, 1)))
    _, error = model.nominal(params, sweeps_at(params, 27))
    held = (1 + error) * (1 + worst / 100) - 1
    assert figures["drift_held_worst_pct"] == pytest.approx(held * 100, rel=1e-9)
    assert abs(figures["drift_fresh_worst_pct"]) < 100 * FINGER
    assert abs(figures["drift_tracked_worst_pct"]) < 100 * FINGER
    assert figures["drift_tracked_mean_27c_pct"] == pytest.approx(error * 100)
    assert figures["track_stuck"] == 0
    assert figures["track_steps_max"] >= 10


def test_stuck_seeds_are_counted(params_file):
    narrow = {"up": 1e-5, "base": 1e-5, "pieces": [1e-5] * 4}
    params = model.load(params_file({**parameters([linear_sweep(), linear_sweep(temp=70, volts=0.0674 * 1.1)]),
                                     "fingers": narrow}))
    figures = dict(model.drift_report(params, model.draw(params, 20, 1)))
    assert figures["track_stuck"] == 40
    assert figures["track_steps_max"] == model.TRACK_LIMIT


#------------------------------------------------------------------------------
# Band against the step
#------------------------------------------------------------------------------
def test_code_steps_of_the_linear_array(params_file):
    steps = model.code_steps(sweeps_at(loaded(params_file), 27))
    assert len(steps) == CODES
    assert steps[0] == pytest.approx(step_at(0))
    assert steps[50] == pytest.approx(FINGER)
    assert steps[126] == pytest.approx(step_at(126))
    # the top code has no step above it and takes the one below
    assert steps[127] == steps[126]
    assert 0.0131 < steps[0] < 0.0132 and 0.0049 < steps[126] < 0.0050


def test_band_edges_of_a_replica_equal_to_the_master(params_file):
    params = loaded(params_file)
    edges = model.band_edges(params)
    down = params["down"]
    # code 50: down is the base and band code 8's piece, one step in all
    assert edges["low"][50] == pytest.approx(1 / (1 + FINGER) - 1)
    assert edges["high"][50] == pytest.approx(1 / (1 - down[50]) - 1)
    assert down[50] == pytest.approx(FINGER)
    assert edges["search_low"][50] == pytest.approx(0.0)
    assert edges["search_high"][50] == pytest.approx(FINGER)
    # the band lies below the target on one side and above it on the other
    assert np.all(edges["low"] < 0) and np.all(edges["high"] > 0)


@pytest.mark.parametrize("hold, offset", [(1.004, 0.0), (1.0, 0.4e-3)])
def test_band_edges_move_with_the_hold_factor_and_the_offset(params_file, hold, offset):
    base = model.band_edges(loaded(params_file))
    changed = parameters()
    changed["replica_hold"] = hold
    changed["offset_mean_v"] = offset
    edges = model.band_edges(model.load(params_file(changed)))
    level = (VREF + offset) / VREF
    # the held replica moves only the search's window, the offset every edge
    assert edges["search_low"][50] == pytest.approx(level / hold - 1)
    assert edges["low"][50] == pytest.approx(level * (1 + base["low"][50]) - 1)
    assert edges["high"][50] == pytest.approx(level * (1 + base["high"][50]) - 1)


def test_band_width_text_names_the_narrowest_and_widest(params_file):
    params = loaded(params_file)
    width = (params["fingers"]["up"] + params["down"]) * 100
    assert model.band_width_text(params) == f"{width.min():.2f} to {width.max():.2f} %"
    assert width.min() < width.max()


def test_half_band_over_step_of_known_shares():
    ratio = model.half_band_over_step(0.002, np.array([0.004, 0.010, 0.001]), np.array([0.006, 0.006, 0.006]))
    assert ratio == pytest.approx([0.5, 1.0, 0.25])
    with pytest.raises(model.ModelError):
        model.half_band_over_step(0.002, np.array([0.004, 0.004]), np.array([0.006, 0.0]))
    with pytest.raises(model.ModelError):
        model.half_band_over_step(0.002, np.array([0.004, 0.004]), np.array([0.006, float("nan")]))


def test_codes_in_use_join_the_fresh_and_tracked_codes():
    rows = [{"fresh_code": np.array([50, 51]), "code": np.array([52, 50])},
            {"fresh_code": np.array([47, 48]), "code": np.array([48, 48])}]
    assert model.codes_in_use(rows).tolist() == [47, 48, 50, 51, 52]


@pytest.mark.parametrize("fresh, tracked", [(np.array([44]), np.array([50])), (np.array([50]), np.array([44]))])
def test_band_report_over_the_codes_in_use(params_file, fresh, tracked):
    # Codes 42 to 50 take band code 8, so the band is 2 FINGER wide and h / s
    # is (R0 + c LSB) / (R0 + 50 LSB): below 1 at code 44, 1 at code 50.
    params = loaded(params_file)
    figures = dict(model.band_report(params, [{"fresh_code": fresh, "code": tracked}]))
    assert (figures["track_code_min"], figures["track_code_max"]) == (44, 50)
    assert figures["track_half_band_over_step_min"] == pytest.approx((R0 + 44 * LSB) / (R0 + 50 * LSB))
    assert figures["track_half_band_over_step_max"] == pytest.approx(1.0)
    assert figures["track_band_min_pct"] == pytest.approx(100 * FINGER * (1.5 + 2 / 16))
    assert figures["track_band_max_pct"] == pytest.approx(100 * FINGER * (1.5 + 15 / 16))


@pytest.mark.parametrize("shares, toggling, resting", [
    ({"up": 1e-5, "base": 1e-5, "pieces": [1e-5] * 4}, CODES, 0),
    ({"up": 0.02, "base": 0.02, "pieces": [1e-5] * 4}, 0, CODES),
])
def test_toggling_and_resting_codes_are_counted_over_every_code(params_file, shares, toggling, resting):
    # a band far below the smallest step (0.49 %) toggles everywhere, and one
    # far above twice the largest (1.31 %) rests everywhere
    params = model.load(params_file({**parameters(), "fingers": shares}))
    rows = [{"fresh_code": np.array([50]), "code": np.array([50])}]
    figures = dict(model.band_report(params, rows))
    assert (figures["track_toggling_codes"], figures["track_resting_codes"]) == (toggling, resting)


def test_toggling_and_resting_codes_of_the_test_band(params_file):
    # With the test band 2 % wider, h / s = 1.02 (0.75 + k(c) / 32) (R0 + c LSB)
    # / (R0 + 50 LSB), k(c) the band code, and no code lies on a limit.
    wider = {"up": FINGER * 1.02, "base": FINGER * 1.02 / 2,
             "pieces": [FINGER * 1.02 * 2 ** k / 16 for k in range(4)]}
    params = model.load(params_file({**parameters(), "fingers": wider}))
    table = model.band_codes(CODES)
    ratio = 1.02 * (0.75 + table / 32) * (R0 + np.arange(CODES) * LSB) / (R0 + 50 * LSB)
    ratio[127] = 1.02 * (0.75 + table[127] / 32) * (R0 + 126 * LSB) / (R0 + 50 * LSB)
    assert np.min(np.abs(ratio - 1)) > 1e-3 and np.min(np.abs(ratio - 0.5)) > 1e-3
    figures = dict(model.band_report(params, [{"fresh_code": np.array([50]), "code": np.array([50])}]))
    assert figures["track_toggling_codes"] == int(np.sum(ratio < 0.5))
    assert figures["track_resting_codes"] == int(np.sum(ratio > 1))
    assert 0 < figures["track_resting_codes"] < CODES


def test_tracked_less_fresh_takes_the_signed_worst_in_both_orders():
    rows = [{"tracked": np.array([0.001, 0.003]), "fresh": np.array([0.0, 0.0])},
            {"tracked": np.array([0.0, 0.0]), "fresh": np.array([0.002, 0.004])}]
    differences, worst = model.tracked_less_fresh(rows)
    assert differences == pytest.approx([0.002, -0.003])
    assert worst == pytest.approx(-0.003)
    differences, worst = model.tracked_less_fresh(rows[::-1])
    assert worst == pytest.approx(-0.003)
    assert model.tracked_less_fresh(rows[:1])[1] == pytest.approx(0.002)
    with pytest.raises(model.ModelError):
        model.tracked_less_fresh([])


def test_drift_report_prints_the_band_figures(params_file):
    # The target falls 4 % at 0 C: the search takes code 45 and tracking
    # stops on 46, one code high, so the tracked mean lies one step low.
    sweeps = [linear_sweep(), linear_sweep(temp=0, volts=0.0674 * 0.96)]
    params = model.load(params_file(parameters(sweeps)))
    figures = dict(model.drift_report(params, model.draw(params, 5, 1)))
    fresh = 0.0674 * 0.96 / (R0 + 45 * LSB) * REXT / VREF - 1
    tracked = 0.0674 * 0.96 / (R0 + 46 * LSB) * REXT / VREF - 1
    assert figures["drift_tracked_less_fresh_0c_pct"] == pytest.approx((tracked - fresh) * 100)
    assert figures["drift_tracked_less_fresh_27c_pct"] == pytest.approx(0.0)
    assert figures["drift_tracked_less_fresh_worst_pct"] == pytest.approx((tracked - fresh) * 100)
    assert figures["drift_tracked_less_fresh_worst_pct"] < -0.5
    assert (figures["track_code_min"], figures["track_code_max"]) == (45, 50)
    assert figures["track_half_band_over_step_max"] == pytest.approx(1.0)
    assert figures["track_up_pct"] == pytest.approx(100 * FINGER)
    assert figures["track_base_pct"] == pytest.approx(50 * FINGER)
    assert [figures[f"track_piece{k}_pct"] for k in range(4)] == pytest.approx([100 * FINGER * 2 ** k / 16
                                                                                for k in range(4)])
    assert figures["track_stuck"] == 0


def test_model_prints_every_band_figure(params_file, capsys):
    path = params_file(parameters(replica=0.003, offset_v=0.3e-3, unit=0.004, sheet=0.03))
    assert model.main(["burnish_model.py", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name in ("track_stuck", "track_half_band_over_step_min", "track_half_band_over_step_max",
                 "track_toggling_codes", "track_resting_codes", "drift_tracked_less_fresh_27c_pct",
                 "drift_tracked_less_fresh_worst_pct", "drift_tracked_worst_pct"):
        assert name in printed


@pytest.mark.parametrize("change", [
    lambda p: p.pop("fingers"),
    lambda p: p.__setitem__("fingers", 0.008),
    lambda p: p.__setitem__("finger", 0.008) or p.pop("fingers"),
    lambda p: p["fingers"].pop("up"),
    lambda p: p["fingers"].pop("pieces"),
    lambda p: p["fingers"].__setitem__("up", -0.001),
    lambda p: p["fingers"].__setitem__("base", 0.0),
    lambda p: p["fingers"].__setitem__("up", "0.008"),
    lambda p: p["fingers"].__setitem__("base", True),
    lambda p: p["fingers"].__setitem__("up", 0.06),
    lambda p: p["fingers"].__setitem__("pieces", [1e-4, 2e-4, 4e-4]),
    lambda p: p["fingers"].__setitem__("pieces", [1e-4, 2e-4, 4e-4, None]),
    lambda p: p["fingers"].__setitem__("pieces", 1e-4),
    lambda p: p.__setitem__("hold_temp", 30),
])
def test_missing_or_garbled_fingers_or_hold_temperature_fail(params_file, change):
    params = parameters()
    change(params)
    with pytest.raises(model.ModelError):
        model.load(params_file(params))


def test_band_table_must_cover_the_array():
    with pytest.raises(model.ModelError):
        model.band_codes(64)


#------------------------------------------------------------------------------
# Statistics on known data
#------------------------------------------------------------------------------
def test_spread_of_known_errors():
    mean, sigma, worst = model.spread([1.0, -3.0, 2.0])
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx(math.sqrt(7.0))
    assert worst == -3.0


def test_worst_is_picked_in_both_orders():
    assert model.spread([-1.0, 3.0, 2.0])[2] == 3.0
    assert model.spread([3.0, 2.0, -1.0])[2] == 3.0
    assert model.spread([1.0, -4.0])[2] == -4.0
    assert model.spread([-4.0, 1.0])[2] == -4.0


def test_shares_of_independent_parts():
    a = np.array([1.0, -1.0, 1.0, -1.0])
    b = np.array([2.0, 2.0, -2.0, -2.0])
    shares = model.shares({"a": a, "b": b})
    assert shares["a"] == pytest.approx(0.2)
    assert shares["b"] == pytest.approx(0.8)


def test_a_cancelled_part_takes_no_share():
    a = np.array([1.0, -1.0, 1.0, -1.0])
    b = np.array([2.0, 2.0, -2.0, -2.0])
    shares = model.shares({"a": a, "b": b, "c": -a})
    assert shares["b"] == pytest.approx(1.0)
    assert shares["a"] + shares["c"] == pytest.approx(0.0)


def test_outside_share_counts_both_signs():
    assert model.outside([0.5, -1.5, 2.0, -0.2], 1.0) == 0.5
    assert model.outside([0.5, -1.5, 2.0, -0.2], 3.0) == 0.0


def test_spread_is_reported_at_each_supply(params_file):
    # The 1.08 V sweep keeps the replica and gives a master 1 % higher, so its
    # spread moves up by about 1 pp on the same seeds.
    sweeps = [linear_sweep(), linear_sweep(vdd=1.08, volts=0.0674 * 1.01, ratio=1 / 1.01),
              linear_sweep(vdd=1.32, temp=70)]
    params = model.load(params_file({**parameters(sweeps), "sigma": {
        "replica": 0.003, "offset_v": 0.0, "unit": 0.0, "sheet": 0.0}}))
    figures = dict(model.report(params))
    assert figures["seeds"] == figures["seeds_108"] == 400
    shift = figures["spread_mean_108_pct"] - figures["spread_mean_pct"]
    assert 0.9 < shift < 1.1
    assert figures["spread_sigma_108_pct"] == pytest.approx(figures["spread_sigma_pct"], rel=0.1)
    assert "outside_1pct_108" in figures and "share_replica_108" in figures
    assert not any(name.endswith("_132") or "_132_" in name for name in figures)


def test_tagged_names_keep_their_unit():
    assert model.tagged("spread_mean_pct", "") == "spread_mean_pct"
    assert model.tagged("spread_mean_pct", "108") == "spread_mean_108_pct"
    assert model.tagged("code_min", "132") == "code_min_132"


#------------------------------------------------------------------------------
# Parameter file
#------------------------------------------------------------------------------
def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.load(tmp_path / "none.json")
    assert model.main(["burnish_model.py", str(tmp_path / "none.json")]) == 1


def test_garbled_parameter_file_fails(params_file):
    with pytest.raises(model.ModelError, match="not JSON"):
        model.load(params_file("{ bits: 7"))


@pytest.mark.parametrize("change", [
    lambda p: p.pop("rext"),
    lambda p: p["sigma"].pop("offset_v"),
    lambda p: p["sweeps"][0]["i_master"].pop(),
    lambda p: p["sweeps"][0]["i_replica"].__setitem__(3, "0.1u"),
    lambda p: p["sweeps"][0]["i_rtop"].__setitem__(3, -1e-6),
    lambda p: p["sigma"].__setitem__("replica", -0.01),
    lambda p: p.__setitem__("temp", 70),
    lambda p: p.__setitem__("bits", True),
])
def test_incomplete_parameter_file_fails(params_file, change):
    params = parameters()
    change(params)
    with pytest.raises(model.ModelError):
        model.load(params_file(params))


def test_nan_in_parameter_file_fails(params_file):
    text = json.dumps(parameters()).replace('"vref": 0.4', '"vref": NaN')
    with pytest.raises(model.ModelError, match="vref"):
        model.load(params_file(text))


#------------------------------------------------------------------------------
# Bench arithmetic
#------------------------------------------------------------------------------
def test_flat_noise_integrates_to_density_times_root_bandwidth():
    frequency = np.geomspace(0.5, 100, 47)
    assert integrated_rms(frequency, np.full(47, 2e-12)) == pytest.approx(2e-12 * math.sqrt(99.5), rel=1e-9)


def test_flicker_noise_integrates_to_a_logarithm():
    frequency = np.geomspace(0.5, 100, 5)
    density = np.sqrt(1e-20 / frequency)
    assert integrated_rms(frequency, density) == pytest.approx(math.sqrt(1e-20 * math.log(200)), rel=1e-9)


def test_noise_integration_rejects_bad_spectra():
    with pytest.raises(MeasureError):
        integrated_rms([1.0], [1e-12])
    with pytest.raises(MeasureError):
        integrated_rms([10.0, 1.0], [1e-12, 1e-12])
    with pytest.raises(MeasureError):
        integrated_rms([1.0, 10.0], [1e-12, float("nan")])


HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.lib /kit/cornerDIO.lib dio_tt
.include /kit/sg13g2_bondpad.lib
.option seed=1 reltol=1e-4 method=gear klu
.temp 27
"""


def kit_sections(path):
    return {"mos_tt", "mos_tt_mismatch", "res_typ", "res_typ_mismatch", "res_wcs", "dio_tt"}


def test_mismatch_header_switches_sections_with_a_twin():
    text = mismatch_header(HEADER, 5, kit_sections)
    assert ".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n" in text
    assert ".lib /kit/cornerRES.lib res_typ_mismatch\n" in text
    assert ".lib /kit/cornerDIO.lib dio_tt\n" in text
    assert ".option seed=5 reltol=1e-4 method=gear klu" in text
    assert ".temp 27" in text


def test_mismatch_header_without_a_twin_fails():
    with pytest.raises(MeasureError):
        mismatch_header(".lib /kit/cornerDIO.lib dio_tt\n", 5, kit_sections)
    with pytest.raises(MeasureError):
        mismatch_header(HEADER, 0, kit_sections)


def test_section_header_replaces_one_section():
    text = section_header(HEADER, "res_", "res_wcs")
    assert ".lib /kit/cornerRES.lib res_wcs\n" in text
    assert "mos_tt\n" in text
    with pytest.raises(MeasureError):
        section_header(HEADER, "hbt_", "hbt_wcs")


def test_failed_operating_points_are_caught():
    with pytest.raises(MeasureError):
        check_converged("Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(MeasureError):
        check_converged("doAnalyses: Too many iterations without convergence\n")
    check_converged("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


def test_device_line_reads_the_instance():
    text = "XMm    mm     vpg  vdd    vdd  sg13_lv_pmos w=30u l=10u ng=3  $ master\n"
    assert device_line(text, "XMm") == ("sg13_lv_pmos", "w=30u l=10u ng=3")
    with pytest.raises(MeasureError):
        device_line(text, "XMr")


def test_device_line_reads_the_project_netlists():
    dist = (ROOT / "spice" / "burnish_dist.spice").read_text()
    model_name, parameters_text = device_line(dist, "XMm")
    assert model_name == "sg13_lv_pmos" and "w=" in parameters_text and "l=" in parameters_text


def test_offset_sigma_adds_the_latch_over_the_gain():
    assert offset_sigma(0.3e-3, 4e-3, 10) == pytest.approx(0.5e-3)
    with pytest.raises(MeasureError):
        offset_sigma(0.3e-3, 4e-3, 0)


def test_sheet_spread_is_a_third_of_the_worst_corner():
    assert sheet_spread(260.0, 286.0) == pytest.approx(0.1 / 3)
    with pytest.raises(MeasureError):
        sheet_spread(286.0, 260.0)


def test_relative_sigma_of_known_copies():
    assert relative_sigma([0.99, 1.01]) == pytest.approx(0.02 / math.sqrt(2))
    with pytest.raises(MeasureError):
        relative_sigma([1.0])


def sweep_table(**change):
    table = {"v(code)": np.arange(CODES, dtype=float), "imaster": np.full(CODES, 1e-6),
             "v(ok)": np.full(CODES, 1.2), "v(pin)": np.zeros(CODES)}
    table.update(change)
    return table


def test_complete_sweep_passes():
    check_sweep("sweep", sweep_table(), CODES - 1, 1.2)


@pytest.mark.parametrize("change", [
    {"v(code)": np.arange(CODES - 1, dtype=float)},
    {"v(code)": np.r_[np.arange(CODES - 1), 126.0]},
    {"v(ok)": np.r_[np.full(CODES - 1, 1.2), 0.1]},
    {"imaster": np.r_[np.full(CODES - 1, 1e-6), -1e-9]},
])
def test_incomplete_sweep_fails(change):
    with pytest.raises(MeasureError):
        check_sweep("sweep", sweep_table(**change), CODES - 1, 1.2)


def test_columns_are_read_by_name(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v(code) imaster\n 0 1e-6\n 1 0.9e-6\n")
    columns = read_table(path, ("v(code)", "imaster"))
    assert columns["imaster"].tolist() == [1e-6, 0.9e-6]


@pytest.mark.parametrize("content", [
    "",
    " v(code) imaster\n 0 1e-6\n 1\n",
    " v(code) imaster\n 0 1e-6\n 1 0.9e-6x\n",
    " v(code) other\n 0 1e-6\n",
    " v(code) imaster\n 0 nan\n",
])
def test_garbled_columns_fail(tmp_path, content):
    path = tmp_path / "sweep.txt"
    path.write_text(content)
    with pytest.raises(MeasureError):
        read_table(path, ("v(code)", "imaster"))


def test_missing_columns_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_table(tmp_path / "none.txt", ("v(code)",))


RAW = """Title: * model branch noise
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise_n.xtrim.x0.nr1_body 1/f noise\tvoltage-density
Values:
 0\t1.0
\t2e-12
\t1e-13

 1\t10.0
\t1e-12
\t5e-14

"""


def test_raw_vectors_keep_names_with_spaces(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    vectors = read_raw(path)
    assert vectors["frequency"].tolist() == [1.0, 10.0]
    assert vectors["onoise_n.xtrim.x0.nr1_body 1/f noise"].tolist() == [1e-13, 5e-14]


def test_short_raw_file_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace("\t5e-14\n", ""))
    with pytest.raises(MeasureError):
        read_raw(path)
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "none.raw")


#------------------------------------------------------------------------------
# Strobe residual and clocked offset
#------------------------------------------------------------------------------
STROBE = {"currents": [0.7e-6, 1.2e-6], "shares": [0.008, 0.002]}


def test_strobe_share_goes_linearly_in_inverse_current():
    assert model.strobe_share(0.7e-6, STROBE) == pytest.approx(0.008)
    assert model.strobe_share(1.2e-6, STROBE) == pytest.approx(0.002)
    # halfway in 1/I between 1/0.7 and 1/1.2 uA is 1/0.8842 uA
    middle = 2 / (1 / 0.7e-6 + 1 / 1.2e-6)
    assert model.strobe_share(middle, STROBE) == pytest.approx(0.005)
    # held beyond the two steps
    assert model.strobe_share(0.5e-6, STROBE) == pytest.approx(0.008)
    assert model.strobe_share(2e-6, STROBE) == pytest.approx(0.002)
    swapped = {"currents": [1.2e-6, 0.7e-6], "shares": [0.002, 0.008]}
    assert model.strobe_share(middle, swapped) == pytest.approx(0.005)


def test_strobed_current_keeps_the_sign_of_the_step():
    strobe = {"currents": [0.7e-6, 1.2e-6], "shares": [0.01, 0.01]}
    # a step up in code takes the current down, and the pin still reads high
    assert model.strobed_current(0.8e-6, 1.0e-6, strobe) == pytest.approx(0.802e-6)
    assert model.strobed_current(1.0e-6, 0.8e-6, strobe) == pytest.approx(0.998e-6)
    assert model.strobed_current(1.0e-6, 0.8e-6, None) == 1.0e-6


def test_residual_decides_a_trial_just_below_the_threshold():
    # Flat replica at 1.001 uA except code 64 at 1.1 uA: the trial of t5 (code
    # 96 or 32) follows a step from code 64, and 1 % of a 0.1 uA step left at
    # the strobe is 1 nA, so a replica 0.5 nA below target reads above it.
    replica = np.full(CODES, 0.9995e-6)
    replica[64] = 1.1e-6
    strobe = {"currents": [0.5e-6, 2e-6], "shares": [0.01, 0.01]}
    settled = model.sar(replica, REXT, VREF, 0.0, BITS)[0]
    strobed = model.sar(replica, REXT, VREF, 0.0, BITS, strobe)[0]
    assert settled == 64
    assert strobed == 64 + 32
    # the same step the other way leaves the pin low and drops t5
    replica = np.full(CODES, 1.0005e-6)
    replica[64] = 0.9e-6
    assert model.sar(replica, REXT, VREF, 0.0, BITS)[0] == 63
    assert model.sar(replica, REXT, VREF, 0.0, BITS, strobe)[0] == 63 - 32


def test_offset_mean_moves_every_seed(params_file):
    params = model.load(params_file({**parameters(), "offset_mean_v": 5e-3}))
    terms = model.draw(params, 10, 1)
    assert terms["offset"] == pytest.approx(np.full(10, 5e-3))
    assert model.nominal(params, params["sweeps"][0])[0] < 50


@pytest.mark.parametrize("change", [
    lambda p: p.pop("strobe"),
    lambda p: p.pop("offset_mean_v"),
    lambda p: p["strobe"].__setitem__("shares", [0.01]),
    lambda p: p["strobe"].__setitem__("shares", [0.01, 1.0]),
    lambda p: p["strobe"].__setitem__("shares", [-1.2, 0.01]),
    lambda p: p["strobe"].__setitem__("currents", [1e-6, 1e-6]),
    lambda p: p["strobe"].__setitem__("currents", [1e-6, -1e-6]),
    lambda p: p.pop("replica_hold"),
    lambda p: p.__setitem__("replica_hold", 0.0),
    lambda p: p.__setitem__("replica_hold", 2.0),
    lambda p: p.__setitem__("replica_hold", "1.002"),
])
def test_bad_strobe_or_offset_fails(params_file, change):
    params = parameters()
    change(params)
    with pytest.raises(model.ModelError):
        model.load(params_file(params))


def test_settled_ratio_of_a_known_step():
    time = np.linspace(0, 20e-6, 2001)
    level = np.where(time < 10e-6, 1.0, 1.002)
    assert settled_ratio(time, level, 5e-6, 20e-6, 4e-6) == pytest.approx(1.002, abs=1e-9)
    falling = settled_ratio(time, 2.002 - level, 5e-6, 20e-6, 4e-6)
    assert falling == pytest.approx(1.0 / 1.002, abs=1e-9)


@pytest.mark.parametrize("before, after, window, level", [
    (20e-6, 5e-6, 4e-6, 1.0),
    (5e-6, 20e-6, 1e-9, 1.0),
    (5e-6, 30e-6, 4e-6, 1.0),
    (5e-6, 20e-6, 4e-6, 0.0),
    (5e-6, 20e-6, 4e-6, float("nan")),
])
def test_settled_ratio_rejects_bad_readings(before, after, window, level):
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(MeasureError):
        settled_ratio(time, np.full(time.size, level), before, after, window)


# Replica currents with the design's shares of the FSM's table.
UNIT = burnish_band.FINGER_UNIT
SHARES = {"up": burnish_band.UP, "base": burnish_band.BASE, "pieces": list(burnish_band.PIECES)}
UP, BASE, (Q0, Q1, Q2, Q3) = SHARES["up"], SHARES["base"], SHARES["pieces"]


def lowered_currents(replica, base, pieces):
    return [replica * (1 - base)] + [replica * (1 - piece) for piece in pieces]


@pytest.mark.parametrize("replica", [1.0e-6, 2.0e-6])
def test_finger_shares_of_known_currents(replica):
    raised = replica * (1 + UP)
    shares = finger_shares(replica, raised, lowered_currents(replica, BASE, SHARES["pieces"]))
    assert shares["up"] == pytest.approx(UP, rel=1e-9)
    assert shares["base"] == pytest.approx(BASE, rel=1e-9)
    assert shares["pieces"] == pytest.approx(SHARES["pieces"], rel=1e-9)
    # every finger 5 % wide of the design's, every piece 15 % wider still
    skewed = [share * 1.05 * 1.15 for share in SHARES["pieces"]]
    shares = finger_shares(replica, replica * (1 + UP * 1.05), lowered_currents(replica, BASE * 1.05, skewed))
    assert shares["pieces"] == pytest.approx(skewed, rel=1e-9)
    # the narrowest piece at 0.75 of its share, as at slow
    short = [Q0 * 0.75, Q1, Q2, Q3]
    shares = finger_shares(replica, raised, lowered_currents(replica, BASE, short))
    assert shares["pieces"][0] == pytest.approx(Q0 * 0.75, rel=1e-9)


@pytest.mark.parametrize("raised, base, pieces", [
    (1 + UP, BASE, [Q3, Q2, Q1, Q0]),
    (1 - UP, BASE, SHARES["pieces"]),
    (1 + UP, -BASE, SHARES["pieces"]),
    (1 + UP, BASE, [Q0, Q1, Q2, -Q3]),
    (1 + UP, BASE, [Q1, Q1, Q2, Q3]),
    (1 + UP, BASE, [Q0, Q1, Q3, Q3]),
    (1 + 2 * UP, 2 * BASE, [2 * Q0, 2 * Q1, 2 * Q2, 2 * Q3]),
    (1 + UP / 2, BASE / 2, [Q0 / 2, Q1 / 2, Q2 / 2, Q3 / 2]),
    (1 + UP, BASE, [0.0, Q1, Q2, Q3]),
    (1 + UP, BASE, [Q0, Q0, Q2, Q3]),
    (1 + UP, BASE, [Q0 * 0.55, Q1, Q2, Q3]),
    (1 + UP * 1.33, BASE * 1.33, [Q0 * 1.33, Q1 * 1.33, Q2 * 1.33, Q3 * 1.33]),
])
def test_finger_shares_reject_swapped_doubled_or_reversed_fingers(raised, base, pieces):
    with pytest.raises(MeasureError):
        finger_shares(1.0e-6, raised * 1.0e-6, lowered_currents(1.0e-6, base, pieces))


@pytest.mark.parametrize("replica, raised, lowered", [
    (0.0, 1.0e-6, lowered_currents(1.0e-6, BASE, SHARES["pieces"])),
    (1.0e-6, float("nan"), lowered_currents(1.0e-6, BASE, SHARES["pieces"])),
    (1.0e-6, None, lowered_currents(1.0e-6, BASE, SHARES["pieces"])),
    (1.0e-6, 1.0e-6 * (1 + UP), lowered_currents(1.0e-6, BASE, SHARES["pieces"])[:-1]),
    (1.0e-6, 1.0e-6 * (1 + UP), lowered_currents(1.0e-6, BASE, SHARES["pieces"])[:-1] + [None]),
    (1.0e-6, 1.0e-6 * (1 + UP), None),
])
def test_finger_shares_with_missing_or_garbled_currents_fail(replica, raised, lowered):
    with pytest.raises(MeasureError):
        finger_shares(replica, raised, lowered)


def test_residual_fraction_of_known_steps():
    assert residual_fraction(0.35, 0.2806, 0.28) == pytest.approx(0.6e-3 / 0.07)
    assert residual_fraction(0.28, 0.3496, 0.35) == pytest.approx(0.4e-3 / 0.07)
    # an overshoot gives a negative share
    assert residual_fraction(0.35, 0.2795, 0.28) < 0
    with pytest.raises(MeasureError):
        residual_fraction(0.28, 0.28, 0.2805)
    with pytest.raises(MeasureError):
        residual_fraction(0.35, 0.35, 0.28)
    with pytest.raises(MeasureError):
        residual_fraction(0.35, float("nan"), 0.28)


def test_staircase_offset_is_the_midpoint_of_the_flip():
    inputs = [-0.3e-3, -0.2e-3, -0.1e-3, 0.0, 0.1e-3]
    assert staircase_offset(inputs, [0, 0, 1.2, 1.2, 1.2], 0.6) == pytest.approx(-0.15e-3)
    assert staircase_offset(inputs, [0, 0, 0, 0, 1.2], 0.6) == pytest.approx(0.05e-3)


@pytest.mark.parametrize("outputs", [
    [1.2, 1.2, 1.2, 1.2, 1.2],
    [0, 0, 0, 0, 0],
    [0, 1.2, 0, 1.2, 1.2],
    [0, 0, 1.2, 1.2],
    [0, 0, float("nan"), 1.2, 1.2],
])
def test_staircase_offset_rejects_bad_decisions(outputs):
    with pytest.raises(MeasureError):
        staircase_offset([-0.3e-3, -0.2e-3, -0.1e-3, 0.0, 0.1e-3], outputs, 0.6)


def test_staircase_must_rise():
    with pytest.raises(MeasureError):
        staircase_offset([0.0, -0.1e-3, 0.1e-3], [0, 0, 1.2], 0.6)


#------------------------------------------------------------------------------
# Transistors against the model
#------------------------------------------------------------------------------
def test_chi_square_quantiles_of_the_tables():
    assert chi2_quantile(0.05, 19) == pytest.approx(10.117, abs=1e-3)
    assert chi2_quantile(0.95, 19) == pytest.approx(30.144, abs=1e-3)
    assert chi2_quantile(0.95, 1) == pytest.approx(3.8415, abs=1e-4)
    assert chi2_quantile(0.5, 2) == pytest.approx(2 * math.log(2), rel=1e-6)


def test_sigma_ratio_range_for_twenty_seeds():
    low, high = sigma_ratio_range(20)
    assert low == pytest.approx(0.7297, abs=1e-4)
    assert high == pytest.approx(1.2596, abs=1e-4)
    assert sigma_ratio_range(21)[0] > low
    with pytest.raises(MeasureError):
        sigma_ratio_range(1)
    with pytest.raises(MeasureError):
        chi2_quantile(1.0, 5)


def test_seed_comparison_of_known_errors():
    errors = [0.1, 0.5, 0.3, -0.1]
    result = seed_comparison(errors, 0.1, 0.5)
    sigma_t = np.std(errors, ddof=1)
    assert result["count"] == 4
    assert result["mean"] == pytest.approx(0.2)
    assert result["sigma"] == pytest.approx(sigma_t)
    assert result["mean_diff_se"] == pytest.approx(0.1 / (sigma_t / 2))
    assert result["sigma_ratio"] == pytest.approx(sigma_t / 0.5)
    # a model above the transistors gives a negative difference
    assert seed_comparison(errors, 0.3, 0.5)["mean_diff_se"] == pytest.approx(-0.1 / (sigma_t / 2))
    assert result["sigma_ratio_low"] < 1 < result["sigma_ratio_high"]


@pytest.mark.parametrize("errors, mean, sigma", [
    ([0.1], 0.0, 0.5),
    ([0.1, float("nan")], 0.0, 0.5),
    ([0.1, 0.2], 0.0, 0.0),
    ([0.2, 0.2], 0.0, 0.5),
    ([0.1, None], 0.0, 0.5),
])
def test_seed_comparison_rejects_bad_input(errors, mean, sigma):
    with pytest.raises(MeasureError):
        seed_comparison(errors, mean, sigma)


#------------------------------------------------------------------------------
# Wire loads of the top level
#------------------------------------------------------------------------------
TOP = (ROOT / "spice" / "burnish.spice").read_text()


def test_top_loads_read_from_the_top_level():
    loads = top_loads(TOP, ("pin", "vpg", "vcn"))
    assert loads == {"pin": "50f", "vpg": "60f", "vcn": "40f"}


def test_top_loads_follow_a_changed_line():
    changed = TOP.replace("xw_pin     pin     vss  cparasitic c=50f", "xw_pin     pin     vss  cparasitic c=50p")
    assert changed != TOP
    assert top_loads(changed, ("pin",)) == {"pin": "50p"}


@pytest.mark.parametrize("text", [
    "",
    "xw_pin pin vss cparasitic\n",
    "xw_pin pin vss cparasitic c=50f\nxw_pin2 pin vss cparasitic c=10f\n",
    "xw_pin pin vss cparasitic 50f\n",
])
def test_top_loads_missing_or_garbled_fails(text):
    with pytest.raises(MeasureError):
        top_loads(text, ("pin",))


#------------------------------------------------------------------------------
# Distribution instances
#------------------------------------------------------------------------------
def joined(lines):
    """Deck lines with their + continuations joined."""
    result = []
    for line in lines:
        if line.startswith("+") and result:
            result[-1] += " " + line[1:].strip()
        else:
            result.append(line)
    return result


def dist_ports():
    text = (ROOT / "spice" / "burnish_dist.spice").read_text().splitlines()
    line = next(line for line in joined(text) if line.lower().startswith(".subckt burnish_dist"))
    return line.split()[2:]


def instance_nodes(lines, name):
    line = next(line for line in joined(lines) if line.split()[:1] == [name])
    fields = line.split()
    assert fields[-1] == "burnish_dist"
    return dict(zip(dist_ports(), fields[1:-1])), len(fields) - 2


def test_distribution_has_the_band_ports():
    ports = dist_ports()
    assert ports[:12] == ["vdd", "vss", "vbn", "vcn", "en", "hold", "up", "down", "band0", "band1", "band2", "band3"]
    assert len(ports) == 25


def test_chain_drives_every_control_of_the_distribution_through_its_source_impedance():
    lines = analog_chain.circuit({"netlist": "dist.spice"}, "header.spice", 1.2, code=50)
    nodes, count = instance_nodes(lines, "Xdist")
    assert count == len(dist_ports())
    assert nodes["pin"] == "pin" and nodes["mret"] == "mret" and nodes["out7"] == "out7"
    for port in ("hold", "up", "down", "band0", "band1", "band2", "band3", "en"):
        node = nodes[port]
        assert node == port
        sources = [line.split() for line in lines if line.split()[:1] and line.split()[0].lower() == f"v{port}"]
        assert len(sources) == 1 and sources[0][1:3] == [f"{node}s", "0"]
        resistors = [line.split() for line in lines if line.split()[1:3] == [f"{node}s", node]]
        assert len(resistors) == 1 and resistors[0][0].startswith("R") and resistors[0][3] == analog_chain.SOURCE_R
    assert [line.split()[3] for line in lines if line.split()[:1] == ["Vband0"]] == ["0"]


def test_replica_copies_hold_every_control_low_in_the_search_state():
    nodes, count = instance_nodes(bench.replica_copy(3), "Xd3")
    assert count == len(dist_ports())
    assert all(nodes[port] == "low" for port in ("hold", "up", "down", "band0", "band1", "band2", "band3"))
    assert (nodes["en"], nodes["pin"], nodes["mret"], nodes["out0"]) == ("en", "pin3", "mret3", "vout")
