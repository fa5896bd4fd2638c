#------------------------------------------------------------------------------
# test_bench_run.py  Tests of the scripted benches' environment and runs
#------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from bench_run import FAILED, environment
from gmr_measure import MeasureError


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", "0.4")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return tmp_path


def test_environment_reads_files_and_numbers(signoff_env):
    env = environment({"vref": "SIGNOFF_VREF", "temp": "SIGNOFF_TEMP"})
    assert env["vref"] == 0.4
    assert env["temp"] == 27.0
    assert env["dir"] == str(signoff_env)


def test_environment_fails_on_a_missing_number(signoff_env, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VREF")
    with pytest.raises(MeasureError, match="incomplete"):
        environment({"vref": "SIGNOFF_VREF"})


def test_environment_fails_on_a_garbled_number(signoff_env, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VREF", "0.4V")
    with pytest.raises(MeasureError, match="incomplete"):
        environment({"vref": "SIGNOFF_VREF"})


def test_environment_fails_on_a_missing_file(signoff_env):
    (signoff_env / "cells.spice").unlink()
    with pytest.raises(MeasureError, match="NETLIST"):
        environment({})


def test_failed_runs_are_recognised():
    assert FAILED.search("doAnalyses: TRAN:  Timestep too small; time = 4.9e-06")
    assert FAILED.search("Error: no such vector v(x)")
    assert FAILED.search("source stepping failed")
    assert not FAILED.search("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed")
