#!/usr/bin/env python3
#------------------------------------------------------------------------------
# burnish_model.py  Error model of the calibrated master current
#------------------------------------------------------------------------------
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "rtl"))
import burnish_band


class ModelError(ValueError):
    pass


#------------------------------------------------------------------------------
# Parameter file
#------------------------------------------------------------------------------
SWEEP_KEYS = ("vdd", "temp", "i_master", "i_replica", "v_rtop", "i_rtop")
SIGMA_KEYS = ("replica", "offset_v", "unit", "sheet")
TRACK_LIMIT = 32          # tracking steps at one temperature before a seed is called stuck
FINGER_MAX  = 0.05        # largest share of the replica that one finger or piece may carry


def number(name, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} is not a finite number: {value!r}")
    if positive and value <= 0:
        raise ModelError(f"{name} must be positive: {value!r}")
    return float(value)


def series(name, values, length, positive=True):
    if not isinstance(values, list) or len(values) != length:
        raise ModelError(f"{name} must hold {length} values")
    return np.array([number(f"{name}[{index}]", value, positive) for index, value in enumerate(values)])


def load(path):
    """Parameters of one corner from the bench's JSON file, checked."""
    try:
        raw = json.loads(Path(path).read_text())
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error}") from error
    if not isinstance(raw, dict):
        raise ModelError(f"{path} does not hold an object")

    try:
        bits = raw["bits"]
        if isinstance(bits, bool) or not isinstance(bits, int) or not 1 <= bits <= 12:
            raise ModelError(f"bits out of range: {bits!r}")
        codes = 1 << bits
        params = {
            "corner": str(raw["corner"]),
            "bits": bits,
            "fixed_units": number("fixed_units", raw["fixed_units"], positive=True),
            "vdd": number("vdd", raw["vdd"], positive=True),
            "temp": number("temp", raw["temp"]),
            "hold_temp": number("hold_temp", raw["hold_temp"]),
            "vref": number("vref", raw["vref"], positive=True),
            "rext": number("rext", raw["rext"], positive=True),
            "seeds": int(number("seeds", raw["seeds"], positive=True)),
            "seed": int(number("seed", raw["seed"])),
            "bands_pct": [number("bands_pct", band, positive=True) for band in raw["bands_pct"]],
            "sigma": {key: number(f"sigma.{key}", raw["sigma"][key]) for key in SIGMA_KEYS},
            "offset_mean_v": number("offset_mean_v", raw["offset_mean_v"]),
            "replica_hold": number("replica_hold", raw["replica_hold"], positive=True),
            "strobe": {"currents": list(series("strobe.currents", raw["strobe"]["currents"], 2)),
                       "shares": list(series("strobe.shares", raw["strobe"]["shares"], 2, positive=False))},
        }
        if abs(params["strobe"]["currents"][0] - params["strobe"]["currents"][1]) < 1e-12:
            raise ModelError("the strobe's two steps end at the same current")
        if any(abs(share) >= 1 for share in params["strobe"]["shares"]):
            raise ModelError("a step leaves all of itself or more at the strobe")
        if any(value < 0 for value in params["sigma"].values()):
            raise ModelError("a sigma is negative")
        if abs(params["replica_hold"] - 1) > 0.05:
            raise ModelError(f"replica_hold {params['replica_hold']:g} is more than 5 % from 1")
        sweeps = []
        for index, sweep in enumerate(raw["sweeps"]):
            entry = {"vdd": number(f"sweeps[{index}].vdd", sweep["vdd"], positive=True),
                     "temp": number(f"sweeps[{index}].temp", sweep["temp"])}
            for key in SWEEP_KEYS[2:]:
                entry[key] = series(f"sweeps[{index}].{key}", sweep[key], codes)
            entry["i_replica_dc"] = entry["i_replica"]
            entry["i_replica"] = searched_replica(entry["i_replica"], params["replica_hold"])
            sweeps.append(entry)
    except KeyError as error:
        raise ModelError(f"{path}: missing {error}") from error
    except TypeError as error:
        raise ModelError(f"{path}: garbled entry ({error})") from error
    if not sweeps:
        raise ModelError(f"{path}: no I(code) sweep")
    params["sweeps"] = sweeps
    find_sweep(params, params["vdd"], params["temp"])
    find_sweep(params, params["vdd"], params["hold_temp"])

    # tracking band
    params["fingers"] = finger_shares(raw.get("fingers"))
    params["band_codes"] = band_codes(codes)
    params["down"] = down_shares(params["fingers"], params["band_codes"])
    return params


