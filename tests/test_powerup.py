#------------------------------------------------------------------------------
# test_powerup.py  Tests of the power-up figures
#------------------------------------------------------------------------------
import importlib.util
import re
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "powerup.py"
sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("powerup", SCRIPT)
powerup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(powerup)

VDD    = 1.2
VREF   = 0.4
REXT   = 400e3
TRAMP  = 10e-6
STEP   = 0.05e-6                 # s, time step of the made-up record
CODE   = 50                      # t1, t4 and t5 high
MASTER = 1.01e-6                 # A, 1 % above Vref/Rext
KICK   = 10e-3                   # V, pin step at the start of each trial
TAU    = 2.5e-6                  # s, pin decay
TRIAL  = 15e-6                   # s, from the start of a trial to its strobe


def edge(time, at, low=0.0, high=VDD):
    return np.where(time < at, low, high)


def record(master=MASTER, branch_low=None, branch_high=None, done_at=161e-6, end=230e-6,
           strobes=7, iq=4e-6, dip=0.0, recover=5e-6, shift=0.0, pin=None, code=CODE, err=False,
           aborted=0):
    """A made-up power-up record with known figures.

    en falls 16 us before done_at, and every branch then drops by the share
    `dip` and climbs back linearly over `recover`. `aborted` strobes of a
    search that the FSM gave up come before the record's own, which `shift`
    moves later.
    """
    time = np.arange(0, end + shift + STEP / 2, STEP)
    branch_low = branch_low if branch_low is not None else [master] * 8
    branch_high = branch_high if branch_high is not None else [master] * 8
    en_falls = done_at - 16e-6

    imaster = np.clip((time - 12e-6 - shift) / 2e-6, 0, 1) * master
    strobe = np.zeros_like(time)
    trace = np.full_like(time, VREF)
    for k in range(aborted):
        start = 48.5e-6 + 16e-6 * k
        strobe[(time >= start) & (time < start + 0.5e-6)] = VDD
    for k in range(strobes):
        start = 48.5e-6 + 16e-6 * k + shift
        strobe[(time >= start) & (time < start + 0.5e-6)] = VDD
        after = time >= start - TRIAL
        trace[after] = VREF + KICK * np.exp(-(time[after] - start + TRIAL) / TAU)

    shape = np.ones_like(time)
    falling = (time >= en_falls + shift) & (time < en_falls + shift + recover)
    shape[falling] = 1 - dip * (1 - (time[falling] - en_falls - shift) / recover)

    waves = {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(xdut.ok)": edge(time, 9e-6 + shift),
        "v(xdut.en)": edge(time, en_falls + shift, VDD, 0.0),
        "v(done)": edge(time, done_at + shift),
        "v(err)": edge(time, done_at + shift) if err else np.zeros_like(time),
        "v(xdut.strobe)": strobe,
        "v(pin)": trace if pin is None else pin(time),
        "imaster": imaster,
    }
    for bit in range(7):
        waves[f"v(xdut.t{bit})"] = np.full_like(time, VDD if code >> bit & 1 else 0.0)
    for out in range(8):
        waves[f"i(vout{out})"] = np.where(time < 212e-6 + shift, branch_low[out], branch_high[out]) * shape
    waves["i(vsupply)"] = -(sum(waves[f"i(vout{out})"] for out in range(8)) + iq)
    return waves


def left_at_strobe():
    """Pin step still to come at a strobe of the made-up record, in %."""
    return KICK * np.exp(-(TRIAL - powerup.STROBE_LEAD) / TAU) / VREF * 100


def write(folder, waves, bench=f"{VDD} {VREF} {REXT} {TRAMP} 0"):
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    (folder / powerup.WAVES).write_text("\n".join(lines) + "\n")
    (folder / powerup.BENCH).write_text(bench + "\n")
    return folder


#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------
def test_known_record():
    result = powerup.figures(record(), VDD, VREF, REXT)
    assert result["start_us"] == pytest.approx(12 + 2 * 0.5 / 1.01, abs=1e-3)
    assert result["ok_us"] == pytest.approx(9, abs=0.06)
    assert result["done_edge_us"] == pytest.approx(161, abs=0.06)
    assert result["done_us"] == pytest.approx(161, abs=0.06)
    assert result["master_err_pct"] == pytest.approx(1.0, abs=1e-6)
    assert result["master_ua"] == pytest.approx(1.01, abs=1e-9)
    assert result["code"] == CODE
    assert result["err"] == 0
    lead = powerup.STROBE_LEAD
    settle = KICK * (np.exp(-(13e-6 - lead) / TAU) - np.exp(-(15e-6 - lead) / TAU)) * 1e3
    assert result["pin_settle_mv"] == pytest.approx(settle, rel=0.02)
    assert result["pin_residual_pct"] == pytest.approx(left_at_strobe(), rel=0.02)
    assert result["branch_err_pct"] == pytest.approx(0, abs=1e-9)
    assert result["kick_pct"] == pytest.approx(0, abs=1e-9)
    assert result["iq_ua"] == pytest.approx(4.0, abs=1e-6)


