#!/usr/bin/env python3
#------------------------------------------------------------------------------
# model.py  Block simulations for the error model, and its agreement
#------------------------------------------------------------------------------
import json
import os
import subprocess
import sys
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "spice"))
import burnish_trim
from analog_chain import BAND_PIECES, OUTPUT_V, SOURCE_R, circuit
from bench_run import environment, simulate
from burnish_model import ModelError, sar, searched_replica
from gmr_measure import MeasureError, parse_values
from model_measure import (check_converged, check_sweep, device_line, finger_shares, integrated_rms, mismatch_header,
                           offset_sigma, pair_sigma, read_raw, relative_sigma, residual_fraction,
                           section_header, seed_comparison, settled_ratio, sheet_spread, sigma, staircase_offset,
                           top_loads)
from powerup import PowerupError, figures, read_bench, read_table, read_waves

SUPPLIES      = (1.08, 1.32)
DRIFT_TEMPS   = (0, 10, 20, 27, 30, 40, 50, 60, 70)
HOLD_TEMP     = 27          # C, calibrated once here for the held-code drift
COPIES        = 64          # mismatch copies of a block or device
REPLICA_GROUPS = 4          # decks the distribution copies are split into
MISMATCH_SEED = 1
INPUT_STEP    = 0.5e-3      # V, each side of vref for the preamplifier gain
NOISE_BAND    = (0.5, 100)  # Hz
NOISE_POINTS  = 20          # a decade
NOISE_AGREE   = 1e-3        # branch current of the noise deck against the project's solver
SEEDS         = 2000        # model seeds
MODEL_SEED    = 1
BANDS_PCT     = (3, 1)
SHEET         = ("res_typ", "res_bcs", "res_wcs")
STDCELLS      = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
STROBE_CYCLES = 15          # clock cycles from a code step to its strobe
SLOT_CYCLES   = 16          # clock cycles a trial
STEP_CODES    = (64, 96, 32)  # search-sized steps to a low and a high current
OFFSET_COPIES = 16          # comparators in the clocked offset deck
OFFSET_RANGE  = 2e-3        # V, staircase each side of vref
OFFSET_STEP   = 0.1e-3      # V, staircase step
OFFSET_TMAX   = 200e-9      # s, largest time step; 50 ns gives the same offsets at 2.5 times the time
SEED_COUNT    = 20          # whole-circuit mismatch seeds; the rows' sigma-ratio range is for this count
SEED_FIRST    = 1001        # first of them, above the samples that sign-off rows draw
PARALLEL      = 4           # workers of the model bench, one of them the block chain


def deck(title, lines, control):
    return "\n".join([f"* {title}", *lines, "", ".control", "set num_threads=1", "set numdgt=10",
                      *control, ".endc", ".end", ""])


#------------------------------------------------------------------------------
# I(code)
#------------------------------------------------------------------------------
SEARCH_COLUMNS = ("v(code)", "imaster", "i(vsense)", "v(rtopc)", "i(vrtop)", "v(ok)")
DONE_COLUMNS   = ("v(code)", "imaster", "v(pin)", "v(ok)")
PIN_OFF        = 0.01       # largest pin voltage with en low, share of vref


def sweep_codes(env, supply, temp):
    """Every code with en high, as the search sees it, then with en low, as
    the branches are left after done. The master moves when the replica and
    the comparator's tail power down, so the calibrated error is read on the
    second sweep at the code that the first one gives."""
    name = f"icode_{supply * 100:.0f}_{temp:g}c"
    folder = Path(env["dir"]) / "icode"
    codes = (1 << burnish_trim.BITS) - 1
    control = [
        f"set temp={temp}",
        "save v(code) v(rtopc) i(vrtop) i(vsense) v(ok) v(pin) i(vmaster)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vcode 0 {codes} 1",
        "let imaster = i(vmaster)",
        f"wrdata {name}_search.txt {' '.join(SEARCH_COLUMNS)}",
        "alter ven dc = 0",
        f"dc vcode 0 {codes} 1",
        "let imaster = i(vmaster)",
        f"wrdata {name}_done.txt {' '.join(DONE_COLUMNS)}",
    ]
    text = deck(f"model I(code) at {supply} V, {temp} C", circuit(env, env["header"], supply), control)
    simulate(folder, name, text, (), temp)
    check_converged((folder / f"{name}.log").read_text())

    search = read_table(folder / f"{name}_search.txt", SEARCH_COLUMNS)
    check_sweep(name, search, codes, supply)
    done = read_table(folder / f"{name}_done.txt", DONE_COLUMNS)
    check_sweep(name, done, codes, supply)
    if max(done["v(pin)"]) > PIN_OFF * env["vref"]:
        raise MeasureError(f"{name}: pin at {max(done['v(pin)']):.4g} V with en low")
    return {"vdd": supply, "temp": temp, "i_master": list(done["imaster"]),
            "i_replica": list(search["i(vsense)"]), "v_rtop": list(search["v(rtopc)"]),
            "i_rtop": list(search["i(vrtop)"]), "i_master_search": list(search["imaster"])}


