#!/usr/bin/env python3
#------------------------------------------------------------------------------
# powerup.py  Figures of the whole-circuit power-up transient
#------------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np

WAVES      = "powerup_wave.txt"
BENCH      = "powerup_bench.txt"
OUTPUTS    = 8
BITS       = 7
STROBES    = 7
T_LOW      = 200e-6      # s, outputs at 0.3 V and VDD-0.4 V as listed in the deck
T_HIGH     = 225e-6      # s, outputs swapped
DONE_BY    = 195e-6      # s, figures after calibration need done before T_LOW
SETTLE_GAP = 2e-6        # s, pin change over this time before each strobe

COLUMNS = (["time", "v(vdd)", "v(xdut.ok)", "v(done)", "v(xdut.strobe)", "v(pin)", "imaster"]
           + [f"v(xdut.t{bit})" for bit in range(BITS)]
           + [f"i(vout{out})" for out in range(OUTPUTS)]
           + ["i(vsupply)"])


class PowerupError(Exception):
    pass


#------------------------------------------------------------------------------
# Input
#------------------------------------------------------------------------------
def read_waves(path):
    """Return a dict of columns from an ngspice wrdata file with a name row."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PowerupError(f"cannot read {path}: {error.strerror}") from error
    if not lines:
        raise PowerupError(f"{path} is empty")

    names = lines[0].split()
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise PowerupError(f"{path}: columns missing: {' '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise PowerupError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise PowerupError(f"{path}:{number}: {error}") from error
    if len(rows) < 2:
        raise PowerupError(f"{path}: fewer than two time points")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PowerupError(f"{path}: values that are not finite")
    waves = {name: data[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(waves["time"]) < 0):
        raise PowerupError(f"{path}: time runs backwards")
    return waves


def read_bench(path):
    """Return (vdd, vref, rext) from the deck's one-line parameter file."""
    try:
        fields = Path(path).read_text().split()
    except OSError as error:
        raise PowerupError(f"cannot read {path}: {error.strerror}") from error
    if len(fields) != 3:
        raise PowerupError(f"{path}: expected 'vdd vref rext'")
    try:
        values = [float(field) for field in fields]
    except ValueError as error:
        raise PowerupError(f"{path}: {error}") from error
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise PowerupError(f"{path}: values must be positive")
    return tuple(values)


#------------------------------------------------------------------------------
# Waveform arithmetic
#------------------------------------------------------------------------------
def rising(time, values, level, count=1):
    """Times of the first `count` rising crossings of `level`, interpolated."""
    below = values[:-1] < level
    above = values[1:] >= level
    edges = np.nonzero(below & above)[0]
    if len(edges) < count:
        raise PowerupError(f"{len(edges)} rising crossings of {level:g}, expected {count}")
    found = []
    for index in edges[:count]:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise PowerupError(f"time {when:g} s is outside {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(when, time, values))


def settle_mv(time, pin, strobes, gap=SETTLE_GAP):
    """Largest pin change over `gap` before each strobe, in mV."""
    changes = [abs(value_at(time, pin, t) - value_at(time, pin, t - gap)) for t in strobes]
    return max(changes) * 1e3


def code_at(time, bits, high, when):
    """Trim code from the bit waveforms, t0 first, read against `high`/2."""
    return sum(1 << bit for bit, wave in enumerate(bits) if value_at(time, wave, when) > high / 2)


def branch_error_pct(masters, branches):
    """Largest |branch/master - 1| in %, over every branch at every time."""
    worst = 0.0
    for master, currents in zip(masters, branches):
        if not master > 0:
            raise PowerupError(f"master current {master:g} A is not positive")
        for current in currents:
            worst = max(worst, abs(current / master - 1) * 100)
    return worst


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------
def figures(waves, vdd, vref, rext):
    time = waves["time"]
    if time[-1] < T_HIGH:
        raise PowerupError(f"transient ends at {time[-1]:g} s, before {T_HIGH:g} s")
    half = vdd / 2
    target = vref / rext

    result = {}
    result["start_us"] = rising(time, waves["imaster"], target / 2)[0] * 1e6
    result["ok_us"] = rising(time, waves["v(xdut.ok)"], half)[0] * 1e6
    done = rising(time, waves["v(done)"], half)[0]
    result["done_us"] = done * 1e6
    if done > DONE_BY:
        raise PowerupError(f"done at {done * 1e6:.1f} us, after {DONE_BY * 1e6:.0f} us")

    strobes = rising(time, waves["v(xdut.strobe)"], half, STROBES)
    result["pin_settle_mv"] = settle_mv(time, waves["v(pin)"], strobes)

    masters = [value_at(time, waves["imaster"], when) for when in (T_LOW, T_HIGH)]
    result["master_err_pct"] = (masters[0] / target - 1) * 100
    result["master_ua"] = masters[0] * 1e6

    bits = [waves[f"v(xdut.t{bit})"] for bit in range(BITS)]
    result["code"] = code_at(time, bits, vdd, T_LOW)

    branches = [[value_at(time, waves[f"i(vout{out})"], when) for out in range(OUTPUTS)]
                for when in (T_LOW, T_HIGH)]
    for out, current in enumerate(branches[0]):
        result[f"i_branch{out}"] = current * 1e6
    result["branch_err_pct"] = branch_error_pct(masters, branches)

    supply = value_at(time, waves["i(vsupply)"], T_LOW)
    result["iq_ua"] = (-supply - sum(branches[0])) * 1e6
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd, vref, rext = read_bench(folder / BENCH)
        result = figures(read_waves(folder / WAVES), vdd, vref, rext)
    except PowerupError as error:
        print(f"powerup: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