def finger_shares(raw):
    """Shares of the replica that the up finger, the down base and each band
    piece carry, checked."""
    if not isinstance(raw, dict):
        raise ModelError("no finger shares (fingers: up, base, pieces)")
    try:
        result = {"up": number("fingers.up", raw["up"], positive=True),
                  "base": number("fingers.base", raw["base"], positive=True),
                  "pieces": series("fingers.pieces", raw["pieces"], burnish_band.BAND_BITS)}
    except KeyError as error:
        raise ModelError(f"fingers: missing {error}") from error
    shares = [result["up"], result["base"], *result["pieces"]]
    if max(shares) >= FINGER_MAX:
        raise ModelError(f"a finger share of {max(shares):g} is not below {FINGER_MAX:g} of the replica")
    return result


def band_codes(codes):
    """band_code(c) of every trim code, from the FSM's own table."""
    table = np.array(burnish_band.table(), dtype=int)
    if len(table) != codes:
        raise ModelError(f"the band table holds {len(table)} codes, the array {codes}")
    if np.any(table < 0) or np.any(table >> burnish_band.BAND_BITS):
        raise ModelError("a band code lies outside the band pieces")
    return table


def searched_replica(swept, hold):
    """I_r = k_hold * I_r,DC.

    The sweep is DC with the branch gates on vpg, so their gate leakage runs
    through the master device. In the search hold parts them from vpg, and
    the replica carries k_hold times its swept current. k_hold is simulated
    at the corner's own supply and temperature and taken for every sweep.
    """
    return swept * hold


def find_sweep(params, vdd, temp):
    for sweep in params["sweeps"]:
        if abs(sweep["vdd"] - vdd) < 1e-9 and abs(sweep["temp"] - temp) < 1e-9:
            return sweep
    raise ModelError(f"no I(code) sweep at {vdd:g} V, {temp:g} C")


#------------------------------------------------------------------------------
# Equations
#------------------------------------------------------------------------------
def resistance(sweep):
    """R(code) = V(rtop) / I(rtop), the trim array as the core sees it."""
    return sweep["v_rtop"] / sweep["i_rtop"]


def segment_units(bits):
    """Units in segment k: 2**k."""
    return 2.0 ** np.arange(bits)


def code_bits(bits):
    """b_k(code) for every code, one row a code."""
    return (np.arange(1 << bits)[:, None] >> np.arange(bits)[None, :]) & 1


def array_factor(params, sheet, fixed_error, segment_errors):
    """R'(code) / R(code) = s * (1 + (F*e_f + sum_k b_k * 2**k * e_k) / (F + code)).

    One row a seed. The body of the array is F + code units in series, so a
    segment's relative error weighs in by its share of the units in use.
    """
    bits = params["bits"]
    units = segment_units(bits)
    fixed = params["fixed_units"]
    table = code_bits(bits)
    in_use = fixed + np.arange(1 << bits)
    moved = fixed * fixed_error[:, None] + (segment_errors * units) @ table.T
    return sheet[:, None] * (1 + moved / in_use)


def strobe_share(current, strobe):
    """rho(I), the share of a pin step still to come at the strobe.

    It is simulated for two steps, one ending at a low current and one at a
    high one, and taken between them linearly in 1/I, since the master gate's
    pole goes as 1/gm and gm as I; beyond them it is held.
    """
    inverse = 1 / np.asarray(strobe["currents"], dtype=float)
    order = np.argsort(inverse)
    return np.interp(1 / current, inverse[order], np.asarray(strobe["shares"], dtype=float)[order])


def strobed_current(now, before, strobe):
    """I_s = I_r(trial) + rho(I_r(trial)) * (I_r(previous) - I_r(trial)), so V_pin = I_s * Rext.

    A step up in code leaves the pin high at the strobe and a step down
    leaves it low.
    """
    if strobe is None:
        return now
    return now + strobe_share(now, strobe) * (before - now)