#------------------------------------------------------------------------------
# Comparator and mirror, nominal
#------------------------------------------------------------------------------
def comparator_bias(env, code):
    """Preamplifier gain, the latch pair's current at its balance point, the
    input pair's current and the master's gm/Id."""
    comp = (ROOT / "spice" / "burnish_comp.spice").read_text()
    lines = circuit(env, env["header"], env["vdd"], code)
    lines += [
        "",
        "* preamplifier gain, latch held in reset",
        "Vin    ins    0      {vref}",
        f"Rin    ins    ing    {SOURCE_R}",
        f"Rinn   vrefs  inng   {SOURCE_R}",
        "Xgain  vdd    0      vpt  ing  inng  clk  en  outg  burnish_comp",
        "",
        "* latch released with equal inputs, so it rests at its balance point",
        f"Vhigh  highs  0      {env['vdd']}",
        f"Rhigh  highs  strb   {SOURCE_R}",
        f"Rinl   vrefs  inl    {SOURCE_R}",
        f"Rinr   vrefs  inr    {SOURCE_R}",
        "Xlatch vdd    0      vpt  inl  inr  strb  en  outl  burnish_comp",
    ]

    # An extracted comparator renumbers its devices and splits their fingers,
    # so each device is read as one schematic copy on its nets' voltages.
    replays = {"latch1": ("XMl1", "xlatch.da", "xlatch.pa", "xlatch.lt", "vdd"),
               "latch2": ("XMl2", "xlatch.db", "xlatch.pb", "xlatch.lt", "vdd"),
               "input":  ("XMip", "xgain.pa",  "ing",       "xgain.tail", "xgain.tail")}
    for name, (instance, drain, gate, source, bulk) in replays.items():
        model, parameters = device_line(comp, instance)
        lines += ["", f"* {instance} again on its nets",
                  f"Bd{name} d{name} 0 v = v({drain})",
                  f"Bg{name} g{name} 0 v = v({gate})",
                  f"Bs{name} s{name} 0 v = v({source})",
                  f"Vi{name} s{name} r{name} 0",
                  f"X{name} d{name} g{name} r{name} {'vdd' if bulk == 'vdd' else 's' + name} {model} {parameters}"]
    control = [
        f"alter vin dc = {env['vref'] + INPUT_STEP}",
        "op",
        "let d_high   = v(xgain.pb) - v(xgain.pa)",
        "let in_high  = v(ing) - v(inng)",
        "let i_latch1 = i(vilatch1)",
        "let i_latch2 = i(vilatch2)",
        "let i_input  = i(viinput)",
        "let i_master = i(vmaster)",
        "let i_rtop   = i(vrtop)",
        "print d_high in_high i_latch1 i_latch2 i_input i_master i_rtop",
        f"alter vin dc = {env['vref'] - INPUT_STEP}",
        "op",
        "let d_low  = v(xgain.pb) - v(xgain.pa)",
        "let in_low = v(ing) - v(inng)",
        "print d_low in_low",
    ]
    names = ("d_high", "in_high", "i_latch1", "i_latch2", "i_input", "i_master", "i_rtop", "d_low", "in_low")
    folder = Path(env["dir"]) / "blocks"
    values = simulate(folder, "comparator_bias", deck("model comparator bias", lines, control), names,
                      env["temp"])
    check_converged((folder / "comparator_bias.log").read_text())

    gain = (values["d_high"] - values["d_low"]) / (values["in_high"] - values["in_low"])
    if not gain > 1:
        raise MeasureError(f"preamplifier gain {gain:g} is not above 1")
    balance = abs(values["i_latch1"] / values["i_latch2"] - 1)
    if balance > 1e-3:
        raise MeasureError(f"the released latch left its balance point ({balance:.2%} between sides)")
    return {"gain": gain, "i_latch": abs(values["i_latch1"]), "i_input": abs(values["i_input"]),
            "i_master": values["i_master"], "i_rtop": values["i_rtop"]}


def master_bias(env, code):
    """gm/Id of the master device, from a schematic copy on the master's own
    nets, and the master leg's current at its port."""
    dist = (ROOT / "spice" / "burnish_dist.spice").read_text()
    model, parameters = device_line(dist, "XMm")
    lines = circuit(env, env["header"], env["vdd"], code)
    lines += ["", "* XMm again on its nets",
              "Bdcopy dcopy  0      v = v(xdist.mm)",
              "Bgcopy gcopy  0      v = v(vpg)",
              "Vicopy vdd    scopy  0",
              f"Xcopy  dcopy  gcopy  scopy  vdd  {model} {parameters}"]
    control = ["op", "let i_master = i(vmaster)", "let i_copy = i(vicopy)",
               "let gm_copy = @n.xcopy.nsg13_lv_pmos[gm]", "let v_bn = v(vbn)", "let v_cn = v(vcn)",
               "print i_master i_copy gm_copy v_bn v_cn"]
    folder = Path(env["dir"]) / "blocks"
    values = simulate(folder, "master_bias", deck("model master gm/Id", lines, control),
                      ("i_master", "i_copy", "gm_copy", "v_bn", "v_cn"), env["temp"])
    check_converged((folder / "master_bias.log").read_text())
    if not values["i_master"] > 0:
        raise MeasureError(f"master current {values['i_master']:g} A is not positive")
    # XMm carries the leg's current at mret plus the gate leakage of every
    # device on vpg, 0.2 % at tt, so the copy is held to 1 %.
    if abs(values["i_copy"] / values["i_master"] - 1) > 1e-2:
        raise MeasureError(f"the master's copy carries {values['i_copy']:.4g} A against {values['i_master']:.4g} A")
    return {"i_master": values["i_master"], "gm_id": abs(values["gm_copy"]) / values["i_copy"],
            "vbn": values["v_bn"], "vcn": values["v_cn"]}


