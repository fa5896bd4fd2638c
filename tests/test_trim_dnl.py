#------------------------------------------------------------------------------
# test_trim_dnl.py  Tests of the trim sweep DNL arithmetic
#------------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "trim_dnl.py"
spec = importlib.util.spec_from_file_location("trim_dnl", SCRIPT)
trim_dnl = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_dnl)

STEP = 443e-6      # V, one LSB at 1 uA
START = 34.7e-3    # V, code 0


def ramp(steps=None):
    """Sweep with unit steps, or with the steps given in LSB."""
    steps = steps if steps is not None else [1.0] * 127
    values = [START]
    for step in steps:
        values.append(values[-1] + step * STEP)
    return values


def write(path, values):
    path.write_text("".join(f"{code} {value:.9e}\n" for code, value in enumerate(values)))
    return path


#------------------------------------------------------------------------------
# Arithmetic
#------------------------------------------------------------------------------
def test_ideal_ramp():
    dnl, min_step = trim_dnl.linearity(ramp())
    assert dnl == pytest.approx(0, abs=1e-9)
    assert min_step == pytest.approx(1, abs=1e-9)


def test_one_wide_step():
    steps = [1.0] * 127
    steps[63] = 1.5
    dnl, min_step = trim_dnl.linearity(ramp(steps))

    # the mean step grows to 127.5/127 LSB
    assert dnl == pytest.approx(1.5 * 127 / 127.5 - 1, abs=1e-9)
    assert min_step == pytest.approx(127 / 127.5, abs=1e-9)


def test_one_narrow_step():
    steps = [1.0] * 127
    steps[31] = 0.5
    dnl, min_step = trim_dnl.linearity(ramp(steps))
    assert dnl == pytest.approx(1 - 0.5 * 127 / 126.5, abs=1e-9)
    assert min_step == pytest.approx(0.5 * 127 / 126.5, abs=1e-9)


def test_swapped_codes_are_not_monotonic():
    values = ramp()
    values[40], values[41] = values[41], values[40]
    dnl, min_step = trim_dnl.linearity(values)
    assert min_step == pytest.approx(-1, abs=1e-9)
    assert dnl == pytest.approx(2, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.3, -0.6), (-0.6, 0.3)])
def test_worst_of_unequal_errors(first, second):
    steps = [1.0] * 127
    steps[20] += first
    steps[90] += second
    dnl, min_step = trim_dnl.linearity(ramp(steps))
    mean = (127 + first + second) / 127
    assert dnl == pytest.approx(1 - 0.4 / mean, abs=1e-9)
    assert min_step == pytest.approx(0.4 / mean, abs=1e-9)


def test_falling_sweep_fails():
    with pytest.raises(trim_dnl.SweepError):
        trim_dnl.linearity(list(reversed(ramp())))


#------------------------------------------------------------------------------
# Input file
#------------------------------------------------------------------------------
def test_file_round_trip(tmp_path):
    values = ramp()
    read = trim_dnl.read_sweep(write(tmp_path / "sweep.txt", values))
    assert read == pytest.approx(values, rel=1e-9)


def test_missing_file(tmp_path):
    with pytest.raises(trim_dnl.SweepError):
        trim_dnl.read_sweep(tmp_path / "absent.txt")


def test_short_file(tmp_path):
    path = write(tmp_path / "sweep.txt", ramp()[:127])
    with pytest.raises(trim_dnl.SweepError):
        trim_dnl.read_sweep(path)


@pytest.mark.parametrize("line", ["40 abc", "40", "40 1e-3 extra", "40.5 1e-3", "200 1e-3"])
def test_garbled_line(tmp_path, line):
    path = write(tmp_path / "sweep.txt", ramp())
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(trim_dnl.SweepError):
        trim_dnl.read_sweep(path)


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_non_finite_value(tmp_path, word):
    lines = write(tmp_path / "sweep.txt", ramp()).read_text().splitlines()
    lines[70] = f"70 {word}"
    path = tmp_path / "sweep.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(trim_dnl.SweepError):
        trim_dnl.read_sweep(path)


#------------------------------------------------------------------------------
# Script
#------------------------------------------------------------------------------
def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / trim_dnl.SWEEP, ramp())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trim_dnl.main() == 0

    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["dnl_lsb"]) == pytest.approx(0, abs=1e-4)
    assert float(figures["min_step_lsb"]) == pytest.approx(1, abs=1e-4)
    rnom = trim_dnl.nominal_resistance()
    assert float(figures["r0_rnom"]) == pytest.approx(START / 1e-6 / rnom, abs=1e-4)
    assert math.isfinite(float(figures["r127_rnom"]))


def test_main_fails_without_sweep(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trim_dnl.main() != 0
    assert "dnl_lsb" not in capsys.readouterr().out
