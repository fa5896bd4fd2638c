#!/usr/bin/env python3
#------------------------------------------------------------------------------
# model.py  Block simulations for the error model, and its agreement
#------------------------------------------------------------------------------
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "spice"))
import burnish_trim
from analog_chain import OUTPUT_V, SOURCE_R, circuit, core
from bench_run import environment, simulate
from burnish_model import ModelError, nominal
from gmr_measure import MeasureError, parse_values
from model_measure import (check_converged, check_sweep, device_line, integrated_rms, mismatch_header,
                           offset_sigma, pair_sigma, read_raw, relative_sigma,
                           section_header, sheet_spread, sigma)
from powerup import PowerupError, figures, read_bench, read_table, read_waves

SUPPLIES      = (1.08, 1.32)
DRIFT_TEMPS   = (0, 10, 20, 27, 30, 40, 50, 60, 70)
HOLD_TEMP     = 27          # C, calibrated once here for the held-code drift
COPIES        = 64          # mismatch copies of a block or device
MISMATCH_SEED = 1
INPUT_STEP    = 0.5e-3      # V, each side of vref for the preamplifier gain
NOISE_BAND    = (0.5, 100)  # Hz
NOISE_POINTS  = 20          # a decade
SEEDS         = 2000        # model seeds
MODEL_SEED    = 1
BANDS_PCT     = (3, 1)
SHEET         = ("res_typ", "res_bcs", "res_wcs")
STDCELLS      = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"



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
        "save v(code) v(rtopc) i(vrtop) i(vsense) v(ok) v(pin) @n.xdist.xmm.nsg13_lv_pmos[ids]",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vcode 0 {codes} 1",
        "let imaster = abs(@n.xdist.xmm.nsg13_lv_pmos[ids])",
        f"wrdata {name}_search.txt {' '.join(SEARCH_COLUMNS)}",
        "alter ven dc = 0",
        f"dc vcode 0 {codes} 1",
        "let imaster = abs(@n.xdist.xmm.nsg13_lv_pmos[ids])",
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
        "Xgain  vdd    0      vpg  ing  inng  clk  en  outg  burnish_comp",
        "",
        "* latch released with equal inputs, so it rests at its balance point",
        f"Vhigh  highs  0      {env['vdd']}",
        f"Rhigh  highs  strb   {SOURCE_R}",
        f"Rinl   vrefs  inl    {SOURCE_R}",
        f"Rinr   vrefs  inr    {SOURCE_R}",
        "Xlatch vdd    0      vpg  inl  inr  strb  en  outl  burnish_comp",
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
        "let i_master = abs(@n.xdist.xmm.nsg13_lv_pmos[ids])",
        "let gm_master = @n.xdist.xmm.nsg13_lv_pmos[gm]",
        "let i_rtop   = i(vrtop)",
        "print d_high in_high i_latch1 i_latch2 i_input i_master gm_master i_rtop",
        f"alter vin dc = {env['vref'] - INPUT_STEP}",
        "op",
        "let d_low  = v(xgain.pb) - v(xgain.pa)",
        "let in_low = v(ing) - v(inng)",
        "print d_low in_low",
    ]
    names = ("d_high", "in_high", "i_latch1", "i_latch2", "i_input", "i_master", "gm_master", "i_rtop",
             "d_low", "in_low")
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
            "i_master": values["i_master"], "gm_id_master": abs(values["gm_master"]) / values["i_master"],
            "i_rtop": values["i_rtop"]}


#------------------------------------------------------------------------------
# Mismatch
#------------------------------------------------------------------------------
def replica_copies(env, header, code):
    """Replica over master in each of many copies of burnish_dist on one core."""
    lines = core(env, header, env["vdd"], code)
    lines += ["", "* copies of the distribution, each with its own pin",
              f"Ven    ens    0      {env['vdd']}", f"Ren    ens    en     {SOURCE_R}",
              f"Vout   vout   0      {OUTPUT_V}"]
    names = []
    for copy in range(COPIES):
        lines += [f"Xd{copy} vdd 0 vbn vcn en pin{copy} vpg{copy} vcp{copy} vout vout vout vout vout vout"
                  " vout vout burnish_dist",
                  f"Vs{copy} pin{copy} pinr{copy} 0", f"Rx{copy} pinr{copy} 0 {{rext}}"]
    control = ["op"]
    for copy in range(COPIES):
        control += [f"let ratio_{copy} = i(vs{copy}) / abs(@n.xd{copy}.xmm.nsg13_lv_pmos[ids])",
                    f"print ratio_{copy}"]
        names.append(f"ratio_{copy}")
    folder = Path(env["dir"]) / "mismatch"
    values = simulate(folder, "replica", deck("model replica copies", lines, control), names, env["temp"])
    check_converged((folder / "replica.log").read_text())
    ratios = [values[name] for name in names]
    return relative_sigma(ratios), sum(ratios) / len(ratios) - 1