def finger_share(env, code):
    """Shares of the replica that the up finger, the down base and each band
    piece carry, one control raised at a time with the branch gates joined,
    as in a tracking step."""
    vdd = env["vdd"]
    lines = circuit(env, env["header"], vdd, code)
    controls = [("up", "vup"), ("down", "vdown")] + [(f"band{piece}", f"vband{piece}")
                                                     for piece in range(BAND_PIECES)]
    control = ["op", "let i_replica = i(vsense)", "print i_replica"]
    for name, source in controls:
        control += [f"alter {source} dc = {vdd}", "op", f"let i_{name} = i(vsense)", f"print i_{name}",
                    f"alter {source} dc = 0"]
    names = ("i_replica", *(f"i_{name}" for name, _ in controls))
    folder = Path(env["dir"]) / "blocks"
    values = simulate(folder, "finger", deck("model tracking fingers", lines, control), names, env["temp"])
    check_converged((folder / "finger.log").read_text())
    lowered = [values[f"i_{name}"] for name, _ in controls[1:]]
    return finger_shares(values["i_replica"], values["i_up"], lowered)


#------------------------------------------------------------------------------
# Mismatch
#------------------------------------------------------------------------------
def replica_copy(copy):
    """One copy of burnish_dist with its own pin, in the search's state."""
    return [f"Xd{copy} vdd 0 vbn vcn en low low low low low low low pin{copy} vpg{copy} vcp{copy} vpt{copy}"
            f" mret{copy} vout vout vout vout vout vout vout vout burnish_dist",
            f"Vm{copy} mret{copy} 0 0",
            f"Vs{copy} pin{copy} pinr{copy} 0", f"Rx{copy} pinr{copy} 0 {{rext}}"]


