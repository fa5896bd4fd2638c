#------------------------------------------------------------------------------
# test_gmr.py  Tests of the gmr bench arithmetic
#------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from gmr_measure import (MeasureError, check_temperature, code_bits, gm_from_step, gm_r,
                         parse_values, resistance, sar_search, worst_drift_pct)


#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------
def test_gm_of_an_exponential_diode():
    # I = Is*exp(V/(n*UT)) has gm = I/(n*UT), about 29.7 uS at 1 uA
    n_ut = 1.3 * 0.025852
    volts = lambda current: n_ut * math.log(current / 1e-12)
    step = 10e-9
    gm = gm_from_step(1e-6 + step, volts(1e-6 + step), 1e-6 - step, volts(1e-6 - step))
    assert gm == pytest.approx(1e-6 / n_ut, rel=1e-4)


def test_gm_times_r_of_an_ideal_core():
    # I*R = UT*ln(8) and gm = I/(n*UT) give gm*R = ln(8)/n
    r = 0.025852 * math.log(8) / 1e-6
    gm = 1e-6 / (1.3 * 0.025852)
    assert gm_r(gm, r) == pytest.approx(math.log(8) / 1.3, rel=1e-9)
    assert resistance(0.0537, 1e-6) == pytest.approx(53.7e3)


def test_sar_finds_the_code_of_a_linear_array():
    # R = 0.6*Rnom + code*Rnom/127 with I = V/R; 1 uA needs R = Rnom at code 50.8
    rnom = 57e3
    current = lambda code: 0.057 / (0.6 * rnom + code * rnom / 127)
    code = sar_search(current, 1e-6)
    assert code == 50
    assert current(code) > 1e-6 > current(code + 1)


def test_sar_keeps_a_bit_only_when_the_current_is_high():
    assert sar_search(lambda code: 2e-6, 1e-6) == 127
    assert sar_search(lambda code: 0.5e-6, 1e-6) == 0


def test_code_bits_are_lsb_first():
    assert code_bits(37) == [1, 0, 1, 0, 0, 1, 0]
    with pytest.raises(MeasureError):
        code_bits(128)


#------------------------------------------------------------------------------
# Worst of temperatures
#------------------------------------------------------------------------------
def test_worst_drift_picks_the_cold_end():
    drift, temp = worst_drift_pct({0: 1.90, 27: 2.00, 70: 1.98})
    assert (drift, temp) == (pytest.approx(5.0), 0)


def test_worst_drift_picks_the_hot_end():
    drift, temp = worst_drift_pct({0: 1.98, 27: 2.00, 70: 2.10})
    assert (drift, temp) == (pytest.approx(5.0), 70)


def test_worst_drift_counts_a_fall_as_much_as_a_rise():
    assert worst_drift_pct({0: 2.06, 27: 2.00, 70: 1.90})[0] == pytest.approx(5.0)


#------------------------------------------------------------------------------
# Missing or garbled input
#------------------------------------------------------------------------------
def test_worst_drift_needs_every_temperature():
    with pytest.raises(MeasureError):
        worst_drift_pct({0: 1.9, 27: 2.0})
    with pytest.raises(MeasureError):
        worst_drift_pct({0: 1.9, 27: float("nan"), 70: 2.0})
    with pytest.raises(MeasureError):
        worst_drift_pct({0: 1.9, 27: None, 70: 2.0})


def test_gm_rejects_a_swapped_step():
    with pytest.raises(MeasureError):
        gm_from_step(-10e-9, 0.1, 10e-9, 0.1003)
    with pytest.raises(MeasureError):
        gm_from_step(10e-9, 0.1, -10e-9, 0.1003)


def test_resistance_and_product_reject_bad_values():
    for voltage, current in ((0.05, 0.0), (0.05, -1e-6), (float("inf"), 1e-6)):
        with pytest.raises(MeasureError):
            resistance(voltage, current)
    with pytest.raises(MeasureError):
        gm_r(-3e-5, 5.7e4)


def test_sar_fails_without_a_current():
    with pytest.raises(MeasureError):
        sar_search(lambda code: None, 1e-6)
    with pytest.raises(MeasureError):
        sar_search(lambda code: 0.0, 1e-6)


def test_parse_values_reads_and_rejects():
    text = "i_rtop = 1.0e-06\nv_rtop = 5.8e-02\nnoise line\n"
    assert parse_values(text, ("i_rtop", "v_rtop")) == {"i_rtop": 1e-6, "v_rtop": 0.058}
    with pytest.raises(MeasureError):
        parse_values(text, ("i_rtop", "v_vbp"))
    with pytest.raises(MeasureError):
        parse_values("i_rtop = 1.0e-0x6\n", ("i_rtop",))
    with pytest.raises(MeasureError):
        parse_values("i_rtop = 1e-6\ni_rtop = 2e-6\n", ("i_rtop",))


def test_temperature_check():
    log = "Doing analysis at TEMP = 70.000000 and TNOM = 27.000000\n"
    check_temperature(log, 70)
    with pytest.raises(MeasureError):
        check_temperature(log, 0)
    with pytest.raises(MeasureError):
        check_temperature("no analysis\n", 27)
