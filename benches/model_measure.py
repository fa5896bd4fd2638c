#------------------------------------------------------------------------------
# model_measure.py  Decks' headers, records and statistics of the model bench
#------------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "rtl"))
import burnish_band
from gmr_measure import MeasureError, finite

# A failed operating point falls back to a transient one without an error.
NOT_CONVERGED = re.compile(r"(?im)^.*(transient op|source stepping failed|"
                           r"too many iterations without convergence).*$")
LIB_LINE = re.compile(r"(?im)^(\.lib\s+)(\S+)(\s+)(\w+)\s*$")
SEED_OPTION = re.compile(r"(?i)\bseed\s*=\s*\d+")

# Each tracking finger against its drawn share of one unit finger. The check
# is for the fingers' wiring: a piece on its neighbour's control is off by a
# factor of 2, and the up finger in place of the base by 1.5. A stack of
# eight units carries only 0.7 of an eighth at fast, so a finger may depart
# from its weight by 40 %.
FINGER_WEIGHTS = {"up finger": burnish_band.UP / burnish_band.FINGER_UNIT,
                  "down base": burnish_band.BASE / burnish_band.FINGER_UNIT,
                  **{f"band piece {k}": share / burnish_band.FINGER_UNIT
                     for k, share in enumerate(burnish_band.PIECES)}}
FINGER_SPREAD  = 0.4        # largest relative departure of a finger from its weight times the fitted unit
UNIT_SPREAD    = 0.2        # largest relative departure of the fitted unit from its design share


#------------------------------------------------------------------------------
# Headers
#------------------------------------------------------------------------------
def lib_sections(path):
    """Section names that a kit library file defines, in lower case."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    return {name.lower() for name in re.findall(r"(?im)^\.lib\s+(\w+)\s*$", text)}


def mismatch_header(text, seed, sections=lib_sections):
    """The header with every kit section that has a mismatch twin switched to
    it (mos_tt to mos_tt_mismatch) and the seed option fixed."""
    if not isinstance(seed, int) or seed < 1:
        raise MeasureError(f"seed must be a positive integer: {seed!r}")
    switched = 0

    def swap(match):
        nonlocal switched
        section = match[4]
        if section.lower().endswith("_mismatch"):
            switched += 1
            return match[0]
        if f"{section}_mismatch".lower() in sections(match[2]):
            switched += 1
            return f"{match[1]}{match[2]}{match[3]}{section}_mismatch"
        return match[0]

    result = LIB_LINE.sub(swap, text)
    if not switched:
        raise MeasureError("the header names no kit section with a mismatch twin")
    if SEED_OPTION.search(result):
        result = SEED_OPTION.sub(f"seed={seed}", result, count=1)
    else:
        result += f"\n.option seed={seed}\n"
    return result


def section_header(text, prefix, section):
    """The header with the kit section that starts with `prefix` replaced."""
    found = 0

    def swap(match):
        nonlocal found
        if not match[4].lower().startswith(prefix):
            return match[0]
        found += 1
        return f"{match[1]}{match[2]}{match[3]}{section}"

    result = LIB_LINE.sub(swap, text)
    if found != 1:
        raise MeasureError(f"the header has {found} sections starting with {prefix!r}, expected 1")
    return result


#------------------------------------------------------------------------------
# Netlists
#------------------------------------------------------------------------------
def device_line(text, name):
    """Model and parameters of instance `name` in a subcircuit file, for copies."""
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0].lower() == name.lower():
            if len(fields) < 6:
                raise MeasureError(f"instance {name} is garbled: {line.strip()!r}")
            parameters = fields[6:]
            if not all("=" in field for field in parameters):
                raise MeasureError(f"instance {name} is garbled: {line.strip()!r}")
            return fields[5], " ".join(parameters)
    raise MeasureError(f"no instance {name}")


#------------------------------------------------------------------------------
# Simulator output
#------------------------------------------------------------------------------
def check_converged(log):
    bad = NOT_CONVERGED.search(log)
    if bad:
        raise MeasureError(f"operating point did not converge: {bad[0].strip()}")


def check_sweep(name, table, codes, supply):
    """Every code 0..codes once, ok high and every current and voltage but
    the pin's positive."""
    code = table["v(code)"]
    if len(code) != codes + 1 or np.any(np.abs(code - np.arange(codes + 1)) > 1e-6):
        raise MeasureError(f"{name}: the sweep does not hold every code once")
    low = code[table["v(ok)"] < supply / 2]
    if len(low):
        raise MeasureError(f"{name}: ok is low at code {int(low[0])}, the start-up is not released")
    for column, values in table.items():
        if column not in ("v(code)", "v(pin)") and np.any(values <= 0):
            raise MeasureError(f"{name}: {column} is not positive at every code")