def sar(replica, rext, vref, offset, bits, strobe=None):
    """Successive approximation from t6 down to t0, one row a seed.

    A bit on trial is kept when V_pin > VREF + offset, because a set bit adds
    resistance and takes the current down. The first trial follows the code
    held before the search and makes no step; every later one steps from the
    trial before it, and with `strobe` the pin is read before that step has
    settled.
    """
    replica = np.atleast_2d(replica)
    offset = np.atleast_1d(np.asarray(offset, dtype=float))
    count = max(replica.shape[0], offset.shape[0])
    replica = np.broadcast_to(replica, (count, replica.shape[1]))
    offset = np.broadcast_to(offset, (count,))
    rows = np.arange(count)
    code = np.zeros(count, dtype=int)
    previous = np.full(count, 1 << (bits - 1))
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        pin = strobed_current(replica[rows, trial], replica[rows, previous], strobe) * rext
        code = np.where(pin > vref + offset, trial, code)
        previous = trial
    return code


def master_error(master, rext, vref):
    """e = I_m * Rext / VREF - 1."""
    return master * rext / vref - 1


def down_shares(fingers, codes):
    """d(c) = d_0 + sum_k b_k(band_code(c)) * q_k, one value a trim code.

    `codes` holds band_code(c) of every trim code. The base is always
    removed in the down reading, and the pieces that the band code selects
    with it.
    """
    pieces = np.asarray(fingers["pieces"], dtype=float)
    selected = (np.asarray(codes)[:, None] >> np.arange(len(pieces))[None, :]) & 1
    return fingers["base"] + selected @ pieces


def code_steps(sweep):
    """s(c) = I_m(c) / I_m(c+1) - 1, the master's step from code c to c + 1.

    The top code, which has no c + 1, takes the step below it.
    """
    master = np.asarray(sweep["i_master"], dtype=float)
    steps = master[:-1] / master[1:] - 1
    return np.append(steps, steps[-1])


def band(replica, rext, vref, offset, up, down):
    """-1 if I_t * (1 + u) * Rext <= VREF + offset, +1 if I_t * (1 - d) * Rext > VREF + offset, else 0.

    One tracking decision on a settled pin, as the code step it asks for:
    -1 when the replica raised by the up finger still reads low (a lower
    code gives more current), +1 when the replica lowered by the down pieces
    still reads high. I_t is the replica with every down piece in it, as in
    the search. The comparator reads high only above its threshold, so with
    no finger every decision moves the code.
    """
    threshold = vref + np.asarray(offset, dtype=float)
    replica = np.asarray(replica, dtype=float)
    low = replica * (1 + up) * rext <= threshold
    high = replica * (1 - np.asarray(down, dtype=float)) * rext > threshold
    return np.where(low, -1, np.where(high, 1, 0))


def track(replica, rext, vref, offset, up, down, code, limit=TRACK_LIMIT):
    """c <- clip(c + step(c), 0, 2**N - 1) until the step is 0, one row a seed.

    `down` holds d(c) of every code, so each decision removes the pieces of
    the seed's own code. Returns the codes, the steps each seed took and
    whether it was still moving after `limit` steps. A seed at either end of
    the array that asks to go beyond it stays there.
    """
    replica = np.atleast_2d(replica)
    code = np.array(code, dtype=int, ndmin=1)
    count = max(replica.shape[0], code.shape[0])
    replica = np.broadcast_to(replica, (count, replica.shape[1]))
    code = np.broadcast_to(code, (count,)).copy()
    offset = np.broadcast_to(np.asarray(offset, dtype=float), (count,))
    rows = np.arange(count)
    top = replica.shape[1] - 1
    steps = np.zeros(count, dtype=int)
    down = np.broadcast_to(np.asarray(down, dtype=float), (replica.shape[1],))

    def stepped(code):
        return np.clip(code + band(replica[rows, code], rext, vref, offset, up, down[code]), 0, top)

    for _ in range(limit):
        target = stepped(code)
        moving = target != code
        if not moving.any():
            break
        steps += moving
        code = target
    return code, steps, stepped(code) != code


