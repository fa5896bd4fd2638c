#!/usr/bin/env python3
#------------------------------------------------------------------------------
# trim_dnl.py  DNL and monotonicity of the trim sweep
#------------------------------------------------------------------------------
import importlib.util
import math
import os
import sys
from pathlib import Path

CODES     = 128
I_TEST    = 1e-6                  # A, forced into rtop by the deck
SWEEP     = "trim_sweep.txt"
GENERATOR = Path(__file__).resolve().parent.parent / "spice" / "burnish_trim.py"


class SweepError(Exception):
    pass


def read_sweep(path):
    """Return V(rtop) of codes 0 .. 127 from lines 'code value'."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error.strerror}") from error

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise SweepError(f"{path}:{number}: expected 'code value'")
        try:
            code, value = float(fields[0]), float(fields[1])
        except ValueError as error:
            raise SweepError(f"{path}:{number}: {error}") from error
        if code != int(code) or not 0 <= code < CODES:
            raise SweepError(f"{path}:{number}: code {fields[0]} out of range")
        if not math.isfinite(value):
            raise SweepError(f"{path}:{number}: value {fields[1]} is not finite")
        if int(code) in values:
            raise SweepError(f"{path}:{number}: code {int(code)} repeated")
        values[int(code)] = value

    missing = [code for code in range(CODES) if code not in values]
    if missing:
        raise SweepError(f"{path}: {len(missing)} codes missing, first {missing[0]}")
    return [values[code] for code in range(CODES)]


def linearity(values):
    """Return (dnl, min_step) in LSB, LSB being the mean step end to end."""
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise SweepError("sweep needs at least two finite values")
    lsb = (values[-1] - values[0]) / (len(values) - 1)
    if not lsb > 0:
        raise SweepError(f"mean step {lsb} is not positive")
    steps = [(high - low) / lsb for low, high in zip(values, values[1:])]
    dnl = max(abs(step - 1) for step in steps)
    return dnl, min(steps)


def nominal_resistance():
    spec = importlib.util.spec_from_file_location("burnish_trim", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.RNOM


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = read_sweep(folder / SWEEP)
        dnl, min_step = linearity(values)
    except SweepError as error:
        print(f"trim_dnl: {error}", file=sys.stderr)
        return 1

    rnom = nominal_resistance()
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"min_step_lsb = {min_step:.4f}")
    print(f"r0_rnom = {values[0] / I_TEST / rnom:.4f}")
    print(f"r127_rnom = {values[-1] / I_TEST / rnom:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
