#!/usr/bin/env python3
#------------------------------------------------------------------------------
# tracking.py  Tracking steps of the whole circuit after a vref step
#------------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(ROOT / "spice"))
from bench_run import environment, simulate
from burnish_trim import UNITS
from fsm_flow import ReportError, power_totals
from gmr_measure import MeasureError
from powerup import PowerupError, averaged, code_at, read_table, rising, value_at

WAVES       = "tracking_wave.txt"
BENCH       = "tracking_bench.txt"
OUTPUTS     = 8
BITS        = 7
NEVER       = 2**BITS     # wake-ups printed when the code never arrives
WINDOW      = 1e-6        # s, branch average of the wake-up and move figures
PEAK        = 100e-9      # s, branch average of their peak figures
LEAD        = 0.5e-6      # s, reference window ends this long before a wake
QUIET       = 10e-6       # s, idle current averaged over this before a wake
STEP_SPAN   = 90e-6       # s, a step's extra charge is counted over this from its wake
MASTER_SPAN = 10e-6       # s, master averaged over this before the reset and at the end
RESET       = 5e-6        # s, the second reset's low time
RATE        = 1e3         # tracking steps a second in the quiescent figure
STEP_CYCLES = 83          # clock cycles from a track edge until the FSM takes the next
IQ_LIMIT    = 6e-6        # A, quiescent current of the specification
FLOW_POWER  = ROOT / "build/flow/reports/ihp-sg13g2/burnish_cal/base/6_power.rpt"
FLOW_VDD    = 1.2         # V, the flow's typical power views
FLOW_STEP   = 80          # clock cycles of the flow's tracking window
FLOW_PERIOD = 1e-6        # s, the flow's clock

COLUMNS = (["time", "v(done)", "v(err)", "v(xdut.en)", "v(xdut.up)", "v(xdut.down)", "v(track)"]
           + [f"v(xdut.t{bit})" for bit in range(BITS)]
           + [f"i(vout{out})" for out in range(OUTPUTS)]
           + ["imaster", "i(vsupply)"])

#------------------------------------------------------------------------------
# Cases
#------------------------------------------------------------------------------
# vref is raised by `raised` from the start and steps by `step` after the
# calibration. Direction -1 lowers vref, so the code rises, and 1 raises it.
# Each step is at least 3 % and takes its start code across a carry of four
# or more bits with a code to spare, and the slow case upwards starts at
# code 18, among the lowest codes that the slow dies use. The codes are the
# model's nominal search at the corner. The edges cover the codes moved,
# one edge that finds the code still and two more.
Case = namedtuple("Case", "raised step edges")

CASES = {                                       # codes, carry
    ("tt",   -1): Case(-0.04, -0.03, 7),        # 53 to 57, 55 to 56
    ("tt",    1): Case( 0.00,  0.03, 6),        # 49 to 46, 48 to 47
    ("slow", -1): Case(-0.03, -0.03, 7),        # 31 to 34, 31 to 32
    ("slow",  1): Case( 0.12,  0.06, 8),        # 18 to 14, 16 to 15
    ("fast", -1): Case( 0.00, -0.03, 7),        # 79 to 83, 79 to 80
    ("fast",  1): Case( 0.04,  0.03, 7),        # 73 to 70, 72 to 71
}


def pick_case(corner, direction):
    """The case of a corner and a direction given as text, -1 or 1."""
    try:
        key = (corner, int(float(direction)))
    except (TypeError, ValueError) as error:
        raise MeasureError(f"direction {direction!r} is not -1 or 1") from error
    if key not in CASES or float(direction) != key[1]:
        raise MeasureError(f"no tracking case at corner {corner!r}, direction {direction!r}")
    return CASES[key]