#------------------------------------------------------------------------------
# Nominal prediction
#------------------------------------------------------------------------------
def nominal(params, sweep, residual=True):
    """Code and master error with no random term: the comparator at its mean
    offset, the pin read as it stands at each strobe (or settled)."""
    code = int(sar(sweep["i_replica"], params["rext"], params["vref"], params["offset_mean_v"], params["bits"],
                   params["strobe"] if residual else None)[0])
    return code, float(master_error(sweep["i_master"][code], params["rext"], params["vref"]))


def drift(params):
    """Master error over temperature at the corner's supply.

    Calibrated again at every temperature, and calibrated once at the hold
    temperature with its code then held.
    """
    sweeps = sorted((sweep for sweep in params["sweeps"] if abs(sweep["vdd"] - params["vdd"]) < 1e-9),
                    key=lambda sweep: sweep["temp"])
    held_code, _ = nominal(params, find_sweep(params, params["vdd"], params["hold_temp"]))
    table = []
    for sweep in sweeps:
        code, error = nominal(params, sweep)
        held = float(master_error(sweep["i_master"][held_code], params["rext"], params["vref"]))
        table.append({"temp": sweep["temp"], "code": code, "error": error, "held": held})
    return held_code, table


#------------------------------------------------------------------------------
# Spread over seeds
#------------------------------------------------------------------------------
def draw(params, count, seed):
    """Random terms of every seed: offset, replica, sheet, fixed part, segments."""
    sigma = params["sigma"]
    bits = params["bits"]
    rng = np.random.default_rng(seed)
    return {
        "offset": rng.normal(params["offset_mean_v"], sigma["offset_v"], count),
        "replica": rng.normal(0.0, sigma["replica"], count),
        "sheet": 1 + rng.normal(0.0, sigma["sheet"], count),
        "fixed": rng.normal(0.0, sigma["unit"] / math.sqrt(params["fixed_units"]), count),
        "segments": rng.normal(0.0, 1.0, (count, bits)) * sigma["unit"] / np.sqrt(segment_units(bits)),
    }


def calibrate(params, sweep, terms, units=True, residual=True):
    """Final code, master error and its parts for every seed.

    The core keeps I(code)*R(code) from simulation, so I'(code) = I(code) * R / R'.
    I_r is the replica during the search and I_m the master as done leaves it.
    The error splits exactly into three parts, in logarithms:
    ln(1 + e) = q + o + r, with o = ln(1 + offset/VREF), r = -ln(1 + replica
    error) and q the replica's distance above the comparator's own threshold
    at the final code, less the nominal ln(I_r/I_m) there.
    """
    count = len(terms["offset"])
    if units:
        factor = array_factor(params, terms["sheet"], terms["fixed"], terms["segments"])
    else:
        factor = array_factor(params, terms["sheet"], np.zeros(count), np.zeros_like(terms["segments"]))
    master = sweep["i_master"][None, :] / factor
    replica = sweep["i_replica"][None, :] * (1 + terms["replica"][:, None]) / factor

    rext, vref = params["rext"], params["vref"]
    code = sar(replica, rext, vref, terms["offset"], params["bits"], params["strobe"] if residual else None)
    rows = np.arange(count)
    error = master_error(master[rows, code], rext, vref)

    designed = sweep["i_replica"][code] / sweep["i_master"][code]
    parts = {
        "quantisation": np.log(replica[rows, code] * rext / (vref + terms["offset"])) - np.log(designed),
        "offset": np.log1p(terms["offset"] / vref),
        "replica": -np.log1p(terms["replica"]),
    }
    return code, error, parts


