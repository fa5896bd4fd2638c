#------------------------------------------------------------------------------
# bench_run.py  ngspice runs and environment of the scripted benches
#------------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

from gmr_measure import MeasureError, check_temperature, parse_values

# gmin stepping may fail on the way to a converged point; only a failed
# source stepping or an aborted analysis leaves no operating point
FAILED = re.compile(r"(?im)^.*(\berror\b|timestep too small|simulation interrupted|"
                    r"source stepping failed|aborted|no convergence).*$")


def simulate(folder, name, deck, names, temp, timeout=None):
    """Run one deck in `folder`, keep its log and return the named values."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                         text=True, timeout=timeout)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise MeasureError(f"ngspice failed on {path} (exit {run.returncode})")
    bad = FAILED.search(log)
    if bad:
        raise MeasureError(f"{path}: {bad[0].strip()}")
    check_temperature(log, temp)
    return parse_values(log, names)


def environment(numbers):
    """signoff's header, netlist and folder, and the numbers named in `numbers`."""
    try:
        env = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
               "dir": os.environ["SIGNOFF_DIR"]}
        for key, variable in numbers.items():
            env[key] = float(os.environ[variable])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"bench environment incomplete: {error}")
    for key in ("header", "netlist"):
        if not Path(env[key]).is_file():
            raise MeasureError(f"no file at ${key.upper()}: {env[key]}")
    return env
