#!/usr/bin/env python3
#------------------------------------------------------------------------------
# tracking.py  Tracking steps of the whole circuit after a vref step
#------------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "flow"))
import analog_chain
from bench_run import environment, simulate
from fsm_flow import ReportError, power_totals
from gmr_measure import MeasureError, sar_search
from powerup import PowerupError, averaged, code_at, read_table, rising, value_at

WAVES       = "tracking_wave.txt"
BENCH       = "tracking_bench.txt"
OUTPUTS     = 8
BITS        = 7
WINDOW      = 1e-6        # s, branch average of the wake-up figure
LEAD        = 0.5e-6      # s, reference window ends this long before a wake
QUIET       = 10e-6       # s, idle current averaged over this before a wake
STEP_SPAN   = 90e-6       # s, a step's extra charge is counted over this from its wake
MASTER_SPAN = 10e-6       # s, master averaged over the end of the record
RATE        = 1e3         # tracking steps a second in the quiescent figure
FLOW_POWER  = ROOT / "build/flow/reports/ihp-sg13g2/burnish_cal/base/6_power.rpt"
FLOW_VDD    = 1.2         # V, the flow's typical power views
FLOW_STEP   = 80          # clock cycles of the flow's tracking window
FLOW_PERIOD = 1e-6        # s, the flow's clock

COLUMNS = (["time", "v(done)", "v(err)", "v(xdut.en)", "v(xdut.up)", "v(xdut.down)", "v(track)"]
           + [f"v(xdut.t{bit})" for bit in range(BITS)]
           + [f"i(vout{out})" for out in range(OUTPUTS)]
           + ["imaster", "i(vsupply)"])


#------------------------------------------------------------------------------
# Input
#------------------------------------------------------------------------------
def read_waves(path):
    waves = read_table(path, COLUMNS)
    if len(waves["time"]) < 2:
        raise PowerupError(f"{path}: fewer than two time points")
    if np.any(np.diff(waves["time"]) < 0):
        raise PowerupError(f"{path}: time runs backwards")
    return waves


def read_bench(path):
    """(vdd, vref, vstep, rext, tstep, tfirst, tperiod) from the deck's parameter line."""
    try:
        fields = Path(path).read_text().split()
    except OSError as error:
        raise PowerupError(f"cannot read {path}: {error.strerror}") from error
    if len(fields) != 7:
        raise PowerupError(f"{path}: expected 'vdd vref vstep rext tstep tfirst tperiod'")
    try:
        values = [float(field) for field in fields]
    except ValueError as error:
        raise PowerupError(f"{path}: {error}") from error
    if not all(math.isfinite(value) for value in values):
        raise PowerupError(f"{path}: values must be finite")
    vdd, vref, vstep, rext, tstep, tfirst, tperiod = values
    if min(vdd, vref, rext, tstep, tperiod) <= 0 or tfirst <= tstep or abs(vstep) >= 0.5:
        raise PowerupError(f"{path}: values out of range")
    return vdd, vref, vstep, rext, tstep, tfirst, tperiod


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------
def wakeup_count(start, after_steps, fresh):
    """Wake-ups until the code lies within one LSB of the fresh search's code;
    one more than the steps run when it never does."""
    if abs(start - fresh) <= 1:
        return 0
    for index, code in enumerate(after_steps, 1):
        if abs(code - fresh) <= 1:
            return index
    return len(after_steps) + 1


def code_change(time, codes, since, until):
    """First time after `since` and before `until` where the code differs
    from its value at `since`, or None."""
    window = np.nonzero((time > since) & (time < until))[0]
    if not len(window):
        raise PowerupError(f"no samples between {since:g} and {until:g} s")
    start = codes[window[0]]
    moved = window[codes[window] != start]
    return float(time[moved[0]]) if len(moved) else None


def disturbance_pct(time, branches, wake, until, width=WINDOW, lead=LEAD):
    """Largest change of any branch, through a centred `width` running
    average, from the wake to `width` before `until`, against its average
    over `width` ending `lead` before the wake; signed, in %."""
    worst = 0.0
    window = (time >= wake) & (time <= until - width)
    if not np.any(window):
        raise PowerupError(f"no samples between the wake at {wake:g} s and {until:g} s")
    for current in branches:
        smooth = averaged(time, current, width)
        reference = value_at(time, smooth, wake - lead - width / 2)
        if not reference > 0:
            raise PowerupError(f"branch current {reference:g} A before the wake is not positive")
        moved = (smooth[window] / reference - 1) * 100
        peak = moved[np.argmax(np.abs(moved))]
        if abs(peak) > abs(worst):
            worst = float(peak)
    return worst


def integral(time, values):
    return float(np.sum(np.diff(time) * (values[1:] + values[:-1]) / 2))


def mean_over(time, values, start, stop):
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise PowerupError(f"fewer than two samples between {start:g} and {stop:g} s")
    return integral(time[window], values[window]) / (time[window][-1] - time[window][0])


def step_charge(time, current, idle, start, span=STEP_SPAN):
    """Charge above `idle` from `start` over `span`, in C."""
    window = (time >= start) & (time <= start + span)
    if np.count_nonzero(window) < 2 or time[-1] < start + span:
        raise PowerupError(f"the record ends before {start + span:g} s")
    return integral(time[window], current[window] - idle)


