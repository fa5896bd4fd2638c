#!/usr/bin/env python3
#------------------------------------------------------------------------------
# supply.py  Master current against the supply, trim code held
#------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import analog_chain
from bench_run import environment, simulate
from gmr_measure import MeasureError, sar_search
from supply_measure import change_pct, check_supply, master_current, worst_change

# The two supplies are the bench's own; the corner's vdd is not used.
SUPPLY_LOW  = 1.08
SUPPLY_HIGH = 1.32
PIN_OFF     = 0.01        # largest pin voltage with en low, as a fraction of vref
NAMES       = ("v_supply", "v_pin", "v_ok", "i_core", "ids_master")


#------------------------------------------------------------------------------
# Decks
#------------------------------------------------------------------------------
def circuit(env, supply, code, enable):
    return "\n".join(analog_chain.circuit(env, env["header"], supply, code, enable))


def point_deck(env, supply, code, enable):
    state = "en high" if enable else "en low"
    return f"""* supply point, code {code} at {supply} V, {state}
{circuit(env, supply, code, enable)}

.control
set num_threads=1
set numdgt=10
op
let v_supply   = v(vdd)
let v_pin      = v(pin)
let v_ok       = v(ok)
let i_core     = i(vrtop)
let ids_master = i(vmaster)
print v_supply v_pin v_ok i_core ids_master
.endc
.end
"""


#------------------------------------------------------------------------------
# Simulation
#------------------------------------------------------------------------------
def operating_point(env, folder, supply, code, enable):
    name = f"{'search' if enable else 'held'}_{code:03d}_{supply * 100:.0f}"
    values = simulate(folder, name, point_deck(env, supply, code, enable), NAMES, env["temp"])
    check_supply(values["v_supply"], supply)
    if values["v_ok"] < supply / 2:
        raise MeasureError(f"ok is low at code {code}, {supply} V, with {values['i_core'] * 1e6:.3f} uA "
                           "in the core: the start-up is not released")
    if not enable and values["v_pin"] > PIN_OFF * env["vref"]:
        raise MeasureError(f"pin at {values['v_pin']} V with en low, code {code}, {supply} V")
    return values


def measure_direction(env, calibrate_at, read_at):
    folder = Path(env["dir"]) / f"supply_{calibrate_at * 100:.0f}_to_{read_at * 100:.0f}"

    def pin_at(code):
        return operating_point(env, folder, calibrate_at, code, enable=True)["v_pin"]

    code = sar_search(pin_at, env["vref"])

    before = operating_point(env, folder, calibrate_at, code, enable=False)
    after = operating_point(env, folder, read_at, code, enable=False)
    master_before = master_current(before["ids_master"])
    master_after = master_current(after["ids_master"])
    return {"code": code, "before": master_before, "after": master_after,
            "change": change_pct(master_before, master_after),
            "core_change": change_pct(before["i_core"], after["i_core"])}


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------
def main():
    try:
        env = environment({"temp": "SIGNOFF_TEMP", "vref": "SIGNOFF_VREF"})
        rising = measure_direction(env, SUPPLY_LOW, SUPPLY_HIGH)
        falling = measure_direction(env, SUPPLY_HIGH, SUPPLY_LOW)
        worst, _ = worst_change({"rising": rising["change"], "falling": falling["change"]})
    except (MeasureError, subprocess.SubprocessError, OSError) as error:
        print(f"supply bench failed: {error}", file=sys.stderr)
        return 1

    print(f"code_low = {rising['code']}")
    print(f"master_low_ua = {rising['before'] * 1e6:.5f}")
    print(f"master_low_to_high_ua = {rising['after'] * 1e6:.5f}")
    print(f"change_low_to_high_pct = {rising['change']:.4f}")
    print(f"core_change_low_to_high_pct = {rising['core_change']:.4f}")
    print(f"code_high = {falling['code']}")
    print(f"master_high_ua = {falling['before'] * 1e6:.5f}")
    print(f"master_high_to_low_ua = {falling['after'] * 1e6:.5f}")
    print(f"change_high_to_low_pct = {falling['change']:.4f}")
    print(f"core_change_high_to_low_pct = {falling['core_change']:.4f}")
    print(f"change_pct = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
