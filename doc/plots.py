#!/usr/bin/env python3
#------------------------------------------------------------------------------
# plots.py  Generates the datasheet plots in doc/
#------------------------------------------------------------------------------
# Usage: plots.py SIGNOFF_SPEC SIGNOFF_LABEL MODEL_RUN MODEL_LABEL DOC_DIR
#   SIGNOFF_SPEC  build/signoff/burnish/spec of `signoff run signoff/burnish.toml`
#   MODEL_RUN     the folder of `make model` (build/model)
#   the labels name each run on its plots
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import burnish_model
from model_measure import read_raw
from powerup import averaged, read_waves
import tracking

CORNERS = (("tt", "C0"), ("slow", "C1"), ("fast", "C2"))
SUPPLIES = ((1.08, "C3", "x"), (1.32, "C4", "+"))
SIZE = (6.4, 3.6)
DPI  = 100


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


#------------------------------------------------------------------------------
# Power-up at tt
#------------------------------------------------------------------------------
def powerup(spec, label, doc):
    wave = read_waves(spec / "powerup" / "tt" / "powerup_wave.txt")
    time = wave["time"] * 1e6
    vdd = wave["v(vdd)"]
    code = sum((wave[f"v(xdut.t{bit})"] > vdd / 2) * (1 << bit) for bit in range(7))

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(6.4, 5.6))
    axes[0].plot(time, vdd, label="vdd")
    axes[0].plot(time, wave["v(done)"], label="done")
    axes[0].plot(time, wave["v(xdut.ok)"], "--", label="ok")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="lower right", fontsize=8)
    axes[1].plot(time, wave["imaster"] * 1e6)
    axes[1].set_ylabel("master (uA)")
    axes[1].set_ylim(0, 2)
    axes[2].step(time, code, where="post")
    axes[2].set_ylabel("code")
    axes[3].plot(time, wave["v(pin)"])
    axes[3].axhline(0.4, color="grey", lw=0.8)
    axes[3].set_ylabel("PIN (V)")
    axes[3].set_xlabel("time (us)")
    axes[0].set_title(f"Power-up at tt, 1.2 V, 27 C, extracted analog blocks ({label})", fontsize=8)
    save(figure, doc / "datasheet_powerup.png")


#------------------------------------------------------------------------------
# Trim transfer and DNL
#------------------------------------------------------------------------------
def trim(spec, label, doc):
    figure, (transfer, dnl) = plt.subplots(1, 2, figsize=SIZE)
    for corner, colour in CORNERS:
        runs = sorted((spec / "trim_dnl").glob(f"{corner}_sample_*/trim_sweep.txt"))
        if not runs:
            raise FileNotFoundError(f"no trim sweep at {corner}")
        for index, run in enumerate(runs):
            data = np.loadtxt(run)
            codes, volts = data[:, 0], data[:, 1]
            steps = np.diff(volts)
            lsb = (volts[-1] - volts[0]) / (len(volts) - 1)
            label = corner if index == 0 else None
            transfer.plot(codes, volts / 1e-6 / 1e3, color=colour, lw=0.6, label=label)
            dnl.plot(codes[1:], steps / lsb - 1, color=colour, lw=0.5, label=label)
    transfer.set_xlabel("code")
    transfer.set_ylabel("R at 1 uA (kOhm)")
    transfer.legend(fontsize=8)
    dnl.set_xlabel("code")
    dnl.set_ylabel("DNL (LSB)")
    dnl.set_ylim(-0.5, 0.5)
    figure.suptitle(f"Extracted trim array, 10 mismatch samples a corner ({label})", fontsize=9)
    save(figure, doc / "datasheet_trim.png")


#------------------------------------------------------------------------------
# Calibrated spread, model against transistors
#------------------------------------------------------------------------------
def master_samples(spec):
    """Master errors of the master row's mismatch runs, by corner and supply."""
    samples = {}
    with open(spec / "values.csv") as handle:
        for row in csv.DictReader(handle):
            if row["row"] == "master":
                corner, supply = row["where"].split()[:2]
                vdd = float(supply.removeprefix("vdd="))
                samples.setdefault((corner, vdd), []).append(float(row["value"]))
    return samples