def spread(errors):
    """Mean, sigma and the error of largest magnitude, with its sign."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise ModelError("spread needs at least two finite errors")
    worst = float(errors[np.argmax(np.abs(errors))])
    return float(np.mean(errors)), float(np.std(errors, ddof=1)), worst


def shares(parts):
    """Each part's share of the variance of their sum: cov(part, sum) / var(sum).

    The shares add up to one. A part that the search partly cancels, such as
    an offset too small to move the code, takes less than its own variance.
    """
    total = sum(parts.values())
    variance = float(np.var(total))
    if not variance > 0:
        raise ModelError("the error has no variance")
    return {name: float(np.mean((part - part.mean()) * (total - total.mean()))) / variance
            for name, part in parts.items()}


def outside(errors, band):
    """Share of errors beyond +-band."""
    return float(np.mean(np.abs(np.asarray(errors)) > band))


#------------------------------------------------------------------------------
# Drift over seeds
#------------------------------------------------------------------------------
def seed_currents(params, sweep, terms):
    """I_m' = I_m / k and I_t = I_r,DC * (1 + replica error) / k, k = R'/R of every seed.

    I_t is the replica in a tracking decision. Hold stays low while
    tracking, so the branch gates stay joined on vpg and the replica carries
    its DC current; k_hold of the search does not apply.
    """
    factor = array_factor(params, terms["sheet"], terms["fixed"], terms["segments"])
    master = sweep["i_master"][None, :] / factor
    replica = sweep["i_replica_dc"][None, :] * (1 + terms["replica"][:, None]) / factor
    return master, replica


def drift_seeds(params, terms, limit=TRACK_LIMIT):
    """Master error of every seed at every drift temperature, three ways.

    fresh:   the search run again at each temperature
    held:    the code of the search at the hold temperature, kept
    tracked: from the code of the search at the hold temperature, tracking
             steps at each temperature until the band says stay

    Tracking starts at the hold temperature and runs from there up to the
    warmest sweep and, again from the hold temperature, down to the coldest,
    each temperature taking the code of the one before it. The temperature
    is taken to move slowly against the tracking rate, so the steps settle
    between two sweeps and the code follows. One row a temperature, coldest
    first.
    """
    rext, vref, offset = params["rext"], params["vref"], terms["offset"]
    sweeps = sorted((sweep for sweep in params["sweeps"] if abs(sweep["vdd"] - params["vdd"]) < 1e-9),
                    key=lambda sweep: sweep["temp"])
    hold = next((sweep for sweep in sweeps if abs(sweep["temp"] - params["hold_temp"]) < 1e-9), None)
    if hold is None:
        raise ModelError(f"no I(code) sweep at the hold temperature, {params['hold_temp']:g} C")
    held_code, _, _ = calibrate(params, hold, terms)
    rows = np.arange(len(held_code))

    # fresh search and held code
    table = {}
    for sweep in sweeps:
        master, _ = seed_currents(params, sweep, terms)
        fresh_code, fresh, _ = calibrate(params, sweep, terms)
        table[sweep["temp"]] = {"temp": sweep["temp"], "fresh": fresh, "fresh_code": fresh_code,
                                "held": master_error(master[rows, held_code], rext, vref)}

    # tracked, out from the hold temperature each way
    warmer = [sweep for sweep in sweeps if sweep["temp"] >= hold["temp"]]
    colder = [sweep for sweep in reversed(sweeps) if sweep["temp"] < hold["temp"]]
    start = held_code
    for branch in (warmer, colder):
        code = start
        for sweep in branch:
            master, replica = seed_currents(params, sweep, terms)
            code, steps, stuck = track(replica, rext, vref, offset, params["fingers"]["up"], params["down"],
                                       code, limit)
            table[sweep["temp"]].update(tracked=master_error(master[rows, code], rext, vref),
                                        code=code, steps=steps, stuck=stuck)
            if sweep is hold:
                start = code
    return [table[sweep["temp"]] for sweep in sweeps]


#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------
def tagged(name, tag):
    """name with a supply tag before its unit: spread_mean_pct, spread_mean_108_pct."""
    if not tag:
        return name
    if name.endswith("_pct"):
        return f"{name[:-4]}_{tag}_pct"
    return f"{name}_{tag}"


def spread_report(params, sweep, terms):
    """Spread, shares and bands of one I(code) sweep over the drawn seeds."""
    lines = []
    codes, errors, parts = calibrate(params, sweep, terms)
    mean, sigma, worst = spread(errors * 100)
    lines += [("seeds", len(errors)), ("spread_mean_pct", mean), ("spread_sigma_pct", sigma),
              ("spread_worst_pct", worst), ("code_min", int(codes.min())), ("code_max", int(codes.max()))]
    for band in params["bands_pct"]:
        lines.append((f"outside_{band:g}pct", outside(errors * 100, band) * 100))
    for name, share in shares(parts).items():
        lines.append((f"share_{name}", share))

    # The resistor terms act only through the code that the search lands on.
    # The sheet moves the code by several LSB and so spreads the quantisation
    # residual over the whole step, which the quantisation share holds. The
    # units' mismatch makes the steps unequal, and its share is the variance
    # that goes when it is off on the same seeds.
    _, equal_units, _ = calibrate(params, sweep, terms, units=False)
    lines.append(("share_resistor", 1 - float(np.var(equal_units)) / float(np.var(errors))))
    lines.append(("spread_sigma_equal_units_pct", float(np.std(equal_units, ddof=1)) * 100))

    # the pin's residual at the strobes, seen as the mean it moves
    _, settled, _ = calibrate(params, sweep, terms, residual=False)
    lines.append(("residual_mean_pp", (float(np.mean(errors)) - float(np.mean(settled))) * 100))
    return lines


def report(params):
    """Every figure of the model as (name, value) pairs."""
    lines = []
    sweep = find_sweep(params, params["vdd"], params["temp"])
    code, error = nominal(params, sweep)
    lines += [("model_code", code), ("model_err_pct", error * 100)]
    settled_code, settled_error = nominal(params, sweep, residual=False)
    lines += [("model_code_settled", settled_code), ("model_err_settled_pct", settled_error * 100)]
    r = resistance(sweep)
    step = min(code, len(r) - 2)
    lines.append(("lsb_pct", (r[step + 1] / r[step] - 1) * 100))

    # other supplies at the corner's temperature
    for other in params["sweeps"]:
        if abs(other["temp"] - params["temp"]) < 1e-9 and abs(other["vdd"] - params["vdd"]) > 1e-9:
            other_code, other_error = nominal(params, other)
            tag = f"{other['vdd'] * 100:.0f}"
            lines += [(f"model_code_{tag}", other_code), (f"model_err_{tag}_pct", other_error * 100)]

    # Spread at every supply of the corner's temperature, the corner's own
    # first. Every supply takes the same seeds, and the mismatch sigmas that
    # the bench simulated at the corner's own supply.
    terms = draw(params, params["seeds"], params["seed"])
    supplies = sorted((other for other in params["sweeps"] if abs(other["temp"] - params["temp"]) < 1e-9),
                      key=lambda other: abs(other["vdd"] - params["vdd"]) > 1e-9)
    for other in supplies:
        tag = "" if other is sweep else f"{other['vdd'] * 100:.0f}"
        lines += [(tagged(name, tag), value) for name, value in spread_report(params, other, terms)]

    # drift over temperature
    held_code, table = drift(params)
    lines.append(("drift_held_code", held_code))
    base = next(row for row in table if abs(row["temp"] - params["hold_temp"]) < 1e-9)
    for row in table:
        tag = f"{row['temp']:g}c".replace("-", "m")
        lines += [(f"drift_code_{tag}", row["code"]), (f"drift_cal_{tag}_pct", row["error"] * 100),
                  (f"drift_held_{tag}_pct", row["held"] * 100)]
    lines.append(("drift_cal_pp", max(abs(row["error"] - base["error"]) for row in table) * 100))
    lines.append(("drift_held_pp", max(abs(row["held"] - base["held"]) for row in table) * 100))
    lines += drift_report(params, terms)
    return lines


def half_band_over_step(up, down, steps):
    """h(c) / s(c), h = (u + d(c)) / 2, one value a code.

    Below 1/2 the band is narrower than the step and the code toggles, above
    1 it is wider than two steps and the code may rest a step from the target.
    """
    steps = np.asarray(steps, dtype=float)
    if np.any(~np.isfinite(steps)) or np.any(steps <= 0):
        raise ModelError("the master does not fall from every code to the next")
    return (up + np.asarray(down, dtype=float)) / 2 / steps


def codes_in_use(rows):
    """Every code that a seed's fresh search or tracked code takes at any temperature."""
    return np.unique(np.concatenate([np.concatenate([row["fresh_code"], row["code"]]) for row in rows]))