def replica_copies(env, bias):
    """Replica over master in each of many copies of burnish_dist.

    The copies take vbn and vcn from sources at the nominal core's voltages.
    On the core itself their operating point failed at slow through gmin and
    source stepping, with the trim array's rppd driven past its vmax, and 32
    or more of them failed at every corner. They run in groups, each with its
    own mismatch seed."""
    folder = Path(env["dir"]) / "mismatch"
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(env["header"]).read_text()
    ratios = []
    for group in range(REPLICA_GROUPS):
        header = folder / f"header_replica_{group}.spice"
        header.write_text(mismatch_header(text, MISMATCH_SEED + group))
        lines = [f'.include "{header}"', f'.include "{env["netlist"]}"', "",
                 "* supply and the core's nominal bias",
                 f"Vdd    vdd    0      {env['vdd']}",
                 f"Vbn    vbn    0      {bias['vbn']:.9g}",
                 f"Vcn    vcn    0      {bias['vcn']:.9g}"]
        lines += ["", "* copies of the distribution, each with its own pin, hold, fingers and band pieces low",
                  f"Ven    ens    0      {env['vdd']}", f"Ren    ens    en     {SOURCE_R}",
                  "Vlow   lows   0      0", f"Rlow   lows   low    {SOURCE_R}",
                  f"Vout   vout   0      {OUTPUT_V}"]
        names = []
        for copy in range(COPIES // REPLICA_GROUPS):
            lines += replica_copy(copy)
            names.append(f"ratio_{copy}")
        control = ["op"]
        for name in names:
            copy = name.split("_")[1]
            control += [f"let {name} = i(vs{copy}) / i(vm{copy})", f"print {name}"]
        values = simulate(folder, f"replica_{group}", deck("model replica copies", lines, control), names,
                          env["temp"])
        check_converged((folder / f"replica_{group}.log").read_text())
        ratios += [values[name] for name in names]
    return relative_sigma(ratios), sum(ratios) / len(ratios) - 1


def preamp_copies(env, header, code):
    """Preamplifier output offsets of many copies of burnish_comp, inputs equal."""
    lines = circuit(env, header, env["vdd"], code)
    lines += ["", "* copies of the comparator, both inputs on vref"]
    names = []
    for copy in range(COPIES):
        lines += [f"Rp{copy} vrefs inp{copy} {SOURCE_R}", f"Rn{copy} vrefs inn{copy} {SOURCE_R}",
                  f"Xc{copy} vdd 0 vpt inp{copy} inn{copy} clk en out{copy} burnish_comp"]
    control = ["op"]
    for copy in range(COPIES):
        control += [f"let d_{copy} = v(xc{copy}.pb) - v(xc{copy}.pa)", f"print d_{copy}"]
        names.append(f"d_{copy}")
    folder = Path(env["dir"]) / "mismatch"
    values = simulate(folder, "preamp", deck("model preamplifier copies", lines, control), names, env["temp"])
    check_converged((folder / "preamp.log").read_text())
    return sigma([values[name] for name in names])


def trim_unit():
    """The trim array's unit rppd, sized by its generator."""
    return f"rppd w={burnish_trim.um(burnish_trim.UNIT_W)} l={burnish_trim.um(burnish_trim.unit_length())}"


def device_copies(env, header, bias):
    """Vsg spread of copies of the mirror, input and latch devices at their
    currents, each diode-connected with its source on its bulk, and the
    spread of trim units carrying the core current."""
    dist = (ROOT / "spice" / "burnish_dist.spice").read_text()
    comp = (ROOT / "spice" / "burnish_comp.spice").read_text()
    kinds = {"mirror": (device_line(dist, "XMm"), bias["i_master"]),
             "input": (device_line(comp, "XMip"), bias["i_input"]),
             "latch": (device_line(comp, "XMl1"), bias["i_latch"])}
    unit = trim_unit()

    lines = [f'.include "{header}"', "", f"Vdd    vdd    0      {env['vdd']}"]
    names = []
    for kind, ((model, parameters), current) in kinds.items():
        if not model.endswith("pmos"):
            raise MeasureError(f"{kind} device is {model}, the copies are PMOS")
        lines.append(f"* {kind} devices at {current:.4g} A")
        for copy in range(COPIES):
            node = f"{kind}{copy}"
            lines += [f"X{node} {node} {node} vdd vdd {model} {parameters}", f"I{node} {node} 0 {current}"]
            names.append(f"vsg_{node}")
    lines.append(f"* trim units at {bias['i_rtop']:.4g} A")
    for copy in range(COPIES):
        lines += [f"Xunit{copy} unit{copy} 0 0 {unit}", f"Iunit{copy} 0 unit{copy} {bias['i_rtop']}"]
        names.append(f"v_unit{copy}")

    control = ["op"]
    for kind in kinds:
        for copy in range(COPIES):
            control += [f"let vsg_{kind}{copy} = v(vdd) - v({kind}{copy})", f"print vsg_{kind}{copy}"]
    for copy in range(COPIES):
        control += [f"let v_unit{copy} = v(unit{copy})", f"print v_unit{copy}"]
    folder = Path(env["dir"]) / "mismatch"
    values = simulate(folder, "devices", deck("model device copies", lines, control), names, env["temp"])
    check_converged((folder / "devices.log").read_text())
    result = {kind: sigma([values[f"vsg_{kind}{copy}"] for copy in range(COPIES)]) for kind in kinds}
    result["unit"] = relative_sigma([values[f"v_unit{copy}"] for copy in range(COPIES)])
    return result


def sheet_units(env, current):
    """One trim unit at the typical, best and worst rppd sections."""
    unit = trim_unit()
    header = Path(env["header"]).read_text()
    folder = Path(env["dir"]) / "sheet"
    folder.mkdir(parents=True, exist_ok=True)
    result = {}
    for section in SHEET:
        path = folder / f"header_{section}.spice"
        path.write_text(section_header(header, "res_", section))
        lines = [f'.include "{path}"', "", "Xunit  unit   0  0  " + unit, f"Iunit  0      unit  {current}"]
        control = ["op", f"let r_unit = v(unit) / {current}", "print r_unit"]
        values = simulate(folder, section, deck(f"model unit at {section}", lines, control), ("r_unit",),
                          env["temp"])
        result[section] = values["r_unit"]
    return result


#------------------------------------------------------------------------------
# Strobe
#------------------------------------------------------------------------------
STEP_HOLD     = 5e-6        # s, hold rises, the branch gates keep their charge
STEP_TIMES    = (20e-6, 60e-6)  # s, code steps
STEP_END      = 100e-6      # s
WINDOW        = 4e-6        # s, settled pin averaged over this before each step
LOAD_NETS     = ("pin", "vpg", "vcp", "vpt", "vbn", "vcn")


def replace_line(lines, start, new):
    """lines with the one line that begins with `start` replaced."""
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [start]]
    if len(found) != 1:
        raise MeasureError(f"the deck has {len(found)} lines starting with {start}, expected 1")
    return lines[:found[0]] + [new] + lines[found[0] + 1:]


