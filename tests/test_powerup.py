#------------------------------------------------------------------------------
# test_powerup.py  Tests of the power-up figures
#------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "powerup.py"
spec = importlib.util.spec_from_file_location("powerup", SCRIPT)
powerup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(powerup)

VDD    = 1.2
VREF   = 0.4
REXT   = 400e3
STEP   = 0.05e-6                 # s, time step of the made-up record
CODE   = 50                      # t1, t4 and t5 high
SLOPE  = 0.25                    # V/s per us, pin drift, 0.5 mV over 2 us
MASTER = 1.01e-6                 # A, 1 % above Vref/Rext


def edge(time, at, low=0.0, high=VDD):
    return np.where(time < at, low, high)


def record(master=MASTER, branch_low=None, branch_high=None, done_at=145e-6, end=230e-6,
           strobes=7, iq=4e-6):
    """A made-up power-up record with known figures."""
    time = np.arange(0, end + STEP / 2, STEP)
    branch_low = branch_low if branch_low is not None else [master] * 8
    branch_high = branch_high if branch_high is not None else [master] * 8

    imaster = np.clip((time - 12e-6) / 2e-6, 0, 1) * master
    strobe = np.zeros_like(time)
    for k in range(strobes):
        start = 48.5e-6 + 16e-6 * k
        strobe[(time >= start) & (time < start + 0.5e-6)] = VDD

    waves = {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(xdut.ok)": edge(time, 9e-6),
        "v(done)": edge(time, done_at),
        "v(xdut.strobe)": strobe,
        "v(pin)": 0.3 + SLOPE * time * 1e3,
        "imaster": imaster,
    }
    for bit in range(7):
        waves[f"v(xdut.t{bit})"] = np.full_like(time, VDD if CODE >> bit & 1 else 0.0)
    for out in range(8):
        waves[f"i(vout{out})"] = np.where(time < 212e-6, branch_low[out], branch_high[out])
    waves["i(vsupply)"] = -(sum(waves[f"i(vout{out})"] for out in range(8)) + iq)
    return waves


def write(folder, waves, bench=f"{VDD} {VREF} {REXT}"):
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
    assert result["done_us"] == pytest.approx(145, abs=0.06)
    assert result["master_err_pct"] == pytest.approx(1.0, abs=1e-6)
    assert result["master_ua"] == pytest.approx(1.01, abs=1e-9)
    assert result["code"] == CODE
    assert result["pin_settle_mv"] == pytest.approx(0.5, abs=1e-6)
    assert result["branch_err_pct"] == pytest.approx(0, abs=1e-9)
    assert result["iq_ua"] == pytest.approx(4.0, abs=1e-6)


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


def test_short_transient():
    with pytest.raises(powerup.PowerupError, match="transient ends"):
        powerup.figures(record(end=220e-6), VDD, VREF, REXT)


def test_missing_strobes():
    with pytest.raises(powerup.PowerupError, match="rising crossings"):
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


@pytest.mark.parametrize("text", ["", "1.2 0.4", "1.2 0.4 abc", "1.2 -0.4 400e3"])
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