def spread(spec, spec_label, model, model_label, doc):
    transistors = master_samples(spec)
    figure, axes = plt.subplots(1, 3, sharey=True, figsize=(7.2, 3.0))
    bins = np.linspace(-2, 2, 41)
    for axis, (corner, _) in zip(axes, CORNERS):
        params = burnish_model.load(model / "spec" / "model" / corner / "model_params.json")
        terms = burnish_model.draw(params, params["seeds"], params["seed"])
        for vdd, colour, mark in SUPPLIES:
            sweep = burnish_model.find_sweep(params, vdd, params["temp"])
            _, errors, _ = burnish_model.calibrate(params, sweep, terms)
            axis.hist(errors * 100, bins=bins, density=True, histtype="step", color=colour,
                      label=f"model, {vdd:g} V, {len(errors)} seeds")
            runs = transistors.get((corner, vdd), [])
            axis.plot(runs, np.full(len(runs), 0.05), mark, color=colour,
                      label=f"transistors, {vdd:g} V, {len(runs)} runs")
        axis.set_title(f"{corner}, {params['temp']:g} C", fontsize=9)
        axis.set_xlabel("master error (%)")
    axes[0].set_ylabel("density")
    axes[0].legend(fontsize=6, loc="upper left")
    figure.suptitle(f"Model ({model_label}) and master row samples ({spec_label})", fontsize=8)
    save(figure, doc / "datasheet_spread.png")


#------------------------------------------------------------------------------
# Branch noise at tt
#------------------------------------------------------------------------------
def noise(model, label, doc):
    raw = read_raw(model / "spec" / "model" / "tt" / "noise" / "noise.raw")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(raw["frequency"], raw["onoise_spectrum"] * 1e12)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("branch noise (pA/rtHz)")
    axis.set_title(f"Branch 0 output current noise at tt, 1.2 V, 27 C (.noise, {label})", fontsize=9)
    axis.grid(True, which="both", lw=0.3)
    save(figure, doc / "datasheet_noise.png")


#------------------------------------------------------------------------------
# Master over temperature at tt
#------------------------------------------------------------------------------
WAYS = (("fresh", "C0", "searched at each temperature"),
        ("held", "C1", "searched at 27 C, held"),
        ("tracked", "C2", "searched at 27 C, tracked"))


def temperature(model, label, doc):
    params = burnish_model.load(model / "spec" / "model" / "tt" / "model_params.json")
    terms = burnish_model.draw(params, params["seeds"], params["seed"])
    rows = burnish_model.drift_seeds(params, terms)
    temps = [row["temp"] for row in rows]

    figure, (whole, close) = plt.subplots(1, 2, figsize=SIZE)
    for way, colour, name in WAYS:
        errors = np.array([row[way] for row in rows]) * 100
        for axis in (whole, close) if way != "held" else (whole,):
            axis.plot(temps, errors.mean(axis=1), color=colour, marker=".", label=name)
            axis.fill_between(temps, errors.min(axis=1), errors.max(axis=1), color=colour, alpha=0.2, lw=0)
    for axis in (whole, close):
        axis.set_xlabel("temperature (C)")
        axis.grid(True, lw=0.3)
    whole.set_ylabel("master error (%)")
    whole.legend(fontsize=7, loc="upper left")
    close.set_ylim(-2.5, 2.5)
    figure.suptitle(f"Master at tt, {params['vdd']:g} V, model, mean and range of {params['seeds']} seeds, "
                    f"band of {burnish_model.band_width_text(params)} ({label})", fontsize=8)
    save(figure, doc / "temperature_tracking.png")


