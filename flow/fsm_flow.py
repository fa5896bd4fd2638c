#!/usr/bin/env python3
#------------------------------------------------------------------------------
# fsm_flow.py  Figures of the burnish_cal OpenROAD flow
#------------------------------------------------------------------------------
import json
import re
import sys
from pathlib import Path

PLATFORM     = "ihp-sg13g2"
DESIGN       = "burnish_cal"
CORNERS      = ("slow", "fast")
TOLERANCE_NS = 5e-4       # rounding of three 4-digit columns

TIME_PREFIX_NS = {"f": 1e-6, "p": 1e-3, "n": 1.0, "u": 1e3, "m": 1e6, "": 1e9}

NUMBER       = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
UNIT_LINE    = re.compile(r"^\s*time\s+(\d+(?:\.\d*)?)\s*([fpnum]?)s\s*$", re.M)
SLACK_LINE   = re.compile(r"^\s*" + NUMBER + r"\s+slack \((MET|VIOLATED)\)\s*$", re.M)
ARRIVAL      = re.compile(r"^\s*" + NUMBER + r"\s+data arrival time\s*$", re.M)
REQUIRED     = re.compile(r"^\s*" + NUMBER + r"\s+data required time\s*$", re.M)
PATH_TYPE    = re.compile(r"^Path Type: (max|min)\s*$", re.M)
CORNER_LINE  = re.compile(r"^Corner: (\S+)\s*$", re.M)
DRC_ENTRY    = re.compile(r"^\s*violation type:", re.M)
DRC_TOTAL    = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
POWER_TOTAL  = re.compile(r"^Total\s+" + r"\s+".join([NUMBER] * 4) + r"\s", re.M)


class ReportError(Exception):
    pass


#------------------------------------------------------------------------------
# Files
#------------------------------------------------------------------------------
def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def flow_paths(outdir):
    base = Path(outdir)
    reports = base / "reports" / PLATFORM / DESIGN / "base"
    logs = base / "logs" / PLATFORM / DESIGN / "base"
    return {
        "timing":  {corner: reports / f"6_timing_{corner}.rpt" for corner in CORNERS},
        "drc":     reports / "5_route_drc.rpt",
        "route":   logs / "5_2_route.log",
        "metrics": logs / "6_report.json",
        "power":   reports / "6_power.rpt",
    }


#------------------------------------------------------------------------------
# Timing
#------------------------------------------------------------------------------
def time_scale_ns(text):
    units = UNIT_LINE.findall(text)
    if len(units) != 1:
        raise ReportError("the report gives no single time unit")
    value, prefix = units[0]
    return float(value) * TIME_PREFIX_NS[prefix]


def path_blocks(text):
    blocks = re.split(r"^Startpoint:", text, flags=re.M)[1:]
    if not blocks:
        raise ReportError("the report holds no path")
    return blocks


def path_slack(block, tolerance):
    """(kind, corner, slack) of one path, in the report's unit."""
    kinds = PATH_TYPE.findall(block)
    corners = CORNER_LINE.findall(block)
    slacks = SLACK_LINE.findall(block)
    arrivals = ARRIVAL.findall(block)
    requireds = REQUIRED.findall(block)
    if len(kinds) != 1 or len(corners) != 1 or len(slacks) != 1 or not arrivals or not requireds:
        raise ReportError("a path has no single type, corner and slack")
    kind, corner = kinds[0], corners[0]
    slack, verdict = float(slacks[0][0]), slacks[0][1]

    # The summary's last two lines hold required and minus arrival time.
    total = float(requireds[-1]) + float(arrivals[-1])
    expected = total if kind == "max" else -total
    if abs(expected - slack) > tolerance:
        raise ReportError(f"a {kind} slack of {slack} disagrees with its path ({expected:.4f})")
    if (verdict == "MET") != (slack >= 0):
        raise ReportError(f"a slack of {slack} is marked {verdict}")
    return kind, corner, slack


def corner_slacks(text, corner):
    """Worst setup and hold slack in ns of one corner's report."""
    scale = time_scale_ns(text)
    worst = {}
    for block in path_blocks(text):
        kind, found, slack = path_slack(block, TOLERANCE_NS / scale)
        if found != corner:
            raise ReportError(f"a path of corner {found} is in the report of {corner}")
        worst[kind] = min(worst.get(kind, slack), slack)
    for kind in ("max", "min"):
        if kind not in worst:
            raise ReportError(f"corner {corner} has no {kind} path")
    return {"setup": worst["max"] * scale, "hold": worst["min"] * scale}