def read_raw(path):
    """Vectors of an ASCII ngspice rawfile with one real plot."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    try:
        variables = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasureError(f"{path}: not an ngspice ASCII rawfile") from error

    names = []
    for line in lines[start:start + variables]:
        fields = line.strip("\n").split("\t")
        fields = [field for field in fields if field != ""]
        if len(fields) < 3:
            raise MeasureError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    numbers = " ".join(lines[values:]).split()
    if len(numbers) != points * (variables + 1):
        raise MeasureError(f"{path}: {len(numbers)} numbers for {points} points of {variables} vectors")
    try:
        table = np.array([float(value) for value in numbers]).reshape(points, variables + 1)[:, 1:]
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    return {name: table[:, index] for index, name in enumerate(names)}


#------------------------------------------------------------------------------
# Statistics
#------------------------------------------------------------------------------
def relative_sigma(values):
    """Sample sigma over the mean of a set of copies."""
    values = np.asarray([finite("copy", value) for value in values])
    if len(values) < 2:
        raise MeasureError("a sigma needs at least two copies")
    mean = float(np.mean(values))
    if mean == 0:
        raise MeasureError("the copies have a zero mean")
    return float(np.std(values, ddof=1)) / abs(mean)


def sigma(values):
    values = np.asarray([finite("copy", value) for value in values])
    if len(values) < 2:
        raise MeasureError("a sigma needs at least two copies")
    return float(np.std(values, ddof=1))


def pair_sigma(single):
    """A pair's difference has sqrt(2) times one device's sigma."""
    return math.sqrt(2) * finite("sigma", single)


def offset_sigma(preamp, latch, gain):
    """sigma_off = sqrt(sigma_preamp**2 + (sigma_latch / A)**2)."""
    preamp, latch, gain = finite("preamp sigma", preamp), finite("latch sigma", latch), finite("gain", gain)
    if gain <= 0:
        raise MeasureError(f"preamplifier gain is not positive: {gain}")
    return math.hypot(preamp, latch / gain)


def sheet_spread(typical, worst):
    """One sigma of the sheet: (wcs - typ) / 3 over typ, the corners being 3 sigma."""
    typical, worst = finite("typical unit", typical), finite("wcs unit", worst)
    if typical <= 0 or worst <= typical:
        raise MeasureError(f"the wcs unit ({worst}) must exceed the typical one ({typical})")
    return (worst - typical) / 3 / typical


def integrated_rms(frequency, density):
    """sqrt of the integral of density**2 over frequency.

    Each interval is integrated as the power law through its two ends, which
    is exact for flat and 1/f spectra alike.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.ndim != 1 or len(frequency) < 2 or frequency.shape != power.shape:
        raise MeasureError("a spectrum needs two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(power))):
        raise MeasureError("the spectrum holds values that are not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    total = 0.0
    for f1, f2, p1, p2 in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        if p1 <= 0 or p2 <= 0:
            total += (p1 + p2) / 2 * (f2 - f1)
            continue
        slope = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(total)


#------------------------------------------------------------------------------
# Block transients
#------------------------------------------------------------------------------
def residual_fraction(before, at_strobe, final):
    """Share of a pin step still to come at the strobe, signed:
    (V_strobe - V_final) / (V_before - V_final)."""
    before, at_strobe, final = (finite(name, value) for name, value in
                                (("pin before", before), ("pin at the strobe", at_strobe), ("pin final", final)))
    step = before - final
    if abs(step) < 1e-3:
        raise MeasureError(f"the pin step is only {step * 1e3:.3g} mV")
    fraction = (at_strobe - final) / step
    if not -0.5 < fraction < 0.5:
        raise MeasureError(f"{fraction:.3g} of the pin step is left at the strobe")
    return fraction


def finger_shares(replica, raised, lowered):
    """Shares of the replica: u = I_up / I_r - 1 for the up finger, and
    1 - I_k / I_r for the down base and each band piece, `lowered` holding
    the replica with the base and then with each piece removed.

    Every share must be positive and lie within FINGER_SPREAD of its drawn
    weight times the unit that fits them all, sum(share) / sum(weight), and
    that unit within UNIT_SPREAD of the design's unit finger.
    """
    replica = finite("replica", replica)
    if not replica > 0:
        raise MeasureError(f"replica current {replica:g} A is not positive")
    if not isinstance(lowered, (list, tuple)) or len(lowered) != 1 + burnish_band.BAND_BITS:
        raise MeasureError(f"the replica lowered needs the base and {burnish_band.BAND_BITS} pieces")
    shares = {"up finger": finite("replica raised", raised) / replica - 1}
    for name, current in zip(list(FINGER_WEIGHTS)[1:], lowered):
        shares[name] = 1 - finite(f"replica less the {name}", current) / replica
    for name, share in shares.items():
        if not share > 0:
            raise MeasureError(f"the {name} moves the replica by {share:+.4%}, not in its own direction")

    unit = sum(shares.values()) / sum(FINGER_WEIGHTS.values())
    if abs(unit / burnish_band.FINGER_UNIT - 1) > UNIT_SPREAD:
        raise MeasureError(f"the unit finger carries {unit:.4%} of the replica, against {burnish_band.FINGER_UNIT:.4%}")
    for name, share in shares.items():
        expected = FINGER_WEIGHTS[name] * unit
        if abs(share / expected - 1) > FINGER_SPREAD:
            raise MeasureError(f"the {name} carries {share:.4%} of the replica, {share / expected:.2f} times "
                               f"its {FINGER_WEIGHTS[name]:.4g} of the unit ({expected:.4%})")
    return {"up": shares["up finger"], "base": shares["down base"],
            "pieces": [shares[f"band piece {k}"] for k in range(burnish_band.BAND_BITS)]}


def window_mean(time, values, end, window):
    """Mean of `values` over the `window` that ends at `end`."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    inside = (time >= end - window) & (time <= end)
    if inside.sum() < 2:
        raise MeasureError(f"fewer than two points in the {window:g} s before {end:g} s")
    mean = float(np.mean(values[inside]))
    if not math.isfinite(mean):
        raise MeasureError(f"no finite mean in the {window:g} s before {end:g} s")
    return mean


def settled_ratio(time, values, before, after, window):
    """The settled level ahead of `after` over the settled level ahead of
    `before`, each a mean over `window`."""
    if not before < after:
        raise MeasureError(f"the second reading ({after:g} s) does not follow the first ({before:g} s)")
    first = window_mean(time, values, before, window)
    if not first > 0:
        raise MeasureError(f"the first level is {first:g}, not positive")
    return window_mean(time, values, after, window) / first


def staircase_offset(inputs, outputs, high):
    """Clocked offset of one comparator from a rising input staircase, one
    strobe a step: the midpoint between the last input that read low and the
    first that read high. Decisions must go from low to high once."""
    inputs = np.asarray([finite("input", value) for value in inputs])
    reads = np.asarray([finite("output", value) for value in outputs]) > high
    if len(inputs) != len(reads) or len(inputs) < 2:
        raise MeasureError("the staircase needs as many decisions as inputs, two or more")
    if np.any(np.diff(inputs) <= 0):
        raise MeasureError("the staircase does not rise")
    if reads[0] or not reads[-1]:
        raise MeasureError("the offset lies outside the staircase")
    first = int(np.argmax(reads))
    if not np.all(reads[first:]):
        raise MeasureError(f"the decisions flip back to low after step {first}")
    return (inputs[first - 1] + inputs[first]) / 2


#------------------------------------------------------------------------------
# Transistors against the model
#------------------------------------------------------------------------------
def gamma_lower(a, x):
    """Regularised lower incomplete gamma function P(a, x), by its series."""
    if a <= 0:
        raise MeasureError(f"gamma order must be positive: {a}")
    if x <= 0:
        return 0.0
    term = total = 1.0 / a
    for n in range(1, 100000):
        term *= x / (a + n)
        total += term
        if term < 1e-16 * total:
            break
    else:
        raise MeasureError(f"gamma series did not converge at a={a}, x={x}")
    return min(1.0, total * math.exp(a * math.log(x) - x - math.lgamma(a)))


def chi2_quantile(p, dof):
    """x with P(chi-square of dof degrees <= x) = p, by bisection."""
    if not 0 < p < 1 or dof < 1:
        raise MeasureError(f"no chi-square quantile for p={p}, {dof} degrees")
    low, high = 0.0, dof + 40 * math.sqrt(2 * dof) + 100
    for _ in range(200):
        middle = (low + high) / 2
        if gamma_lower(dof / 2, middle / 2) < p:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sigma_ratio_range(count, level=0.90):
    """Range of s/sigma that `count` normal samples give with probability
    `level`: sqrt(chi2((1 -+ level)/2, count - 1) / (count - 1))."""
    if not isinstance(count, int) or count < 2:
        raise MeasureError(f"a sigma ratio needs two or more samples: {count!r}")
    dof = count - 1
    tail = (1 - level) / 2
    return (math.sqrt(chi2_quantile(tail, dof) / dof), math.sqrt(chi2_quantile(1 - tail, dof) / dof))


def seed_comparison(errors, model_mean, model_sigma, level=0.90):
    """The transistors' seeds against the model's spread: their mean and
    sigma, the difference of the means in standard errors of theirs, and the
    sigma ratio with its chi-square range."""
    errors = np.asarray([finite("seed error", value) for value in errors])
    model_mean, model_sigma = finite("model mean", model_mean), finite("model sigma", model_sigma)
    if len(errors) < 2:
        raise MeasureError("a comparison needs two or more seeds")
    if model_sigma <= 0:
        raise MeasureError(f"the model's sigma is not positive: {model_sigma}")
    mean = float(np.mean(errors))
    spread = float(np.std(errors, ddof=1))
    if spread <= 0:
        raise MeasureError("the seeds have no spread")
    low, high = sigma_ratio_range(len(errors), level)
    return {"count": len(errors), "mean": mean, "sigma": spread,
            "mean_diff_se": (mean - model_mean) / (spread / math.sqrt(len(errors))),
            "sigma_ratio": spread / model_sigma, "sigma_ratio_low": low, "sigma_ratio_high": high}


#------------------------------------------------------------------------------
# Top level
#------------------------------------------------------------------------------
def top_loads(text, nets):
    """The top level's estimated wire load on each of `nets`, as the value
    its cparasitic line gives."""
    loads = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[0].lower().startswith("xw_") and fields[3] == "cparasitic":
            if fields[1] in nets:
                if fields[1] in loads or not fields[4].startswith("c="):
                    raise MeasureError(f"the top level's wire load on {fields[1]} is not one c= line")
                loads[fields[1]] = fields[4][2:]
    missing = [net for net in nets if net not in loads]
    if missing:
        raise MeasureError(f"the top level has no wire load on {', '.join(missing)}")
    return {net: loads[net] for net in nets}