def step_share(code):
    """Master change of one code at `code`, as a share of the master."""
    return 1 / (UNITS + code)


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
    """(vdd, vstart, vstep, rext, tstep, tfirst, tperiod, edges, trestart)
    from the deck's parameter line."""
    try:
        fields = Path(path).read_text().split()
    except OSError as error:
        raise PowerupError(f"cannot read {path}: {error.strerror}") from error
    if len(fields) != 9:
        raise PowerupError(f"{path}: expected 'vdd vstart vstep rext tstep tfirst tperiod edges trestart'")
    try:
        values = [float(field) for field in fields]
    except ValueError as error:
        raise PowerupError(f"{path}: {error}") from error
    if not all(math.isfinite(value) for value in values):
        raise PowerupError(f"{path}: values must be finite")
    vdd, vstart, vstep, rext, tstep, tfirst, tperiod, edges, trestart = values
    if min(vdd, vstart, rext, tstep, tperiod) <= 0 or tfirst <= tstep or abs(vstep) >= 0.5:
        raise PowerupError(f"{path}: values out of range")
    if edges < 1 or edges != round(edges) or trestart <= tfirst + (edges - 1) * tperiod:
        raise PowerupError(f"{path}: {edges:g} edges do not end before the reset at {trestart:g} s")
    return vdd, vstart, vstep, rext, tstep, tfirst, tperiod, int(edges), trestart


#------------------------------------------------------------------------------
# Code path
#------------------------------------------------------------------------------
def wakeup_count(start, after_steps, searched):
    """Wake-ups until the code lies within one code of the searched code;
    NEVER when it does not."""
    if abs(start - searched) <= 1:
        return 0
    for index, code in enumerate(after_steps, 1):
        if abs(code - searched) <= 1:
            return index
    return NEVER


def spare_edges(start, after_steps):
    """Edges after the one that first finds the code still after its last move."""
    path = [start] + list(after_steps)
    moved = [index for index in range(1, len(path)) if path[index] != path[index - 1]]
    last = moved[-1] if moved else 0
    return len(after_steps) - last - 1


def carry_bits(start, after_steps):
    """Most trim bits that one code move changes."""
    path = [start] + list(after_steps)
    return max((bin(path[k] ^ path[k - 1]).count("1") for k in range(1, len(path))), default=0)


def reversals(start, after_steps):
    """Code moves against the direction of the move before."""
    path = [start] + list(after_steps)
    moves = [path[k] - path[k - 1] for k in range(1, len(path)) if path[k] != path[k - 1]]
    return sum(1 for first, second in zip(moves, moves[1:]) if (first > 0) != (second > 0))


def code_change(time, codes, since, until):
    """First time after `since` and before `until` where the code differs
    from its value at `since`, or None."""
    window = np.nonzero((time > since) & (time < until))[0]
    if not len(window):
        raise PowerupError(f"no samples between {since:g} and {until:g} s")
    start = codes[window[0]]
    moved = window[codes[window] != start]
    return float(time[moved[0]]) if len(moved) else None


#------------------------------------------------------------------------------
# Branch figures
#------------------------------------------------------------------------------
def level(time, current, when):
    """1 us average of `current` ending at `when`."""
    value = value_at(time, averaged(time, current, WINDOW), when - WINDOW / 2)
    if not value > 0:
        raise PowerupError(f"branch current {value:g} A at {when:g} s is not positive")
    return value


def disturbance_pct(time, branches, wake, until, width=WINDOW, lead=LEAD):
    """Largest change of any branch, through a centred `width` running
    average, from the wake to `width` before `until`, against its 1 us
    average ending `lead` before the wake; signed, in %."""
    worst = 0.0
    window = (time >= wake) & (time <= until - width)
    if not np.any(window):
        raise PowerupError(f"no samples between the wake at {wake:g} s and {until:g} s")
    for current in branches:
        reference = level(time, current, wake - lead)
        moved = (averaged(time, current, width)[window] / reference - 1) * 100
        peak = moved[np.argmax(np.abs(moved))]
        if abs(peak) > abs(worst):
            worst = float(peak)
    return worst


def overshoot_pct(time, branches, move, until, width=WINDOW, lead=LEAD):
    """Largest excursion of any branch, through a centred `width` running
    average, beyond the range between its level before the code move and
    its settled level before `until`, both 1 us averages ending `lead`
    before; signed, in % of the settled level."""
    worst = 0.0
    window = (time >= move - width / 2) & (time <= until - lead - width / 2)
    if not np.any(window):
        raise PowerupError(f"no samples between the code move at {move:g} s and {until:g} s")
    for current in branches:
        before = level(time, current, move - lead)
        after = level(time, current, until - lead)
        smooth = averaged(time, current, width)[window]
        beyond = smooth - np.clip(smooth, min(before, after), max(before, after))
        peak = beyond[np.argmax(np.abs(beyond))] / after * 100
        if abs(peak) > abs(worst):
            worst = float(peak)
    return worst