def pin_steps(env):
    """Share of a pin step still to come at its strobe, the replica into Rext
    and Cpin, after a code step up to a low current and one down to a high
    current, with the branch gates held as in the search.

    The deck also gives the replica's current with hold high over its current
    with hold low, at code 64 before the first step. The I(code) sweeps are DC
    with the branch gates on vpg, so their gate leakage flows through XMm
    there and not in the search."""
    vdd = env["vdd"]
    tc = 1 / env["fclk"]
    lines = circuit(env, env["header"], vdd, STEP_CODES[0])
    for bit in range(burnish_trim.BITS):
        levels = [(code >> bit) & 1 for code in STEP_CODES]
        if len(set(levels)) == 1:
            continue
        points = [f"0 {levels[0] * vdd}"]
        for when, before, after in zip(STEP_TIMES, levels[:-1], levels[1:]):
            points.append(f"{when:.9g} {before * vdd} {when + 1e-9:.9g} {after * vdd}")
        lines = replace_line(lines, f"Vt{bit}", f"Vt{bit}    t{bit}s    0      pwl({' '.join(points)})")
    lines = replace_line(lines, "Vhold", f"Vhold  holds  0      pwl(0 0 {STEP_HOLD:.9g} 0 "
                         f"{STEP_HOLD + 1e-7:.9g} {vdd})")
    lines += ["", "* pin capacitor and the top level's wire loads", "Cpin   pin    0      {cpin}"]
    loads = top_loads((ROOT / "spice" / "burnish.spice").read_text(), LOAD_NETS)
    lines += [f"Xw{net:<5} {net:<6} 0      cparasitic c={load}" for net, load in loads.items()]
    control = ["save v(pin)", f"tran 10n {STEP_END:.9g} 0 20n", "set wr_singlescale", "set wr_vecnames",
               "wrdata pin_steps.txt v(pin)"]
    folder = Path(env["dir"]) / "blocks"
    simulate(folder, "pin_steps", deck("model pin steps", lines, control), (), env["temp"])
    try:
        waves = read_table(folder / "pin_steps.txt", ("time", "v(pin)"))
    except PowerupError as error:
        raise MeasureError(f"pin steps: {error}") from error

    time, pin = waves["time"], waves["v(pin)"]
    try:
        hold_factor = settled_ratio(time, pin, STEP_HOLD, STEP_TIMES[0], WINDOW)
    except MeasureError as error:
        raise MeasureError(f"pin steps, replica with hold: {error}") from error
    ends = list(STEP_TIMES[1:]) + [STEP_END]
    shares, currents = [], []
    for when, end in zip(STEP_TIMES, ends):
        before = float(np.mean(pin[(time >= when - WINDOW) & (time <= when)]))
        final = float(np.mean(pin[(time >= end - WINDOW) & (time <= end)]))
        at_strobe = float(np.interp(when + STROBE_CYCLES * tc, time, pin))
        shares.append(residual_fraction(before, at_strobe, final))
        currents.append(final / env["rext"])
    return {"currents": currents, "shares": shares, "hold_factor": hold_factor}


def clocked_offset(env, header, code):
    """Offsets of several comparators with mismatch, each fed through Rext and
    Cpin with a staircase that rises one step a trial and strobed 15 cycles
    into each, as in the search."""
    vdd, vref = env["vdd"], env["vref"]
    tc = 1 / env["fclk"]
    slot = SLOT_CYCLES * tc
    start = 2 * slot
    steps = int(round(2 * OFFSET_RANGE / OFFSET_STEP)) + 1
    levels = [vref - OFFSET_RANGE + step * OFFSET_STEP for step in range(steps)]
    stop = start + steps * slot
    points = [f"0 {levels[0]:.9g}"]
    for step in range(1, steps):
        when = start + step * slot
        points.append(f"{when:.9g} {levels[step - 1]:.9g} {when + 1e-9:.9g} {levels[step]:.9g}")

    lines = circuit(env, header, vdd, code)
    lines += ["", "* comparator copies",
              "* Their tails sit on a buffered copy of vpt: sixteen more tails on vpt",
              "* itself would slow the tail bias far beyond the chip's.",
              "Evpt   vptc   0      vpt  0  1",
              "Vstair stair  0      pwl(" + " ".join(points) + ")",
              f"Vstrb  strbs  0      pulse(0 {vdd} {start + STROBE_CYCLES * tc:.9g} 1n 1n {tc - 1e-9:.9g} {slot:.9g})",
              "Rstrb  strbs  strb   1k",
              "* A mark 2 ns ahead of each strobe brings the solver to the edge in short",
              "* steps. From a long step the slow corner stopped on a strobe edge.",
              f"Vmark  mark   0      pulse(0 1 {start + STROBE_CYCLES * tc - 2e-9:.9g} 1n 1n 1n {slot:.9g})"]
    saved = []
    for copy in range(OFFSET_COPIES):
        lines += [f"Rp{copy} stair inp{copy} {{rext}}", f"Cp{copy} inp{copy} 0 {{cpin}}",
                  f"Rn{copy} vrefs inn{copy} 1k",
                  f"Xo{copy} vdd 0 vptc inp{copy} inn{copy} strb en dec{copy} burnish_comp"]
        saved += [f"v(inp{copy})", f"v(inn{copy})", f"v(dec{copy})"]
    control = ["save " + " ".join(saved), f"tran 50n {stop:.9g} 0 {OFFSET_TMAX:.9g}", "linearize",
               "set wr_singlescale", "set wr_vecnames", "wrdata offset_wave.txt " + " ".join(saved)]
    folder = Path(env["dir"]) / "mismatch"
    simulate(folder, "offset", deck("model clocked comparator offsets", lines, control), (), env["temp"])
    try:
        waves = read_table(folder / "offset_wave.txt", ["time", *saved])
    except PowerupError as error:
        raise MeasureError(f"clocked offset: {error}") from error

    strobes = [start + step * slot + STROBE_CYCLES * tc for step in range(steps)]
    offsets = []
    for copy in range(OFFSET_COPIES):
        difference = waves[f"v(inp{copy})"] - waves[f"v(inn{copy})"]
        inputs = [np.interp(when - 100e-9, waves["time"], difference) for when in strobes]
        outputs = [np.interp(when + 0.9 * tc, waves["time"], waves[f"v(dec{copy})"]) for when in strobes]
        try:
            offsets.append(staircase_offset(inputs, outputs, vdd / 2))
        except MeasureError as error:
            raise MeasureError(f"comparator copy {copy}: {error}") from error
    return {"mean": float(np.mean(offsets)), "sigma": sigma(offsets)}