def tracked_less_fresh(rows):
    """Mean tracked error less the mean fresh error at each temperature, and
    the one of largest magnitude, with its sign."""
    differences = [float(np.mean(row["tracked"]) - np.mean(row["fresh"])) for row in rows]
    if not differences:
        raise ModelError("no drift temperature")
    return differences, differences[int(np.argmax(np.abs(differences)))]


def band_report(params, rows):
    """The band against the master's step of the I(code) sweep at the hold temperature."""
    sweep = find_sweep(params, params["vdd"], params["hold_temp"])
    ratio = half_band_over_step(params["fingers"]["up"], params["down"], code_steps(sweep))
    used = codes_in_use(rows)
    width = params["fingers"]["up"] + params["down"]
    return [("track_code_min", int(used.min())), ("track_code_max", int(used.max())),
            ("track_half_band_over_step_min", float(ratio[used].min())),
            ("track_half_band_over_step_max", float(ratio[used].max())),
            ("track_toggling_codes", int(np.sum(ratio < 0.5))),
            ("track_resting_codes", int(np.sum(ratio > 1))),
            ("track_band_min_pct", float(width.min()) * 100), ("track_band_max_pct", float(width.max()) * 100)]


def band_edges(params):
    """Master errors at which a tracking step moves the code, one value a code,
    at the corner's supply and the hold temperature with the comparator at its
    mean offset.

    low:         e_l(c) = (VREF + offset) / (VREF * rho(c) * (1 + u)) - 1, below it the code moves down
    high:        e_h(c) = (VREF + offset) / (VREF * rho(c) * (1 - d(c))) - 1, above it the code moves up
    search_low:  e_s(c) = (VREF + offset) / (VREF * rho_s(c)) - 1, the least error a search leaves
    search_high: e_s(c) + s(c)

    rho is the replica over the master with the branch gates joined, as in a
    tracking step, and rho_s with them held, as in the search.
    """
    sweep = find_sweep(params, params["vdd"], params["hold_temp"])
    master = np.asarray(sweep["i_master"], dtype=float)
    level = (params["vref"] + params["offset_mean_v"]) / params["vref"]
    joined = np.asarray(sweep["i_replica_dc"], dtype=float) / master
    held = np.asarray(sweep["i_replica"], dtype=float) / master
    search_low = level / held - 1
    return {"low": level / (joined * (1 + params["fingers"]["up"])) - 1,
            "high": level / (joined * (1 - params["down"])) - 1,
            "search_low": search_low, "search_high": search_low + code_steps(sweep)}


