#------------------------------------------------------------------------------
# test_fsm_bench.py  Tests of the FSM testbench runs and their figures
#------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))
from icarus_run import RunError, cell_models, main, read_figure, run_testbench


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


#------------------------------------------------------------------------------
# Clock gate models
#------------------------------------------------------------------------------
ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "rtl" / "sim" / "sg13g2_lgcp_1.sv"

# Three cycles open give three edges. An enable pulse inside a high phase
# must not pass, which a plain AND gate would let through as a fourth edge.
GATE_TB = """\
`timescale 1ns / 1ps
module gate_tb;
    logic clk  = 1'b0;
    logic gate = 1'b0;
    wire  gated;
    int   edges = 0;
    int   wrong = 0;

    sg13g2_lgcp_1 clock_gate (.GCLK(gated), .CLK(clk), .GATE(gate));

    always #5 clk = ~clk;
    always @(posedge gated) edges++;

    initial begin
        @(negedge clk) gate = 1'b1;
        repeat (3) @(negedge clk);
        gate = 1'b0;
        @(posedge clk);
        #2 gate = 1'b1;
        #2 gate = 1'b0;
        if (gated !== 1'b0)
            wrong++;
        repeat (3) @(negedge clk);
        $display("edges %0d", edges);
        $display("failures = %0d", wrong + (edges != 3));
        $finish(0);
    end
endmodule
"""


@pytest.mark.parametrize("model", ["kit", "simulation"])
def test_clock_gate_passes_whole_cycles_only(tmp_path, model):
    testbench = tmp_path / "gate_tb.sv"
    testbench.write_text(GATE_TB)
    cells = None if model == "kit" else [str(MODEL)]
    figure, output = run_testbench(testbench, "gate_tb", "failures", tmp_path / "run", cells)
    assert "edges 3" in output
    assert figure == 0


def test_fsm_bench_passes_on_the_simulation_model(tmp_path):
    testbench = ROOT / "tb" / "burnish_cal_tb.sv"
    figure, _ = run_testbench(testbench, "burnish_cal_tb", "failures", tmp_path, [str(MODEL)])
    assert figure == 0


#------------------------------------------------------------------------------
# Band table
#------------------------------------------------------------------------------
# The committed table, read through the runner's include path, must give the
# generator's band code at every trim code.
BAND_TB = """\
`timescale 1ns / 1ps
module band_tb;
    `include "burnish_band.svh"
    initial begin
        for (int code = 0; code < 128; code++)
            $display("band %0d %0d", code, band_code(code[6:0]));
        $display("failures = 0");
        $finish(0);
    end
endmodule
"""


def test_band_table_agrees_with_its_generator(tmp_path):
    sys.path.insert(0, str(ROOT / "rtl"))
    from burnish_band import table

    testbench = tmp_path / "band_tb.sv"
    testbench.write_text(BAND_TB)
    _, output = run_testbench(testbench, "band_tb", "failures", tmp_path / "run", [str(MODEL)])
    read = {}
    for line in output.splitlines():
        if line.startswith("band "):
            code, value = line.split()[1:]
            read[int(code)] = int(value)
    assert read == dict(enumerate(table()))


def test_missing_kit_is_an_error(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RunError, match="PDK_ROOT"):
        cell_models()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RunError, match="sg13g2_udp.v is missing"):
        cell_models()