def test_late_settling_moves_done():
    # 40 % dip at 145 us, back within 0.1 % at 145 + 20 us * (1 - 0.001 / 0.4)
    result = powerup.figures(record(dip=0.4, recover=20e-6), VDD, VREF, REXT)
    assert result["done_edge_us"] == pytest.approx(161, abs=0.06)
    assert result["settle_us"] == pytest.approx(145 + 20 * (1 - 0.001 / 0.4), abs=0.06)
    assert result["done_us"] == pytest.approx(result["settle_us"], abs=1e-9)
    assert result["kick_pct"] == pytest.approx(40, abs=0.15)
    assert result["after_done_pct"] == pytest.approx(40 * (1 - 16 / 20), abs=0.15)


def test_early_settling_keeps_the_flag():
    result = powerup.figures(record(dip=0.4, recover=4e-6), VDD, VREF, REXT)
    assert result["settle_us"] == pytest.approx(145 + 4 * (1 - 0.001 / 0.4), abs=0.06)
    assert result["done_us"] == pytest.approx(161, abs=0.06)
    assert result["after_done_pct"] == pytest.approx(0, abs=1e-9)


def with_spike(waves, at, share, width=0.4e-9):
    """The record with every branch `share` high for `width` from `at`."""
    extra = at + np.linspace(-width, 2 * width, 7)
    time = np.union1d(waves["time"], extra)
    spiked = {name: np.interp(time, waves["time"], values) for name, values in waves.items()}
    spiked["time"] = time
    inside = (time >= at) & (time < at + width)
    for out in range(8):
        spiked[f"i(vout{out})"][inside] *= 1 + share
    return spiked


def test_spike_at_done_is_peak_only():
    waves = with_spike(record(), 161.1e-6, 0.1)
    result = powerup.figures(waves, VDD, VREF, REXT)
    assert result["after_done_peak_pct"] == pytest.approx(10, abs=1e-6)
    assert result["after_done_pct"] == pytest.approx(10 * 0.4 / 100, abs=0.015)
    assert result["done_us"] == pytest.approx(161, abs=0.06)


def test_lasting_step_after_done_is_kept():
    # a 1 % drop from 170 us back to the level at 180 us, seen by both figures
    waves = record()
    for out in range(8):
        current = waves[f"i(vout{out})"]
        current[(waves["time"] >= 170e-6) & (waves["time"] < 180e-6)] *= 0.99
    result = powerup.figures(waves, VDD, VREF, REXT)
    assert result["after_done_pct"] == pytest.approx(1, abs=1e-6)
    assert result["after_done_peak_pct"] == pytest.approx(1, abs=1e-6)
    assert result["done_us"] == pytest.approx(180.05, abs=0.06)


def test_running_average():
    time = np.arange(0, 1e-6, 0.1e-9)
    assert powerup.averaged(time, np.full_like(time, 2.0)) == pytest.approx(2.0)
    ramp = 3e6 * time
    middle = slice(1000, 9000)
    assert powerup.averaged(time, ramp)[middle] == pytest.approx(ramp[middle], rel=1e-9)
    pulse = np.where((time >= 500e-9) & (time < 501e-9), 1.0, 0.0)
    assert np.max(powerup.averaged(time, pulse)) == pytest.approx(0.01, rel=0.05)
    with pytest.raises(powerup.PowerupError, match="window"):
        powerup.averaged(time, ramp, width=0.0)


def test_unsettled_record_fails():
    with pytest.raises(powerup.PowerupError, match="done"):
        powerup.figures(record(dip=0.4, recover=80e-6), VDD, VREF, REXT)


def test_slow_ramp_shifts_the_readings():
    shift = 990e-6
    result = powerup.figures(record(shift=shift), VDD, VREF, REXT, TRAMP + shift)
    assert result["done_us"] == pytest.approx(161 + 990, abs=0.06)
    assert result["master_err_pct"] == pytest.approx(1.0, abs=1e-6)


