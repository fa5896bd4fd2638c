#!/usr/bin/env python3
#------------------------------------------------------------------------------
# gmr.py  Trim search and gm*R drift over temperature
#------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import analog_chain
from bench_run import environment, simulate
from gmr_measure import (MeasureError, gm_from_step, gm_r, resistance, sar_search,
                         worst_drift_pct)

TEMPS      = (0, 27, 70)
STEP_A     = 10e-9        # gm step into vbn, 1 % of the core current
TIMEOUT_S  = 300


#------------------------------------------------------------------------------
# Decks
#------------------------------------------------------------------------------
def circuit(env, code, hold_vbp=None):
    # the corner's own supply, parameter {vdd} of the header
    lines = analog_chain.core(env, env["header"], "{vdd}", code)
    if hold_vbp is not None:
        lines += [f"Vhold  vbp    0      {hold_vbp:.10e}", "Iinj   0      vbn    0"]
    return "\n".join(lines)


def trim_deck(env, code, temp):
    return f"""* gmr trim point, code {code} at {temp} C
{circuit(env, code)}

.control
set num_threads=1
set numdgt=10
set temp={temp}
op
let i_rtop = i(vrtop)
let v_rtop = v(rtopc)
let v_vbp  = v(vbp)
let v_ok   = v(ok)
print i_rtop v_rtop v_vbp v_ok
.endc
.end
"""


def gm_deck(env, code, temp, vbp):
    return f"""* gmr gm of M1, code {code} at {temp} C
{circuit(env, code, hold_vbp=vbp)}

.control
set num_threads=1
set numdgt=10
set temp={temp}
op
let i_held   = i(vrtop)
let v_held   = v(rtopc)
let vbn_mid  = v(vbn)
print i_held v_held vbn_mid
* A sweep carries each point from the last; separate operating points
* from scratch failed to converge at -10 nA in the slow corner.
dc iinj {STEP_A} {-STEP_A} {-STEP_A}
let vbn_high = v(vbn)[0]
let vbn_low  = v(vbn)[2]
print vbn_high vbn_low
.endc
.end
"""


#------------------------------------------------------------------------------
# Simulation
#------------------------------------------------------------------------------
def measure_temperature(env, temp, held=None):
    folder = Path(env["dir"]) / (f"gmr_{temp}c" if held is None else f"gmr_{temp}c_held")
    points = {}

    def trim_point(code):
        values = simulate(folder, f"trim_{code:03d}", trim_deck(env, code, temp),
                          ("i_rtop", "v_rtop", "v_vbp", "v_ok"), temp, TIMEOUT_S)
        if values["v_ok"] < env["vdd"] / 2:
            raise MeasureError(f"ok is low at code {code}, {temp} C: the core is not running")
        points[code] = values
        return values["i_rtop"]

    target = env["vref"] / env["rext"]
    code = sar_search(trim_point, target) if held is None else held
    final = points[code] if code in points else (trim_point(code), points[code])[1]

    step = simulate(folder, "gm", gm_deck(env, code, temp, final["v_vbp"]),
                    ("i_held", "v_held", "vbn_mid", "vbn_high", "vbn_low"), temp, TIMEOUT_S)
    if abs(step["i_held"] / final["i_rtop"] - 1) > 1e-3:
        raise MeasureError(f"holding vbp moved the core current at {temp} C "
                           f"({step['i_held']} A against {final['i_rtop']} A)")

    r = resistance(final["v_rtop"], final["i_rtop"])
    gm = gm_from_step(STEP_A, step["vbn_high"], -STEP_A, step["vbn_low"])
    return {"code": code, "i": final["i_rtop"], "r": r, "gm": gm, "gmr": gm_r(gm, r)}


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------
def main():
    try:
        env = environment({"vdd": "SIGNOFF_VDD", "vref": "SIGNOFF_VREF", "rext": "SIGNOFF_REXT"})
        results = {temp: measure_temperature(env, temp) for temp in TEMPS}
        drift, _ = worst_drift_pct({temp: result["gmr"] for temp, result in results.items()})

        # code of the 27 C search held at the other ends, as between power-ups
        held = {temp: measure_temperature(env, temp, results[27]["code"])
                for temp in TEMPS if temp != 27}
        held[27] = results[27]
        drift_held, _ = worst_drift_pct({temp: result["gmr"] for temp, result in held.items()})
    except (MeasureError, subprocess.SubprocessError, OSError) as error:
        print(f"gmr bench failed: {error}", file=sys.stderr)
        return 1

    for temp, result in results.items():
        print(f"code_{temp}c = {result['code']}")
        print(f"i_trim_{temp}c_ua = {result['i'] * 1e6:.5f}")
        print(f"r_{temp}c_kohm = {result['r'] / 1e3:.4f}")
        print(f"gm_{temp}c_us = {result['gm'] * 1e6:.5f}")
        print(f"gmr_{temp}c = {result['gmr']:.5f}")
    print(f"drift_pct = {drift:.4f}")
    for temp in TEMPS:
        if temp != 27:
            print(f"gmr_{temp}c_held = {held[temp]['gmr']:.5f}")
            print(f"i_trim_{temp}c_held_ua = {held[temp]['i'] * 1e6:.5f}")
    print(f"drift_held_pct = {drift_held:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