#------------------------------------------------------------------------------
# Noise
#------------------------------------------------------------------------------
NOISE_NODES = ("vbn", "vbp", "vcn", "rtopc", "vpg", "vcp", "ok")


def branch_noise(env, code):
    """Branch 0's current noise from .noise, read through a current-controlled
    source, with the replica and comparator powered down as after done."""
    lines = circuit(env, env["header"], env["vdd"], code, enable=False, noise_branch=True)
    lines += [
        "",
        "* branch current as a noiseless voltage, 1 V per A",
        "Hmeas  imeas  0      Vo0  1",
    ]
    folder = Path(env["dir"]) / "noise"

    # bias nets on the project's solver, to start the sparse one from
    names = [f"v_{node}" for node in NOISE_NODES]
    control = ["op", "let i_branch = i(vo0)", "print i_branch"]
    control += [f"let v_{node} = v({node})" for node in NOISE_NODES] + ["print " + " ".join(names)]
    start = simulate(folder, "noise_op", deck("model branch noise, operating point", lines, control),
                     ("i_branch", *names), env["temp"])
    check_converged((folder / "noise_op.log").read_text())

    lines += [
        "",
        "* KLU breaks .noise, so this deck uses the sparse solver. Its operating",
        "* point failed on the extracted array's nets that have no DC path, which",
        "* 1 TOhm to ground cures while moving the branch current by 3e-5. At slow",
        "* it still failed within the default 100 iterations, and the transient",
        "* fallback took the core to a third of its current, so it starts from the",
        "* bias nets of the project's own solver with 1000 iterations allowed.",
        ".option sparse rshunt=1e12 itl1=1000",
        ".nodeset " + " ".join(f"v({node})={start[f'v_{node}']:.10g}" for node in NOISE_NODES),
    ]
    low, high = NOISE_BAND
    control = [
        "op",
        "let i_branch = i(vo0)",
        "print i_branch",
        f"noise v(imeas) vdd dec {NOISE_POINTS} {low} {high} 1",
        "setplot noise2",
        "let noise_total = onoise_total",
        "print noise_total",
        "setplot noise1",
        "set filetype=ascii",
        "write noise.raw",
    ]
    values = simulate(folder, "noise", deck("model branch noise", lines, control),
                      ("i_branch", "noise_total"), env["temp"])
    log = (folder / "noise.log").read_text()
    check_converged(log)
    if "SPARSE" not in log:
        raise MeasureError("the noise deck did not run on the sparse solver")
    if abs(values["i_branch"] / start["i_branch"] - 1) > NOISE_AGREE:
        raise MeasureError(f"the noise deck's branch carries {values['i_branch']:.6g} A against "
                           f"{start['i_branch']:.6g} A on the project's solver")

    vectors = read_raw(folder / "noise.raw")
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise MeasureError("noise.raw holds no output spectrum")
    frequency = vectors["frequency"]
    total = integrated_rms(frequency, vectors["onoise_spectrum"])

    # rppd elements appear as the kit subcircuit's nr1
    rppd = [name for name in vectors if name.startswith("onoise_") and name.endswith(".nr1")]
    if not rppd:
        raise MeasureError("noise.raw lists no rppd contribution")
    rppd_power = sum(integrated_rms(frequency, vectors[name]) ** 2 for name in rppd)
    trim = [name for name in rppd if name.startswith("onoise_n.xtrim.")]
    trim_power = sum(integrated_rms(frequency, vectors[name]) ** 2 for name in trim)
    return {"i_branch": values["i_branch"], "total": total, "ngspice_total": values["noise_total"],
            "rppd": rppd_power ** 0.5, "trim": trim_power ** 0.5, "rppd_count": len(rppd)}


#------------------------------------------------------------------------------
# Transistors
#------------------------------------------------------------------------------
def include_once(lines, target, path):
    """lines with the one `.include target` pointed at `path`."""
    found = [index for index, line in enumerate(lines) if line.split() == [".include", target]]
    if len(found) != 1:
        raise MeasureError(f"{target} is included {len(found)} times, expected once")
    return lines[:found[0]] + [f'.include "{path}"'] + lines[found[0] + 1:]


