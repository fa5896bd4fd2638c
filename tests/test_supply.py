#------------------------------------------------------------------------------
# test_supply.py  Tests of the supply bench arithmetic
#------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from gmr_measure import MeasureError
from supply_measure import change_pct, check_supply, master_current, worst_change

BAD_NUMBERS = (0.0, -1e-6, float("nan"), float("inf"), None, "1e-6", True)


#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------
def test_change_of_a_rising_master():
    # 0.991 uA calibrated, 1.013 uA read at the other supply
    assert change_pct(0.991e-6, 1.013e-6) == pytest.approx(2.21998, abs=1e-4)
    assert change_pct(1.000e-6, 1.005e-6) == pytest.approx(0.5, rel=1e-9)


def test_change_of_a_falling_master():
    assert change_pct(1.005e-6, 1.000e-6) == pytest.approx(-0.497512, abs=1e-5)
    assert change_pct(2e-6, 1e-6) == pytest.approx(-50.0, rel=1e-12)


def test_change_is_zero_for_a_held_master():
    assert change_pct(1.0e-6, 1.0e-6) == 0.0


def test_master_current_passes_a_forward_current():
    assert master_current(1.0023e-6) == 1.0023e-6


#------------------------------------------------------------------------------
# Worst of both directions
#------------------------------------------------------------------------------
def test_worst_change_picks_the_larger_fall():
    assert worst_change({"rising": 0.27, "falling": -0.38}) == (-0.38, "falling")
    assert worst_change({"falling": -0.38, "rising": 0.27}) == (-0.38, "falling")


def test_worst_change_picks_the_larger_rise():
    assert worst_change({"rising": 0.41, "falling": -0.12}) == (0.41, "rising")
    assert worst_change({"falling": -0.12, "rising": 0.41}) == (0.41, "rising")


def test_worst_change_keeps_the_sign():
    assert worst_change({"rising": -0.05, "falling": -0.32}) == (-0.32, "falling")
    assert worst_change({"rising": 0.30, "falling": 0.02}) == (0.30, "rising")


#------------------------------------------------------------------------------
# Supply check
#------------------------------------------------------------------------------
def test_supply_within_tolerance_passes():
    check_supply(1.0805, 1.08)
    check_supply(1.3191, 1.32)
    check_supply(1.08, 1.08, tolerance=0.0)


def test_supply_off_tolerance_fails():
    for measured in (1.0815, 1.0785, 1.32, 0.0):
        with pytest.raises(MeasureError):
            check_supply(measured, 1.08)
    with pytest.raises(MeasureError):
        check_supply(1.083, 1.08, tolerance=2e-3)


#------------------------------------------------------------------------------
# Missing or garbled input
#------------------------------------------------------------------------------
def test_master_current_refuses_bad_values():
    for value in BAD_NUMBERS:
        with pytest.raises(MeasureError):
            master_current(value)


def test_change_refuses_bad_currents():
    for value in BAD_NUMBERS:
        with pytest.raises(MeasureError):
            change_pct(value, 1e-6)
        with pytest.raises(MeasureError):
            change_pct(1e-6, value)


def test_supply_check_refuses_bad_values():
    for value in (float("nan"), None, "1.08"):
        with pytest.raises(MeasureError):
            check_supply(value, 1.08)
        with pytest.raises(MeasureError):
            check_supply(1.08, value)


def test_worst_change_fails_on_empty_or_garbled_input():
    with pytest.raises(MeasureError):
        worst_change({})
    with pytest.raises(MeasureError):
        worst_change({"rising": 0.27, "falling": float("nan")})
    with pytest.raises(MeasureError):
        worst_change({"rising": None, "falling": 0.1})