#------------------------------------------------------------------------------
# Tracking band over the code range
#------------------------------------------------------------------------------
def band(model, label, doc):
    figure, axes = plt.subplots(1, 3, sharey=True, figsize=(7.6, 3.6))
    for axis, (corner, colour) in zip(axes, CORNERS):
        params = burnish_model.load(model / "spec" / "model" / corner / "model_params.json")
        edges = burnish_model.band_edges(params)
        codes = np.arange(len(edges["low"]))
        axis.fill_between(codes, edges["search_low"] * 100, edges["search_high"] * 100, color="0.85", lw=0,
                          label="fresh search")
        axis.plot(codes, edges["low"] * 100, color=colour, label="code moves down below")
        axis.plot(codes, edges["high"] * 100, color=colour, ls="--", label="code moves up above")
        axis.plot(codes, (edges["low"] + edges["high"]) * 50, color="k", lw=0.6, label="band centre")
        axis.set_title(f"{corner}, {params['vdd']:g} V, {params['hold_temp']:g} C", fontsize=8)
        axis.set_xlabel("trim code")
        axis.grid(True, lw=0.3)
    axes[0].set_ylabel("master error (%)")
    axes[0].set_ylim(-1.0, 2.0)
    axes[0].legend(fontsize=6, loc="upper right")
    figure.suptitle(f"Tracking band about the target, nominal circuit, model ({label})", fontsize=8)
    save(figure, doc / "datasheet_band.png")


#------------------------------------------------------------------------------
# Tracking steps at tt
#------------------------------------------------------------------------------
def tracking_steps(spec, label, doc):
    folder = spec / "tracking" / "tt_direction_1" / "transient"
    wave = tracking.read_waves(folder / tracking.WAVES)
    vdd, _, vstep, _, _, _, _, _, trestart = tracking.read_bench(folder / tracking.BENCH)
    time = wave["time"]
    shown = (time >= 180e-6) & (time <= trestart + 200e-6)
    code = sum((wave[f"v(xdut.t{bit})"] > vdd / 2) * (1 << bit) for bit in range(7))

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.0))
    microseconds = time[shown] * 1e6
    axes[0].plot(microseconds, wave["v(track)"][shown], label="track")
    axes[0].plot(microseconds, wave["v(xdut.en)"][shown] * 0.8, label="en")
    axes[0].plot(microseconds, wave["v(xdut.up)"][shown] * 0.6, label="up")
    axes[0].plot(microseconds, wave["v(xdut.down)"][shown] * 0.4, label="down")
    axes[0].set_ylabel("V (scaled)")
    axes[0].legend(loc="upper right", fontsize=7, ncol=4)
    axes[1].step(microseconds, code[shown], where="post")
    axes[1].set_ylabel("code")
    for out in (0, 1):
        smooth = averaged(time, wave[f"i(vout{out})"], 1e-6)
        axes[2].plot(microseconds, smooth[shown] * 1e6, label=f"branch {out}, 1 us average")
    master = averaged(time, wave["imaster"], 1e-6)
    axes[2].plot(microseconds, master[shown] * 1e6, "--", label="master, 1 us average")
    axes[2].set_ylabel("uA")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(loc="lower right", fontsize=7)
    for axis in axes:
        axis.grid(True, lw=0.3)
    figure.suptitle(f"Tracking steps after a {vstep * 100:+.0f} % vref step, then a second search, tt\n"
                    f"whole circuit ({label})", fontsize=8)
    save(figure, doc / "datasheet_tracking.png")


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------
def main(argv):
    if len(argv) != 6 or not argv[2].strip() or not argv[4].strip():
        print("usage: plots.py SIGNOFF_SPEC SIGNOFF_LABEL MODEL_RUN MODEL_LABEL DOC_DIR", file=sys.stderr)
        return 2
    spec, model, doc = Path(argv[1]), Path(argv[3]), Path(argv[5])
    spec_label, model_label = argv[2], argv[4]
    powerup(spec, spec_label, doc)
    trim(spec, spec_label, doc)
    spread(spec, spec_label, model, model_label, doc)
    noise(model, model_label, doc)
    temperature(model, model_label, doc)
    band(model, model_label, doc)
    tracking_steps(spec, spec_label, doc)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
