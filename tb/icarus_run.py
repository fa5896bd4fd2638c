#------------------------------------------------------------------------------
# icarus_run.py  Icarus Verilog runs of the FSM testbenches
#------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
RTL   = [ROOT / "rtl" / "burnish_cal.sv"]
CELLS = ("sg13g2_udp.v", "sg13g2_stdcell.v")

# The RTL carries no timescale, and none of its statements has a delay.
COMPILE = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(ROOT / "rtl"), "-I", str(ROOT / "tb")]


class RunError(Exception):
    pass


def cell_models():
    """Library arguments that bring in the kit's model of the clock gate."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise RunError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    folder = Path(kit) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    arguments = []
    for name in CELLS:
        if not (folder / name).is_file():
            raise RunError(f"{folder / name} is missing")
        arguments += ["-l", str(folder / name)]
    return arguments


def read_figure(text, name):
    """Return N from the last line of `text`, which must read 'name = N'."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise RunError("the testbench printed nothing")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[-1])
    if not match:
        raise RunError(f"last line is not '{name} = N': {lines[-1][:200]}")
    return int(match[1])


def run_testbench(testbench, top, name, folder, cells=None):
    """Compile the RTL with `testbench` in `folder`, run it and return its figure.

    `cells` are the compile arguments that bring in the clock gate, by default
    the kit's models.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    sources = [str(path) for path in RTL] + [str(testbench)]
    cells = cell_models() if cells is None else cells

    # Icarus says "sorry" for each ifnone path in the kit's models and
    # goes on without the paths, so the compile log is long.
    try:
        compiled = subprocess.run(COMPILE + ["-s", top, "-o", str(image)] + sources + cells,
                                  capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"cannot start iverilog: {error}") from error
    (folder / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        errors = [line for line in compiled.stderr.splitlines() if "sorry: ifnone" not in line]
        raise RunError(f"iverilog failed (exit {compiled.returncode}):\n" + "\n".join(errors).strip())

    try:
        run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"cannot start vvp: {error}") from error
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        tail = "\n".join(run.stdout.strip().splitlines()[-3:])
        raise RunError(f"vvp failed (exit {run.returncode}):\n{tail}")

    return read_figure(run.stdout, name), run.stdout


def scratch_folder(argv):
    """$SIGNOFF_DIR, else the folder named on the command line, else None."""
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    if len(argv) > 1:
        return Path(argv[1])
    return None


def main(testbench, top, name, argv=None):
    """Print 'name = N' and return 0, or report on stderr and return 1."""
    argv = sys.argv if argv is None else argv
    try:
        folder = scratch_folder(argv)
        if folder is None:
            with tempfile.TemporaryDirectory(prefix=f"{top}_") as temporary:
                figure, output = run_testbench(testbench, top, name, temporary)
        else:
            figure, output = run_testbench(testbench, top, name, folder)
    except (RunError, OSError) as error:
        print(f"{top}: {error}", file=sys.stderr)
        return 1

    # The testbench's own messages stay off stdout, where every 'name = N' is a figure.
    for line in output.splitlines()[:-1]:
        print(line, file=sys.stderr)
    print(f"{name} = {figure}")
    return 0
