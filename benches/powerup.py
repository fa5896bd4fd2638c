#!/usr/bin/env python3
#------------------------------------------------------------------------------
# powerup.py  Figures of the whole-circuit power-up transient
#------------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np

from gmr_measure import MeasureError

WAVES      = "powerup_wave.txt"
BENCH      = "powerup_bench.txt"
OUTPUTS    = 8
BITS       = 7
STROBES    = 7
RAMP       = 10e-6       # s, the supply ramp that the times below assume
T_LOW      = 200e-6      # s, outputs at 0.3 V and VDD-0.4 V since the end of the ramp
T_HIGH     = 225e-6      # s, outputs swapped at 205 us
DONE_BY    = 195e-6      # s, figures after calibration need done before T_LOW
SETTLE_GAP = 2e-6        # s, pin change over this time before each strobe
DECAY_GAP  = 1e-6        # s, spacing of the three pin samples that fit the decay
FLAT_V     = 10e-6       # V, pin changes below this are taken as settled
STROBE_LEAD = 50e-9      # s, pin read this long before each strobe, ahead of its kickback
BAND       = 1e-3        # branch settling band, share of the final current
AVERAGE    = 100e-9      # s, window of the branch currents' running average

COLUMNS = (["time", "v(vdd)", "v(xdut.ok)", "v(xdut.en)", "v(done)", "v(err)", "v(xdut.strobe)", "v(pin)",
            "imaster"]
           + [f"v(xdut.t{bit})" for bit in range(BITS)]
           + [f"i(vout{out})" for out in range(OUTPUTS)]
           + ["i(vsupply)"])


class PowerupError(MeasureError):
    pass


#------------------------------------------------------------------------------
# Input
#------------------------------------------------------------------------------
def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames, each of names required once."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PowerupError(f"cannot read {path}: {error.strerror}") from error
    if len(lines) < 2:
        raise PowerupError(f"{path} holds no data")

    header = lines[0].split()
    for name in names:
        if header.count(name) != 1:
            raise PowerupError(f"{path}: column {name} appears {header.count(name)} times")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise PowerupError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise PowerupError(f"{path}:{number}: {error}") from error

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PowerupError(f"{path}: values that are not finite")
    return {name: data[:, header.index(name)] for name in names}


def read_waves(path):
    """The power-up columns, in time order."""
    waves = read_table(path, COLUMNS)
    if len(waves["time"]) < 2:
        raise PowerupError(f"{path}: fewer than two time points")
    if np.any(np.diff(waves["time"]) < 0):
        raise PowerupError(f"{path}: time runs backwards")
    return waves


def read_bench(path):
    """Return (vdd, vref, rext, tramp, tdelay) from the deck's one-line
    parameter file. tdelay moves every reading later, for a deck whose
    calibration runs twice."""
    try:
        fields = Path(path).read_text().split()
    except OSError as error:
        raise PowerupError(f"cannot read {path}: {error.strerror}") from error
    if len(fields) != 5:
        raise PowerupError(f"{path}: expected 'vdd vref rext tramp tdelay'")
    try:
        values = [float(field) for field in fields]
    except ValueError as error:
        raise PowerupError(f"{path}: {error}") from error
    if not all(math.isfinite(value) for value in values):
        raise PowerupError(f"{path}: values must be finite")
    if not all(value > 0 for value in values[:4]) or values[4] < 0:
        raise PowerupError(f"{path}: values must be positive, tdelay not negative")
    return tuple(values)