def test_slow_ramp_without_its_time_fails():
    with pytest.raises(powerup.PowerupError):
        powerup.figures(record(shift=990e-6), VDD, VREF, REXT)


@pytest.mark.parametrize("tau", [2.5e-6, 4e-6])
def test_pin_residual_follows_decay(tau):
    time = np.linspace(0, 20e-6, 4001)
    pin = VREF - 0.05 * np.exp(-time / tau)
    left = 0.05 * np.exp(-15e-6 / tau) / VREF * 100
    assert powerup.strobe_residual_pct(time, pin, [15e-6], VREF) == pytest.approx(left, rel=0.01)


@pytest.mark.parametrize("order", [(2e-6, 4e-6), (4e-6, 2e-6)])
def test_pin_residual_worst_strobe(order):
    time = np.linspace(0, 40e-6, 8001)
    pin = np.where(time < 20e-6, VREF + 0.02 * np.exp(-time / order[0]),
                   VREF + 0.02 * np.exp(-(time - 20e-6) / order[1]))
    left = 0.02 * np.exp(-15e-6 / max(order)) / VREF * 100
    assert powerup.strobe_residual_pct(time, pin, [15e-6, 35e-6], VREF) == pytest.approx(left, rel=0.01)


def test_pin_that_does_not_decay_fails():
    time = np.linspace(0, 20e-6, 4001)
    with pytest.raises(powerup.PowerupError, match="does not decay"):
        powerup.strobe_residual_pct(time, VREF + 1e3 * time, [15e-6], VREF)


@pytest.mark.parametrize("code", [0, 127])
def test_end_code_sets_err_and_drops_pin_figures(code):
    # the pin never meets vref, so it climbs linearly through every strobe
    waves = record(code=code, err=True, pin=lambda time: 0.5 * time / 230e-6)
    result = powerup.figures(waves, VDD, VREF, REXT)
    assert result["err"] == 1
    assert result["code"] == code
    assert "pin_residual_pct" not in result
    assert result["master_err_pct"] == pytest.approx(1.0, abs=1e-6)
    assert result["done_us"] == pytest.approx(161, abs=0.06)


def test_err_is_read_at_the_reading_time():
    waves = record()
    waves["v(err)"] = edge(waves["time"], 201e-6)
    assert powerup.figures(waves, VDD, VREF, REXT)["err"] == 0


def test_kickback_at_the_strobe_is_not_read():
    # the pin jumps by 1 mV at each strobe edge, which the estimate must not see
    waves = record()
    jump = np.zeros_like(waves["time"])
    for start in powerup.rising(waves["time"], waves["v(xdut.strobe)"], VDD / 2, None):
        jump[(waves["time"] >= start - 10e-9) & (waves["time"] < start + 0.3e-6)] = 1e-3
    waves["v(pin)"] = waves["v(pin)"] + jump
    result = powerup.figures(waves, VDD, VREF, REXT)
    assert result["pin_residual_pct"] == pytest.approx(left_at_strobe(), rel=0.02)


def test_search_again_after_an_abort():
    # three strobes of an abandoned search, then the whole record 100 us later
    waves = record(shift=100e-6, aborted=3)
    result = powerup.figures(waves, VDD, VREF, REXT, tdelay=100e-6)
    assert result["done_us"] == pytest.approx(261, abs=0.06)
    assert result["master_err_pct"] == pytest.approx(1.0, abs=1e-6)
    assert result["pin_residual_pct"] == pytest.approx(left_at_strobe(), rel=0.02)


def test_search_again_read_too_early_fails():
    with pytest.raises(powerup.PowerupError, match="crossing"):
        powerup.figures(record(shift=100e-6, aborted=3), VDD, VREF, REXT)


def test_master_below_target_is_negative():
    result = powerup.figures(record(master=0.99e-6), VDD, VREF, REXT)
    assert result["master_err_pct"] == pytest.approx(-1.0, abs=1e-6)


def test_rising_edge_only():
    time = np.linspace(0, 10, 101)
    values = np.where((time >= 2) & (time < 5), 0.0, 1.0)
    assert powerup.rising(time, values, 0.5)[0] == pytest.approx(4.95, abs=1e-9)


def test_code_bit_order():
    time = np.array([0.0, 1.0])
    bits = [np.full(2, VDD if bit == 6 else 0.0) for bit in range(7)]
    assert powerup.code_at(time, bits, VDD, 0.5) == 64