def powerup_deck(env, header, folder):
    """The powerup deck with this header and the corner's cells, its rig and
    top level copied into `folder` with absolute paths."""
    folder.mkdir(parents=True, exist_ok=True)
    top = (ROOT / "spice" / "burnish.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "burnish.spice").write_text(top)
    rig = (ROOT / "benches" / "powerup_rig.sp").read_text().splitlines()
    rig = include_once(rig, "spice/burnish.spice", folder / "burnish.spice")
    (folder / "powerup_rig.sp").write_text("\n".join(rig) + "\n")

    source = (ROOT / "benches" / "powerup.sp").read_text().splitlines()
    body = include_once(source[1:], "benches/powerup_rig.sp", folder / "powerup_rig.sp")
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS
    if not cells.is_file():
        raise MeasureError(f"no standard-cell netlist at {cells}")
    return "\n".join([source[0], f'.include "{header}"', f'.include "{env["netlist"]}"', f'.include "{cells}"',
                      *body, ""])


def powerup_run(env, header, folder):
    """One power-up transient of the whole circuit, and its figures."""
    simulate(folder, "run", powerup_deck(env, header, folder), (), env["temp"])
    try:
        vdd, vref, rext, tramp, tdelay = read_bench(folder / "powerup_bench.txt")
        return figures(read_waves(folder / "powerup_wave.txt"), vdd, vref, rext, tramp, tdelay)
    except PowerupError as error:
        raise MeasureError(f"powerup in {folder}: {error}") from error


def seed_headers(env):
    """A mismatch header for each whole-circuit seed, each in its own folder."""
    text = Path(env["header"]).read_text()
    headers = {}
    for seed in range(SEED_FIRST, SEED_FIRST + SEED_COUNT):
        folder = Path(env["dir"]) / "seeds" / f"seed{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "header.spice"
        path.write_text(mismatch_header(text, seed))
        headers[seed] = (path, folder)
    return headers


#------------------------------------------------------------------------------
# Blocks
#------------------------------------------------------------------------------
def block_terms(env):
    """Every block simulation of the model: I(code) sweeps, mismatch copies,
    the strobe's residual and offset, the sheet and the noise."""
    # nominal code of the corner, settled, for the block decks
    sweeps = [sweep_codes(env, env["vdd"], env["temp"])]
    code = int(sar(np.array(sweeps[0]["i_replica"]), env["rext"], env["vref"], 0.0, burnish_trim.BITS)[0])
    folder = Path(env["dir"]) / "mismatch"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header_mismatch.spice"
    header.write_text(mismatch_header(Path(env["header"]).read_text(), MISMATCH_SEED))

    # The clocked offset deck is the longest, so it runs beside the others.
    with ThreadPoolExecutor(max_workers=1) as side:
        clocked_run = side.submit(clocked_offset, env, header, code)

        # I(code) at both supply ends and every drift temperature
        seen = {(env["vdd"], env["temp"])}
        points = [(supply, env["temp"]) for supply in SUPPLIES] + [(env["vdd"], temp) for temp in DRIFT_TEMPS]
        for supply, temp in points:
            if (supply, temp) not in seen:
                seen.add((supply, temp))
                sweeps.append(sweep_codes(env, supply, temp))

        # mismatch terms
        bias = comparator_bias(env, code)
        master = master_bias(env, code)
        replica_sigma, replica_mean = replica_copies(env, master)
        preamp = preamp_copies(env, header, code) / bias["gain"]
        devices = device_copies(env, header, bias)
        units = sheet_units(env, bias["i_rtop"])
        strobe = pin_steps(env)
        fingers = finger_share(env, code)
        noise = branch_noise(env, code)
        clocked = clocked_run.result()
    return {"sweeps": sweeps, "code": code, "bias": bias, "master": master,
            "replica_sigma": replica_sigma, "replica_mean": replica_mean, "preamp": preamp,
            "devices": devices, "clocked": clocked, "strobe": strobe, "units": units, "noise": noise,
            "fingers": fingers}


#------------------------------------------------------------------------------
# Model
#------------------------------------------------------------------------------
def run_model(env, params):
    path = Path(env["dir"]) / "model_params.json"
    path.write_text(json.dumps(params, indent=1))
    run = subprocess.run([sys.executable, str(ROOT / "model" / "burnish_model.py"), str(path)],
                         capture_output=True, text=True)
    (Path(env["dir"]) / "model.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasureError(f"the model failed: {run.stderr.strip()}")
    names = [line.split("=")[0].strip() for line in run.stdout.splitlines() if "=" in line]
    return parse_values(run.stdout, names), names


def gather(futures):
    """Results of every run; the first failure cancels the runs not started."""
    done, pending = wait(futures.values(), return_when=FIRST_EXCEPTION)
    for future in done:
        if future.exception() is not None:
            for waiting in pending:
                waiting.cancel()
            raise future.exception()
    return {key: future.result() for key, future in futures.items()}


def main(argv=()):
    # The model bench runs without the whole-circuit seeds, the spread bench
    # with them, so that a fault on the model's agreement reruns the short one.
    with_seeds = "--seeds" in argv
    try:
        env = environment({"vdd": "SIGNOFF_VDD", "temp": "SIGNOFF_TEMP", "vref": "SIGNOFF_VREF",
                           "rext": "SIGNOFF_REXT", "fclk": "SIGNOFF_FCLK"})

        # The block chain runs in one worker, its clocked offset deck beside
        # it, while the power-up transients take the others.
        headers = seed_headers(env) if with_seeds else {}
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            futures = {"blocks": pool.submit(block_terms, env),
                       "nominal": pool.submit(powerup_run, env, env["header"], Path(env["dir"]) / "powerup")}
            for seed, (header, folder) in headers.items():
                futures[seed] = pool.submit(powerup_run, env, header, folder)
            runs = gather(futures)
        blocks, transistors = runs["blocks"], runs["nominal"]
        seeds = {seed: runs[seed] for seed in headers}

        bias, devices, units = blocks["bias"], blocks["devices"], blocks["units"]
        input_pair = pair_sigma(devices["input"])
        latch_pair = pair_sigma(devices["latch"])
        offset = offset_sigma(blocks["preamp"], latch_pair, bias["gain"])
        offset_pairs = offset_sigma(input_pair, latch_pair, bias["gain"])
        replica_area = blocks["master"]["gm_id"] * pair_sigma(devices["mirror"])
        sheet = sheet_spread(units["res_typ"], units["res_wcs"])
        strobe = blocks["strobe"]

        params = {
            "corner": os.environ.get("SIGNOFF_CORNER", ""),
            "bits": burnish_trim.BITS, "fixed_units": burnish_trim.UNITS,
            "vdd": env["vdd"], "temp": env["temp"], "hold_temp": HOLD_TEMP,
            "vref": env["vref"], "rext": env["rext"],
            "seeds": SEEDS, "seed": MODEL_SEED, "bands_pct": list(BANDS_PCT),
            "sigma": {"replica": blocks["replica_sigma"], "offset_v": blocks["clocked"]["sigma"],
                      "unit": devices["unit"], "sheet": sheet},
            "offset_mean_v": blocks["clocked"]["mean"],
            "replica_hold": strobe["hold_factor"],
            "fingers": blocks["fingers"],
            "strobe": {"currents": strobe["currents"], "shares": strobe["shares"]},
            "sweeps": blocks["sweeps"],
        }
        model, names = run_model(env, params)

        # transistors' seeds against the model's spread at the same supply
        if with_seeds:
            errors = [seeds[seed]["master_err_pct"] for seed in sorted(seeds)]
            codes = [seeds[seed]["code"] for seed in sorted(seeds)]
            (Path(env["dir"]) / "seeds.txt").write_text("".join(
                f"{seed} {seeds[seed]['code']:.0f} {seeds[seed]['master_err_pct']:.6g} {seeds[seed]['err']:.0f}\n"
                for seed in sorted(seeds)))
            comparison = seed_comparison(errors, model["spread_mean_pct"], model["spread_sigma_pct"])
    except (MeasureError, ModelError, subprocess.SubprocessError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    code, corner, noise = blocks["code"], blocks["sweeps"][0], blocks["noise"]
    agree = abs(model["model_err_pct"] - transistors["master_err_pct"])
    figures_out = [
        ("agree_pp", agree),
        ("noise_pct", noise["total"] / noise["i_branch"] * 100),
        ("powerup_code", transistors["code"]),
        ("powerup_err_pct", transistors["master_err_pct"]),
        ("same_code", int(model["model_code"] == transistors["code"])),
        ("master_powerdown_pct", (corner["i_master"][code] / corner["i_master_search"][code] - 1) * 100),
    ]
    figures_out += [(name, model[name]) for name in names]
    figures_out += [
        ("pin_left_up_pct", strobe["shares"][0] * 100),
        ("pin_left_down_pct", strobe["shares"][1] * 100),
        ("pin_step_up_ua", strobe["currents"][0] * 1e6),
        ("pin_step_down_ua", strobe["currents"][1] * 1e6),
        ("replica_sigma_pct", blocks["replica_sigma"] * 100),
        ("replica_mean_pct", blocks["replica_mean"] * 100),
        ("replica_hold_pct", (strobe["hold_factor"] - 1) * 100),
        ("replica_mean_held_pct", (searched_replica(1 + blocks["replica_mean"], strobe["hold_factor"]) - 1) * 100),
        ("replica_sigma_area_pct", replica_area * 100),
        ("gm_id_master", blocks["master"]["gm_id"]),
        ("comp_gain", bias["gain"]),
        ("comp_preamp_sigma_mv", blocks["preamp"] * 1e3),
        ("comp_input_pair_sigma_mv", input_pair * 1e3),
        ("comp_latch_pair_sigma_mv", latch_pair * 1e3),
        ("comp_offset_sigma_mv", offset * 1e3),
        ("comp_offset_pairs_sigma_mv", offset_pairs * 1e3),
        ("comp_clocked_sigma_mv", blocks["clocked"]["sigma"] * 1e3),
        ("comp_clocked_mean_mv", blocks["clocked"]["mean"] * 1e3),
        ("unit_sigma_pct", devices["unit"] * 100),
        ("unit_typ_ohm", units["res_typ"]),
        ("unit_bcs_ohm", units["res_bcs"]),
        ("unit_wcs_ohm", units["res_wcs"]),
        ("sheet_sigma_pct", sheet * 100),
        ("i_branch_ua", noise["i_branch"] * 1e6),
        ("noise_na", noise["total"] * 1e9),
        ("noise_ngspice_na", noise["ngspice_total"] * 1e9),
        ("rppd_noise_na", noise["rppd"] * 1e9),
        ("rppd_noise_pct", noise["rppd"] / noise["i_branch"] * 100),
        ("trim_noise_na", noise["trim"] * 1e9),
        ("rppd_elements", noise["rppd_count"]),
    ]
    if with_seeds:
        figures_out += [
            ("transistor_seeds", comparison["count"]),
            ("transistor_mean_pct", comparison["mean"]),
            ("transistor_sigma_pct", comparison["sigma"]),
            ("transistor_code_min", int(min(codes))),
            ("transistor_code_max", int(max(codes))),
            ("model_mean_pct", model["spread_mean_pct"]),
            ("model_sigma_pct", model["spread_sigma_pct"]),
            ("mean_diff_se", comparison["mean_diff_se"]),
            ("sigma_ratio", comparison["sigma_ratio"]),
            ("sigma_ratio_low", comparison["sigma_ratio_low"]),
            ("sigma_ratio_high", comparison["sigma_ratio_high"]),
        ]
    for name, value in figures_out:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
