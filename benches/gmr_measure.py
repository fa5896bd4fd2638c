#------------------------------------------------------------------------------
# gmr_measure.py  Trim search and gm*R arithmetic of the gmr bench
#------------------------------------------------------------------------------
import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TRIM_BITS = 7


class MeasureError(ValueError):
    pass


def finite(name, value):
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number: {value!r}")
    return float(value)


#------------------------------------------------------------------------------
# Simulator output
#------------------------------------------------------------------------------
def parse_values(text, names):
    """Values printed as 'name = number', every name required exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise MeasureError(f"{match[1]} printed twice")
        if not re.fullmatch(NUMBER, match[2]):
            raise MeasureError(f"{match[1]} is garbled: {match[2]!r}")
        found[match[1]] = finite(match[1], float(match[2]))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"missing from the simulator output: {', '.join(missing)}")
    return found


def analysis_temperatures(text):
    """Temperatures that ngspice reports for each analysis it ran."""
    return [float(value) for value in re.findall(rf"Doing analysis at TEMP = ({NUMBER})", text)]


def check_temperature(text, wanted):
    temps = analysis_temperatures(text)
    if not temps:
        raise MeasureError("ngspice reported no analysis temperature")
    wrong = [temp for temp in temps if abs(temp - wanted) > 1e-6]
    if wrong:
        raise MeasureError(f"analysis ran at {wrong[0]} C, not {wanted} C")


#------------------------------------------------------------------------------
# Trim search
#------------------------------------------------------------------------------
def sar_search(current_at, target, bits=TRIM_BITS):
    """Successive approximation, MSB first. A bit on trial is kept when the
    current is still above target, because a set bit adds resistance."""
    target = finite("target current", target)
    if target <= 0:
        raise MeasureError("target current must be positive")
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        current = finite(f"current at code {trial}", current_at(trial))
        if current <= 0:
            raise MeasureError(f"no core current at code {trial}")
        if current > target:
            code = trial
    return code


def code_bits(code, bits=TRIM_BITS):
    if not isinstance(code, int) or not 0 <= code < (1 << bits):
        raise MeasureError(f"trim code out of range: {code!r}")
    return [(code >> bit) & 1 for bit in range(bits)]


#------------------------------------------------------------------------------
# gm * R
#------------------------------------------------------------------------------
def resistance(voltage, current):
    voltage, current = finite("V(rtop)", voltage), finite("I(rtop)", current)
    if current <= 0 or voltage <= 0:
        raise MeasureError(f"rtop is not conducting forward: {voltage} V, {current} A")
    return voltage / current


def gm_from_step(injected_high, vbn_high, injected_low, vbn_low):
    """Small-signal gm of the diode from two injected currents into vbn and
    the gate voltages they produce."""
    step_i = finite("injected current", injected_high) - finite("injected current", injected_low)
    step_v = finite("V(vbn)", vbn_high) - finite("V(vbn)", vbn_low)
    if step_i <= 0:
        raise MeasureError("the higher injected current must be given first")
    if step_v <= 0:
        raise MeasureError(f"vbn did not rise with the injected current ({step_v} V)")
    return step_i / step_v


def gm_r(gm, r):
    gm, r = finite("gm", gm), finite("R", r)
    if gm <= 0 or r <= 0:
        raise MeasureError(f"gm and R must be positive: {gm}, {r}")
    return gm * r


def worst_drift_pct(gmr_by_temp, reference=27, temps=(0, 70)):
    """Largest |gmR(T)/gmR(reference) - 1| in percent, and the T where it falls."""
    for temp in (reference, *temps):
        if temp not in gmr_by_temp:
            raise MeasureError(f"no gm*R at {temp} C")
    base = finite(f"gm*R at {reference} C", gmr_by_temp[reference])
    if base <= 0:
        raise MeasureError(f"gm*R at {reference} C is not positive")
    worst, worst_temp = -1.0, None
    for temp in temps:
        drift = abs(finite(f"gm*R at {temp} C", gmr_by_temp[temp]) / base - 1) * 100
        if drift > worst:
            worst, worst_temp = drift, temp
    return worst, worst_temp