def fsm_current(report_text, rate=RATE):
    """FSM supply current in A with `rate` tracking steps a second, from the
    flow's power report: the idle window's power, and its track window's for
    the step's cycles."""
    try:
        _, idle = power_totals(report_text, "typ_idle")
        _, track = power_totals(report_text, "typ_track")
    except ReportError as error:
        raise MeasureError(f"flow power: {error}") from error
    duty = rate * FLOW_STEP * FLOW_PERIOD
    if not 0 <= duty <= 1:
        raise MeasureError(f"a step rate of {rate:g}/s does not fit the clock")
    return (idle * (1 - duty) + track * duty) / FLOW_VDD


def figures(waves, bench, fresh, fsm_a):
    vdd, vref, vstep, rext, tstep, tfirst, tperiod = bench
    time = waves["time"]
    half = vdd / 2
    bits = [waves[f"v(xdut.t{bit})"] for bit in range(BITS)]
    codes = np.zeros(len(time), dtype=int)
    for bit, wave in enumerate(bits):
        codes += (wave > half).astype(int) << bit

    done = rising(time, waves["v(done)"], half)[0]
    if done > tstep:
        raise PowerupError(f"done at {done * 1e6:.1f} us, after the vref step at {tstep * 1e6:.0f} us")
    if value_at(time, waves["v(err)"], tstep) > half:
        raise PowerupError("err is high after the calibration")
    wakes = [when for when in rising(time, waves["v(track)"], half, None) if when > tstep]
    if not wakes:
        raise PowerupError("track never rose after the vref step")

    result = {"code_start": code_at(time, bits, vdd, tstep), "code_fresh": fresh}
    ends = wakes[1:] + [float(time[-1])]
    after, worst = [], 0.0
    branches = [waves[f"i(vout{out})"] for out in range(OUTPUTS)]
    for wake, end in zip(wakes, ends):
        changed = code_change(time, codes, wake, end)
        until = changed if changed is not None else end
        moved = disturbance_pct(time, branches, wake, until)
        if abs(moved) > abs(worst):
            worst = moved
        after.append(code_at(time, bits, vdd, end - LEAD))
    result["code_end"] = after[-1]
    result["steps"] = len(wakes)
    result["wakeups"] = wakeup_count(result["code_start"], after, fresh)
    result["wakeup_branch_pct"] = worst

    target = vref * (1 + vstep) / rext
    master = mean_over(time, waves["imaster"], time[-1] - MASTER_SPAN, time[-1])
    result["master_err_pct"] = (master / target - 1) * 100
    result["err"] = int(value_at(time, waves["v(err)"], time[-1]) > half)

    # quiescent current around the last step, the FSM's from its flow
    load = -waves["i(vsupply)"] - sum(branches)
    last = wakes[-1]
    idle = mean_over(time, load, last - QUIET - LEAD, last - LEAD)
    charge = step_charge(time, load, idle, last)
    result["iq_idle_ua"] = idle * 1e6
    result["iq_step_ua"] = charge * RATE * 1e6
    result["iq_fsm_ua"] = fsm_a * 1e6
    result["iq_ua"] = (idle + charge * RATE + fsm_a) * 1e6
    return result


#------------------------------------------------------------------------------
# Decks
#------------------------------------------------------------------------------
def fresh_code(env, vref):
    """The code that a search on operating points finds for `vref`."""
    folder = Path(env["dir"]) / "search"

    def pin_at(code):
        lines = analog_chain.circuit(env, env["header"], env["vdd"], code)
        deck = "\n".join([f"* tracking bench, search point at code {code}", *lines,
                          "", ".control", "set num_threads=1",
                          "op", "let v_pin = v(pin)", "print v_pin", ".endc", ".end", ""])
        return simulate(folder, f"code_{code:03d}", deck, ("v_pin",), env["temp"])["v_pin"]

    return sar_search(pin_at, vref)


def transient_deck(env):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    cells = pdk / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not cells.is_file():
        raise MeasureError(f"no standard cell netlist at {cells}")
    top = (ROOT / "spice" / "burnish.spice").read_text().replace("$ROOT", str(ROOT))
    if not (ROOT / "build/cosim/burnish_cal.so").is_file():
        raise MeasureError("build/cosim/burnish_cal.so is missing; make cosim builds it")
    return "\n".join(["burnish tracking bench", f'.include "{env["header"]}"', f'.include "{env["netlist"]}"',
                      f'.include "{cells}"', top, f'.include "{ROOT / "benches" / "tracking.sp"}"', ".end", ""])


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------
def main():
    try:
        env = environment({"temp": "SIGNOFF_TEMP", "vdd": "SIGNOFF_VDD", "vref": "SIGNOFF_VREF",
                           "vstep": "SIGNOFF_VSTEP"})
        if not FLOW_POWER.is_file():
            raise MeasureError(f"no flow power report at {FLOW_POWER}; make flow writes it")
        fsm_a = fsm_current(FLOW_POWER.read_text())
        fresh = fresh_code(env, env["vref"] * (1 + env["vstep"]))
        folder = Path(env["dir"]) / "transient"
        simulate(folder, "tracking", transient_deck(env), (), env["temp"])
        result = figures(read_waves(folder / WAVES), read_bench(folder / BENCH), fresh, fsm_a)
    except (MeasureError, subprocess.SubprocessError, OSError) as error:
        print(f"tracking bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
