#------------------------------------------------------------------------------
# test_fsm_bench.py  Tests of the FSM testbench runs and their figures
#------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))
from icarus_run import RunError, main, read_figure, run_testbench


REPORT = """\
FAIL 39 us: bit 6 cycle 15: strobe 1
FAIL 40 us: bit 6 cycle 16: strobe 0
27358 cycles run
failures = 2
"""


# A run under signoff would otherwise write into its folder.
@pytest.fixture(autouse=True)
def no_signoff_dir(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)


#------------------------------------------------------------------------------
# Final line
#------------------------------------------------------------------------------
def test_figure_is_read_from_the_last_line():
    assert read_figure(REPORT, "failures") == 2
    assert read_figure("failures = 0\n\n", "failures") == 0
    assert read_figure("unknown_outputs = 13\n", "unknown_outputs") == 13


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    "FAIL 39 us: bit 6 cycle 15: strobe 1\n",
    "failures = 2\n27358 cycles run\n",
    "failures = \n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = 3 of 4\n",
    "failures = 1failures = 2\n",
    "FATAL: burnish_cal_tb.sv:58: cycle bound of 100000 reached before the checks finished\n",
])
def test_garbled_or_missing_last_line_raises(text):
    with pytest.raises(RunError):
        read_figure(text, "failures")


def test_figure_of_another_name_raises():
    with pytest.raises(RunError):
        read_figure("unknown_outputs = 0\n", "failures")


#------------------------------------------------------------------------------
# Compile and run
#------------------------------------------------------------------------------
def test_compile_failure_is_an_error(tmp_path):
    testbench = tmp_path / "broken_tb.sv"
    testbench.write_text("module broken_tb;\n    initial begin\nendmodule\n")
    with pytest.raises(RunError, match="iverilog failed"):
        run_testbench(testbench, "broken_tb", "failures", tmp_path / "run")


def test_compile_failure_prints_no_figure(tmp_path, capsys):
    testbench = tmp_path / "broken_tb.sv"
    testbench.write_text("module broken_tb;\n    initial begin\nendmodule\n")
    assert main(testbench, "broken_tb", "failures", ["fsm_bench.py", str(tmp_path / "run")]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_short_run_prints_its_figure(tmp_path, capsys):
    testbench = tmp_path / "short_tb.sv"
    testbench.write_text('module short_tb;\n    initial begin\n        $display("FAIL one");\n'
                         '        $display("failures = 1");\n        $finish(0);\n    end\nendmodule\n')
    assert main(testbench, "short_tb", "failures", ["fsm_bench.py", str(tmp_path / "run")]) == 0
    captured = capsys.readouterr()
    assert captured.out == "failures = 1\n"
    assert "FAIL one" in captured.err


def test_fatal_stop_is_an_error(tmp_path, capsys):
    testbench = tmp_path / "bound_tb.sv"
    testbench.write_text('module bound_tb;\n    initial $fatal(1, "cycle bound reached");\nendmodule\n')
    assert main(testbench, "bound_tb", "failures", ["fsm_bench.py", str(tmp_path / "run")]) == 1
    assert capsys.readouterr().out == ""