#------------------------------------------------------------------------------
# Quiescent current
#------------------------------------------------------------------------------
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


def fsm_powers(report_text):
    """The FSM's power in W after done and in a tracking step, from the
    flow's power report."""
    try:
        _, idle = power_totals(report_text, "typ_idle")
        _, track = power_totals(report_text, "typ_track")
    except ReportError as error:
        raise MeasureError(f"flow power: {error}") from error
    return idle, track


def fsm_current(powers, rate=RATE):
    """FSM supply current in A with `rate` tracking steps a second: the idle
    window's power, and the track window's for the step's cycles."""
    idle, track = powers
    duty = rate * FLOW_STEP * FLOW_PERIOD
    if not 0 <= duty <= 1:
        raise MeasureError(f"a step rate of {rate:g}/s does not fit the clock")
    return (idle * (1 - duty) + track * duty) / FLOW_VDD


def iq_at(idle, charge, powers, rate):
    return idle + charge * rate + fsm_current(powers, rate)


def rate_max(idle, charge, powers, limit=IQ_LIMIT):
    """Largest step rate in 1/s at which the quiescent current stays within
    `limit`, no faster than the FSM takes steps; 0 when none."""
    fastest = 1 / (STEP_CYCLES * FLOW_PERIOD)
    base = iq_at(idle, charge, powers, 0.0)
    if base > limit:
        return 0.0
    slope = iq_at(idle, charge, powers, fastest) - base
    if slope <= 0 or base + slope <= limit:
        return fastest
    return fastest * (limit - base) / slope


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------
def figures(waves, bench, powers):
    vdd, vstart, vstep, rext, tstep, tfirst, tperiod, edges, trestart = bench
    time = waves["time"]
    half = vdd / 2
    bits = [waves[f"v(xdut.t{bit})"] for bit in range(BITS)]
    codes = np.zeros(len(time), dtype=int)
    for bit, wave in enumerate(bits):
        codes += (wave > half).astype(int) << bit

    # calibration, tracking edges and the search after the reset
    done = rising(time, waves["v(done)"], half)[0]
    if done > tstep:
        raise PowerupError(f"done at {done * 1e6:.1f} us, after the vref step at {tstep * 1e6:.0f} us")
    if value_at(time, waves["v(err)"], tstep) > half:
        raise PowerupError("err is high after the calibration")
    wakes = [when for when in rising(time, waves["v(track)"], half, None) if tstep < when < trestart]
    if len(wakes) != edges:
        raise PowerupError(f"{len(wakes)} track edges after the vref step, expected {edges}")
    if value_at(time, waves["v(done)"], trestart + RESET) > half:
        raise PowerupError("done stays high through the reset")
    again = [when for when in rising(time, waves["v(done)"], half, None) if when > trestart]
    if not again:
        raise PowerupError("done never rises after the reset")
    end = float(time[-1])
    if again[0] > end - MASTER_SPAN:
        raise PowerupError(f"done at {again[0] * 1e6:.1f} us, inside the reading at the end")
    if value_at(time, waves["v(err)"], end) > half:
        raise PowerupError("err is high after the search at the new vref")

    result = {"vstep_pct": vstep * 100, "edges": edges, "code_start": code_at(time, bits, vdd, tstep)}
    ends = wakes[1:] + [trestart]
    branches = [waves[f"i(vout{out})"] for out in range(OUTPUTS)]
    worst = dict.fromkeys(("wakeup_branch_pct", "wakeup_branch_peak_pct",
                           "move_overshoot_pct", "move_overshoot_peak_pct"), 0.0)
    after = []
    for wake, until in zip(wakes, ends):
        changed = code_change(time, codes, wake, until)
        stop = changed if changed is not None else until
        found = {"wakeup_branch_pct": disturbance_pct(time, branches, wake, stop),
                 "wakeup_branch_peak_pct": disturbance_pct(time, branches, wake, stop, PEAK)}
        if changed is not None:
            found["move_overshoot_pct"] = overshoot_pct(time, branches, changed, until)
            found["move_overshoot_peak_pct"] = overshoot_pct(time, branches, changed, until, PEAK)
        for name, value in found.items():
            if abs(value) > abs(worst[name]):
                worst[name] = value
        after.append(code_at(time, bits, vdd, until - LEAD))
    if all(code == result["code_start"] for code in after):
        raise PowerupError(f"the code never moved from {after[-1]}, so no move was measured")

    searched = code_at(time, bits, vdd, end)
    result["code_end"] = after[-1]
    result["code_search"] = searched
    result["code_diff"] = after[-1] - searched
    result["wakeups"] = wakeup_count(result["code_start"], after, searched)
    result["spare_edges"] = spare_edges(result["code_start"], after)
    result["carry_bits"] = carry_bits(result["code_start"], after)
    result["reversals"] = reversals(result["code_start"], after)
    result.update(worst)

    # tracked master before the reset, against vref over Rext and the search
    target = vstart * (1 + vstep) / rext
    tracked = mean_over(time, waves["imaster"], trestart - LEAD - MASTER_SPAN, trestart - LEAD)
    master = mean_over(time, waves["imaster"], end - MASTER_SPAN, end)
    result["master_err_pct"] = (tracked / target - 1) * 100
    result["master_search_err_pct"] = (master / target - 1) * 100
    result["search_pct"] = (tracked / master - 1) * 100
    result["search_steps"] = (tracked / master - 1) / step_share(searched)
    result["err"] = int(value_at(time, waves["v(err)"], trestart - LEAD) > half)

    # quiescent current around the last step, the FSM's from its flow
    load = -waves["i(vsupply)"] - sum(branches)
    last = wakes[-1]
    if last + STEP_SPAN > trestart:
        raise PowerupError(f"the last step's span runs into the reset at {trestart * 1e6:.0f} us")
    idle = mean_over(time, load, last - QUIET - LEAD, last - LEAD)
    charge = step_charge(time, load, idle, last)
    result["iq_idle_ua"] = idle * 1e6
    result["iq_step_ua"] = charge * RATE * 1e6
    result["iq_fsm_ua"] = fsm_current(powers) * 1e6
    result["iq_ua"] = iq_at(idle, charge, powers, RATE) * 1e6
    result["iq_fastest_ua"] = iq_at(idle, charge, powers, 1 / (STEP_CYCLES * FLOW_PERIOD)) * 1e6
    result["rate_max_hz"] = rate_max(idle, charge, powers)
    return result