#------------------------------------------------------------------------------
# Worst values in both orders
#------------------------------------------------------------------------------
@pytest.mark.parametrize("low, high", [(1.02e-6, 1.0e-6), (1.0e-6, 1.02e-6)])
def test_branch_worst_at_either_level(low, high):
    masters = [1.0e-6, 1.0e-6]
    branches = [[1.0e-6] * 7 + [low], [1.0e-6] * 7 + [high]]
    assert powerup.branch_error_pct(masters, branches) == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("first, last", [(0.97e-6, 1.01e-6), (1.01e-6, 0.97e-6)])
def test_branch_worst_first_or_last(first, last):
    branches = [[first] + [1.0e-6] * 6 + [last]] * 2
    assert powerup.branch_error_pct([1.0e-6, 1.0e-6], branches) == pytest.approx(3.0, abs=1e-9)


@pytest.mark.parametrize("order", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_settle_worst_strobe(order):
    time = np.linspace(0, 20e-6, 2001)
    pin = np.where(time < 10e-6, order[0] * time / 1e-6, order[0] * 10 + order[1] * (time - 10e-6) / 1e-6)
    assert powerup.settle_mv(time, pin, [8e-6, 18e-6]) == pytest.approx(2 * max(order) * 1e3, rel=1e-6)


def test_branch_record_in_percent():
    low = [MASTER] * 8
    low[3] = MASTER * 1.015
    result = powerup.figures(record(branch_low=low), VDD, VREF, REXT)
    assert result["branch_err_pct"] == pytest.approx(1.5, abs=1e-6)


#------------------------------------------------------------------------------
# Failures
#------------------------------------------------------------------------------
def test_done_too_late():
    with pytest.raises(powerup.PowerupError, match="done"):
        powerup.figures(record(done_at=196e-6), VDD, VREF, REXT)


def test_missing_power_down():
    waves = record()
    waves["v(xdut.en)"] = np.full_like(waves["time"], VDD)
    with pytest.raises(powerup.PowerupError, match="falling crossing"):
        powerup.figures(waves, VDD, VREF, REXT)


def test_short_transient():
    with pytest.raises(powerup.PowerupError, match="transient ends"):
        powerup.figures(record(end=220e-6), VDD, VREF, REXT)


def test_missing_strobes():
    with pytest.raises(powerup.PowerupError, match="6 strobes"):
        powerup.figures(record(strobes=6), VDD, VREF, REXT)


def test_missing_file(tmp_path):
    with pytest.raises(powerup.PowerupError, match="cannot read"):
        powerup.read_waves(tmp_path / "none.txt")


def test_missing_column(tmp_path):
    waves = record()
    del waves["imaster"]
    write(tmp_path, waves)
    with pytest.raises(powerup.PowerupError, match="imaster"):
        powerup.read_waves(tmp_path / powerup.WAVES)


def test_garbled_line(tmp_path):
    write(tmp_path, record())
    path = tmp_path / powerup.WAVES
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(powerup.PowerupError, match=":101:"):
        powerup.read_waves(path)


def test_short_line(tmp_path):
    write(tmp_path, record())
    path = tmp_path / powerup.WAVES
    with path.open("a") as handle:
        handle.write("2.3e-04 1.2\n")
    with pytest.raises(powerup.PowerupError, match="fields"):
        powerup.read_waves(path)


@pytest.mark.parametrize("text", ["", "1.2 0.4 400e3 1e-5", "1.2 0.4 abc 1e-5 0", "1.2 -0.4 400e3 1e-5 0",
                                  "1.2 0.4 400e3 1e-5 -1e-6", "1.2 0.4 400e3 1e-5 nan"])
def test_bad_bench_file(tmp_path, text):
    path = tmp_path / powerup.BENCH
    path.write_text(text)
    with pytest.raises(powerup.PowerupError):
        powerup.read_bench(path)


#------------------------------------------------------------------------------
# Command
#------------------------------------------------------------------------------
def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path, record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert powerup.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["master_err_pct"]) == pytest.approx(1.0, abs=1e-4)
    assert int(printed["code"]) == CODE


def test_main_fails_without_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert powerup.main() == 1


def test_main_prints_a_table(tmp_path, capsys):
    write(tmp_path, record())
    assert powerup.main(["--table", str(tmp_path)]) == 0
    rows = dict(re.split(r"\s{2,}", line) for line in capsys.readouterr().out.splitlines())
    assert rows["code"] == str(CODE)
    assert rows["master error"] == "+1.000 %"
    assert rows["err"] == "0"
    assert rows["done"] == "161.0 us"
    assert rows["branch 7"] == "1.0100 uA"


def test_table_without_record_fails(tmp_path):
    assert powerup.main(["--table", str(tmp_path)]) == 1