def preamp_copies(env, header, code):
    """Preamplifier output offsets of many copies of burnish_comp, inputs equal."""
    lines = circuit(env, header, env["vdd"], code)
    lines += ["", "* copies of the comparator, both inputs on vref"]
    names = []
    for copy in range(COPIES):
        lines += [f"Rp{copy} vrefs inp{copy} {SOURCE_R}", f"Rn{copy} vrefs inn{copy} {SOURCE_R}",
                  f"Xc{copy} vdd 0 vpg inp{copy} inn{copy} clk en out{copy} burnish_comp"]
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
# Noise
#------------------------------------------------------------------------------
def branch_noise(env, code):
    """Branch 0's current noise from .noise, read through a current-controlled
    source, with the replica and comparator powered down as after done."""
    lines = circuit(env, env["header"], env["vdd"], code, enable=False, noise_branch=True)
    lines += [
        "",
        "* branch current as a noiseless voltage, 1 V per A",
        "Hmeas  imeas  0      Vo0  1",
        "",
        "* KLU breaks .noise, so this deck uses the sparse solver. Its operating",
        "* point failed on the extracted array's nets that have no DC path, which",
        "* 1 TOhm to ground cures while moving the branch current by 3e-5.",
        ".option sparse rshunt=1e12",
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
    folder = Path(env["dir"]) / "noise"
    values = simulate(folder, "noise", deck("model branch noise", lines, control),
                      ("i_branch", "noise_total"), env["temp"])
    log = (folder / "noise.log").read_text()
    check_converged(log)
    if "SPARSE" not in log:
        raise MeasureError("the noise deck did not run on the sparse solver")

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
def powerup_run(env):
    """The powerup deck with this corner's header and cells, and its figures."""
    folder = Path(env["dir"]) / "powerup"
    folder.mkdir(parents=True, exist_ok=True)
    top = (ROOT / "spice" / "burnish.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "burnish.spice").write_text(top)

    source = (ROOT / "benches" / "powerup.sp").read_text().splitlines()
    body = [line for line in source[1:] if line.strip().lower() != ".include spice/burnish.spice"]
    if len(body) != len(source) - 2:
        raise MeasureError("benches/powerup.sp does not include spice/burnish.spice once")
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS
    if not cells.is_file():
        raise MeasureError(f"no standard-cell netlist at {cells}")
    text = "\n".join([source[0], f'.include "{env["header"]}"', f'.include "{env["netlist"]}"',
                      f'.include "{cells}"', f'.include "{folder / "burnish.spice"}"', *body, ""])
    simulate(folder, "run", text, (), env["temp"])
    try:
        vdd, vref, rext, tramp = read_bench(folder / "powerup_bench.txt")
        return figures(read_waves(folder / "powerup_wave.txt"), vdd, vref, rext, tramp)
    except PowerupError as error:
        raise MeasureError(f"powerup: {error}") from error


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


def main():
    try:
        env = environment({"vdd": "SIGNOFF_VDD", "temp": "SIGNOFF_TEMP", "vref": "SIGNOFF_VREF",
                           "rext": "SIGNOFF_REXT"})

        # I(code) at the corner, both supply ends and every drift temperature
        points = [(env["vdd"], env["temp"])]
        points += [(supply, env["temp"]) for supply in SUPPLIES]
        points += [(env["vdd"], temp) for temp in DRIFT_TEMPS]
        sweeps, seen = [], set()
        for supply, temp in points:
            if (supply, temp) not in seen:
                seen.add((supply, temp))
                sweeps.append(sweep_codes(env, supply, temp))

        # nominal code of the corner, for the block decks
        code, _ = nominal({"rext": env["rext"], "vref": env["vref"], "bits": burnish_trim.BITS},
                          {key: np.array(sweeps[0][key]) for key in ("i_master", "i_replica")})

        # mismatch terms
        bias = comparator_bias(env, code)
        folder = Path(env["dir"]) / "mismatch"
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header_mismatch.spice"
        header.write_text(mismatch_header(Path(env["header"]).read_text(), MISMATCH_SEED))
        replica_sigma, replica_mean = replica_copies(env, header, code)
        preamp = preamp_copies(env, header, code) / bias["gain"]
        devices = device_copies(env, header, bias)
        input_pair = pair_sigma(devices["input"])
        latch_pair = pair_sigma(devices["latch"])
        offset = offset_sigma(preamp, latch_pair, bias["gain"])
        offset_pairs = offset_sigma(input_pair, latch_pair, bias["gain"])
        replica_area = bias["gm_id_master"] * pair_sigma(devices["mirror"])
        units = sheet_units(env, bias["i_rtop"])
        sheet = sheet_spread(units["res_typ"], units["res_wcs"])

        noise = branch_noise(env, code)
        transistors = powerup_run(env)

        params = {
            "corner": os.environ.get("SIGNOFF_CORNER", ""),
            "bits": burnish_trim.BITS, "fixed_units": burnish_trim.UNITS,
            "vdd": env["vdd"], "temp": env["temp"], "hold_temp": HOLD_TEMP,
            "vref": env["vref"], "rext": env["rext"],
            "seeds": SEEDS, "seed": MODEL_SEED, "bands_pct": list(BANDS_PCT),
            "sigma": {"replica": replica_sigma, "offset_v": offset, "unit": devices["unit"], "sheet": sheet},
            "sweeps": sweeps,
        }
        model, names = run_model(env, params)
    except (MeasureError, ModelError, subprocess.SubprocessError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    agree = abs(model["model_err_pct"] - transistors["master_err_pct"])
    corner = sweeps[0]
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
        ("replica_sigma_pct", replica_sigma * 100),
        ("replica_mean_pct", replica_mean * 100),
        ("replica_sigma_area_pct", replica_area * 100),
        ("gm_id_master", bias["gm_id_master"]),
        ("comp_gain", bias["gain"]),
        ("comp_preamp_sigma_mv", preamp * 1e3),
        ("comp_input_pair_sigma_mv", input_pair * 1e3),
        ("comp_latch_pair_sigma_mv", latch_pair * 1e3),
        ("comp_offset_sigma_mv", offset * 1e3),
        ("comp_offset_pairs_sigma_mv", offset_pairs * 1e3),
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
    for name, value in figures_out:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