def worst_of_corners(per_corner):
    missing = [corner for corner in CORNERS if corner not in per_corner]
    if missing:
        raise ReportError(f"corner {', '.join(missing)} is missing")
    return {check: min(per_corner[corner][check] for corner in CORNERS)
            for check in ("setup", "hold")}


#------------------------------------------------------------------------------
# Routing
#------------------------------------------------------------------------------
def last_count(pattern, text, what):
    counts = pattern.findall(text)
    if not counts:
        raise ReportError(f"the route log gives no {what}")
    return int(counts[-1])


def route_violations(drc_text, route_log):
    """DRC violations of the final route plus nets that break the antenna rule."""
    drc = last_count(DRC_TOTAL, route_log, "DRC count")
    listed = len(DRC_ENTRY.findall(drc_text))
    if listed != drc:
        raise ReportError(f"the DRC report lists {listed} violations and the log {drc}")
    return drc + last_count(ANTENNA_NETS, route_log, "antenna count")


#------------------------------------------------------------------------------
# Area and power
#------------------------------------------------------------------------------
def metric(metrics, key):
    value = metrics.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ReportError(f"the metrics hold no number for {key}")
    return float(value)


def power_totals(text, corner):
    """(leakage, total) power in W of one section's report_power.

    A section is a corner during the search, or typ_idle (after done, gate
    closed) or typ_track (one tracking step).
    """
    sections = re.split(r"^corner (\S+)\s*$", text, flags=re.M)
    found = dict(zip(sections[1::2], sections[2::2]))
    if corner not in found:
        raise ReportError(f"the power report has no corner {corner}")
    totals = POWER_TOTAL.findall(found[corner])
    if len(totals) != 1:
        raise ReportError(f"the power report of {corner} has no single total")
    internal, switching, leakage, total = (float(value) for value in totals[0])
    if abs(internal + switching + leakage - total) > 1e-3 * abs(total) or total <= 0:
        raise ReportError(f"the power total of {corner} disagrees with its parts")
    return leakage, total


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------
def figures(outdir):
    """(name, callable) pairs, each giving one figure or raising ReportError."""
    paths = flow_paths(outdir)

    def slacks():
        per_corner = {corner: corner_slacks(read_text(path), corner)
                      for corner, path in paths["timing"].items()}
        return worst_of_corners(per_corner)

    def metrics():
        try:
            return json.loads(read_text(paths["metrics"]))
        except json.JSONDecodeError as error:
            raise ReportError(f"{paths['metrics']}: {error}")

    def power(corner, index, scale):
        return lambda: power_totals(read_text(paths["power"]), corner)[index] * scale

    return [
        ("violations",       lambda: route_violations(read_text(paths["drc"]), read_text(paths["route"]))),
        ("setup_slack_ns",   lambda: slacks()["setup"]),
        ("hold_slack_ns",    lambda: slacks()["hold"]),
        ("area_um2",         lambda: metric(metrics(), "finish__design__instance__area__stdcell")),
        ("core_area_um2",    lambda: metric(metrics(), "finish__design__core__area")),
        ("cells",            lambda: metric(metrics(), "finish__design__instance__count__stdcell")),
        ("leakage_nw",       power("typ", 0, 1e9)),
        ("power_uw",         power("typ", 1, 1e6)),
        ("power_idle_uw",    power("typ_idle", 1, 1e6)),
        ("power_track_uw",   power("typ_track", 1, 1e6)),
        ("leakage_slow_nw",  power("slow", 0, 1e9)),
        ("power_slow_uw",    power("slow", 1, 1e6)),
        ("leakage_fast_nw",  power("fast", 0, 1e9)),
        ("power_fast_uw",    power("fast", 1, 1e6)),
    ]


def main(argv):
    if len(argv) != 2:
        print("usage: fsm_flow.py OUTDIR", file=sys.stderr)
        return 2
    failed = False
    for name, find in figures(argv[1]):
        try:
            value = find()
        except ReportError as error:
            print(f"fsm_flow: {name}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{name} = {value:.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