#------------------------------------------------------------------------------
# Waveform arithmetic
#------------------------------------------------------------------------------
def rising(time, values, level, count=1, falling=False):
    """Times of the first `count` rising (or falling) crossings of `level`,
    interpolated, or of every one with count None."""
    if falling:
        edges = np.nonzero((values[:-1] > level) & (values[1:] <= level))[0]
    else:
        edges = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    if count is None:
        count = len(edges)
    if len(edges) < count:
        sense = "falling" if falling else "rising"
        raise PowerupError(f"{len(edges)} {sense} crossings of {level:g}, expected {count}")
    found = []
    for index in edges[:count]:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def last_edge(time, values, level, before, falling=False):
    """Time of the last rising (or falling) crossing of `level` before `before`."""
    window = time <= before
    if falling:
        edges = np.nonzero((values[:-1] > level) & (values[1:] <= level) & window[1:])[0]
    else:
        edges = np.nonzero((values[:-1] < level) & (values[1:] >= level) & window[1:])[0]
    if not len(edges):
        sense = "falling" if falling else "rising"
        raise PowerupError(f"no {sense} crossing of {level:g} before {before:g} s")
    index = edges[-1]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise PowerupError(f"time {when:g} s is outside {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(when, time, values))


def settle_mv(time, pin, strobes, gap=SETTLE_GAP):
    """Largest pin change over `gap` before each strobe, in mV."""
    changes = [abs(value_at(time, pin, t) - value_at(time, pin, t - gap)) for t in strobes]
    return max(changes) * 1e3


def strobe_residual_pct(time, pin, strobes, reference, gap=DECAY_GAP):
    """Largest pin step still to come at a strobe, in % of `reference`.

    Three samples `gap` apart before each strobe fit one exponential decay,
    whose remaining step after the strobe is d2 * r / (1 - r), r = d2 / d1.
    """
    worst = 0.0
    for when in strobes:
        v0, v1, v2 = (value_at(time, pin, when - k * gap) for k in (2, 1, 0))
        first, second = v1 - v0, v2 - v1
        if max(abs(first), abs(second)) < FLAT_V:
            left = abs(second)
        else:
            ratio = second / first if first != 0 else math.inf
            if not 0 < ratio < 1:
                raise PowerupError(f"pin at the strobe at {when * 1e6:.2f} us does not decay "
                                   f"({first * 1e3:.4g} mV then {second * 1e3:.4g} mV)")
            left = abs(second) * ratio / (1 - ratio)
        worst = max(worst, left)
    return worst / reference * 100


def averaged(time, values, width=AVERAGE):
    """Centred running average over `width`, shortened at the ends of the record."""
    if not width > 0:
        raise PowerupError(f"averaging window {width:g} s is not positive")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    low = np.clip(time - width / 2, time[0], time[-1])
    high = np.clip(time + width / 2, time[0], time[-1])
    return (np.interp(high, time, integral) - np.interp(low, time, integral)) / (high - low)


def settle_time(time, currents, until, band=BAND):
    """First time after which every current stays within `band` of its value at `until`."""
    end = np.searchsorted(time, until, side="right")
    latest = time[0]
    for current in currents:
        final = value_at(time, current, until)
        if not final > 0:
            raise PowerupError(f"branch current {final:g} A is not positive")
        outside = np.nonzero(np.abs(current[:end] / final - 1) > band)[0]
        if len(outside):
            latest = max(latest, time[min(outside[-1] + 1, end - 1)])
    return latest


def largest_step_pct(time, currents, since, until):
    """Largest deviation of any current from its value at `until`, after `since`, in %."""
    window = (time >= since) & (time <= until)
    if not np.any(window):
        raise PowerupError(f"no samples between {since:g} and {until:g} s")
    worst = 0.0
    for current in currents:
        final = value_at(time, current, until)
        worst = max(worst, float(np.max(np.abs(current[window] / final - 1))) * 100)
    return worst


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
def figures(waves, vdd, vref, rext, tramp=RAMP, tdelay=0.0):
    time = waves["time"]
    offset = tramp - RAMP + tdelay
    t_low, t_high = T_LOW + offset, T_HIGH + offset
    if time[-1] < t_high:
        raise PowerupError(f"transient ends at {time[-1]:g} s, before {t_high:g} s")
    half = vdd / 2
    target = vref / rext

    result = {}
    result["start_us"] = rising(time, waves["imaster"], target / 2)[0] * 1e6
    result["ok_us"] = rising(time, waves["v(xdut.ok)"], half)[0] * 1e6

    # A search that ends on code 0 or 127 has met no pin crossing, so the pin
    # figures of its strobes mean nothing and are left out.
    bits = [waves[f"v(xdut.t{bit})"] for bit in range(BITS)]
    result["code"] = code_at(time, bits, vdd, t_low)
    result["err"] = int(value_at(time, waves["v(err)"], t_low) > half)
    if not result["err"]:
        strobes = [when for when in rising(time, waves["v(xdut.strobe)"], half, None) if when < t_low]
        if len(strobes) < STROBES:
            raise PowerupError(f"{len(strobes)} strobes before the reading, expected {STROBES}")
        # The latch's kickback reaches the pin within a few ns of the strobe
        # edge, inside the last time step before the crossing, so the pin is
        # read just ahead of it.
        strobes = [when - STROBE_LEAD for when in strobes[-STROBES:]]
        result["pin_settle_mv"] = settle_mv(time, waves["v(pin)"], strobes)
        result["pin_residual_pct"] = strobe_residual_pct(time, waves["v(pin)"], strobes, vref)

    # done means ready: the later of the flag and the branches' settling
    # The branches are judged through a 100 ns average, as a bias input sees
    # them. Each logic edge couples a spike of under a nanosecond into them,
    # which only the peak figure keeps.
    raw = [waves[f"i(vout{out})"] for out in range(OUTPUTS)]
    outputs = [averaged(time, current) for current in raw]
    power_down = last_edge(time, waves["v(xdut.en)"], half, t_low, falling=True)
    flag = last_edge(time, waves["v(done)"], half, t_low)
    settled = settle_time(time, outputs, t_low)
    done = max(flag, settled)
    result["done_edge_us"] = flag * 1e6
    result["settle_us"] = settled * 1e6
    result["done_us"] = done * 1e6
    if done > DONE_BY + offset:
        raise PowerupError(f"done at {done * 1e6:.1f} us, after {(DONE_BY + offset) * 1e6:.0f} us")
    result["kick_pct"] = largest_step_pct(time, outputs, power_down, t_low)
    result["after_done_pct"] = largest_step_pct(time, outputs, flag, t_low)
    result["after_done_peak_pct"] = largest_step_pct(time, raw, flag, t_low)

    masters = [value_at(time, waves["imaster"], when) for when in (t_low, t_high)]
    result["master_err_pct"] = (masters[0] / target - 1) * 100
    result["master_ua"] = masters[0] * 1e6

    branches = [[value_at(time, wave, when) for wave in raw] for when in (t_low, t_high)]
    for out, current in enumerate(branches[0]):
        result[f"i_branch{out}"] = current * 1e6
    result["branch_err_pct"] = branch_error_pct(masters, branches)

    supply = value_at(time, waves["i(vsupply)"], t_low)
    result["iq_ua"] = (-supply - sum(branches[0])) * 1e6
    return result


def table(result):
    """The calibration's result as a short table, for make calibrate."""
    rows = [("code", f"{result['code']}"),
            ("master error", f"{result['master_err_pct']:+.3f} %"),
            ("err", f"{result['err']}"),
            ("done", f"{result['done_us']:.1f} us")]
    rows += [(f"branch {out}", f"{result[f'i_branch{out}']:.4f} uA") for out in range(OUTPUTS)]
    width = max(len(name) for name, _ in rows)
    return "\n".join(f"{name:<{width}}  {value}" for name, value in rows)


def main(argv=()):
    folder = Path(argv[argv.index("--table") + 1]) if "--table" in argv[:-1] else \
        Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd, vref, rext, tramp, tdelay = read_bench(folder / BENCH)
        result = figures(read_waves(folder / WAVES), vdd, vref, rext, tramp, tdelay)
    except PowerupError as error:
        print(f"powerup: {error}", file=sys.stderr)
        return 1
    if "--table" in argv:
        print(table(result))
        return 0
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