#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------
def transient_deck(env, case):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    cells = pdk / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not cells.is_file():
        raise MeasureError(f"no standard cell netlist at {cells}")
    top = (ROOT / "spice" / "burnish.spice").read_text().replace("$ROOT", str(ROOT))
    if not (ROOT / "build/cosim/burnish_cal.so").is_file():
        raise MeasureError("build/cosim/burnish_cal.so is missing; make cosim builds it")
    return "\n".join(["burnish tracking bench", f'.include "{env["header"]}"', f'.include "{env["netlist"]}"',
                      f'.include "{cells}"', top,
                      f".param vraise = {case.raised:g}", f".param vstep = {case.step:g}",
                      f".param edges = {case.edges:d}",
                      f'.include "{ROOT / "benches" / "tracking.sp"}"', ".end", ""])


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------
def main(argv=()):
    try:
        env = environment({"temp": "SIGNOFF_TEMP"})
        case = pick_case(os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_DIRECTION"))
        if not FLOW_POWER.is_file():
            raise MeasureError(f"no flow power report at {FLOW_POWER}; make flow writes it")
        powers = fsm_powers(FLOW_POWER.read_text())
        folder = Path(env["dir"]) / "transient"
        simulate(folder, "tracking", transient_deck(env, case), (), env["temp"])
        result = figures(read_waves(folder / WAVES), read_bench(folder / BENCH), powers)
    except (MeasureError, subprocess.SubprocessError, OSError) as error:
        print(f"tracking bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
