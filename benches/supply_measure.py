#------------------------------------------------------------------------------
# supply_measure.py  Master change arithmetic of the supply bench
#------------------------------------------------------------------------------
from gmr_measure import MeasureError, finite

SUPPLY_TOLERANCE_V = 1e-3


#------------------------------------------------------------------------------
# Operating point checks
#------------------------------------------------------------------------------
def check_supply(measured, wanted, tolerance=SUPPLY_TOLERANCE_V):
    measured, wanted = finite("V(vdd)", measured), finite("wanted supply", wanted)
    if abs(measured - wanted) > tolerance:
        raise MeasureError(f"the deck ran at {measured} V, not {wanted} V")


def master_current(ids):
    """The master leg's return flows into its 0 V probe, so a negative or
    zero value means the master is off or the wrong source was read."""
    ids = finite("master ids", ids)
    if ids <= 0:
        raise MeasureError(f"master ids is not a forward current: {ids} A")
    return ids


#------------------------------------------------------------------------------
# Changes
#------------------------------------------------------------------------------
def change_pct(before, after):
    """Signed change in percent from the calibrated value to the later one."""
    before, after = finite("current before", before), finite("current after", after)
    if before <= 0 or after <= 0:
        raise MeasureError(f"currents must be positive: {before}, {after}")
    return (after / before - 1) * 100


def worst_change(changes):
    """Signed change of largest magnitude, and its name."""
    if not changes:
        raise MeasureError("no change to compare")
    worst, worst_name = None, None
    for name, value in changes.items():
        value = finite(f"change {name}", value)
        if worst is None or abs(value) > abs(worst):
            worst, worst_name = value, name
    return worst, worst_name