def band_width_text(params):
    """The band's narrowest and widest over the code range, as text."""
    width = (params["fingers"]["up"] + params["down"]) * 100
    return f"{width.min():.2f} to {width.max():.2f} %"


def drift_report(params, terms):
    """Drift over the seeds: fresh search, held code and tracked code."""
    lines = []
    rows = drift_seeds(params, terms)
    for way in ("fresh", "held", "tracked"):
        lines.append((f"drift_{way}_worst_pct", spread(np.concatenate([row[way] for row in rows]) * 100)[2]))
    differences, worst = tracked_less_fresh(rows)
    lines.append(("drift_tracked_less_fresh_worst_pct", worst * 100))

    # fingers and band
    lines.append(("track_up_pct", params["fingers"]["up"] * 100))
    lines.append(("track_base_pct", params["fingers"]["base"] * 100))
    lines += [(f"track_piece{index}_pct", float(piece) * 100)
              for index, piece in enumerate(params["fingers"]["pieces"])]
    lines += band_report(params, rows)

    # The first row of steps at the hold temperature is the move from the
    # searched code into the tracking band, not a move between two sweeps.
    moves = [row["steps"] for row in rows if abs(row["temp"] - params["hold_temp"]) > 1e-9]
    lines.append(("track_steps_mean", float(np.mean(moves)) if moves else 0.0))
    lines.append(("track_steps_max", int(max(row["steps"].max() for row in rows))))
    lines.append(("track_stuck", int(sum(row["stuck"].sum() for row in rows))))
    for row, difference in zip(rows, differences):
        tag = f"{row['temp']:g}c".replace("-", "m")
        for way in ("fresh", "held", "tracked"):
            mean, _, worst = spread(row[way] * 100)
            lines += [(f"drift_{way}_mean_{tag}_pct", mean), (f"drift_{way}_worst_{tag}_pct", worst)]
        lines.append((f"drift_tracked_less_fresh_{tag}_pct", difference * 100))
        lines.append((f"track_steps_mean_{tag}", float(np.mean(row["steps"]))))
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: burnish_model.py PARAMS.json", file=sys.stderr)
        return 2
    try:
        lines = report(load(argv[1]))
    except ModelError as error:
        print(f"burnish_model: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
