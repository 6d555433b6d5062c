#!/usr/bin/env python3
import argparse
import json
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import matplotlib
import numpy

matplotlib.use("Agg")
from matplotlib import pyplot

from records import PHASES, RUNS, inl_residuals, limit_rows
from throic import MeasurementError
from throic.timing import line_timing

SIZE = (6, 4)
DPI = 100
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
SUPPLY_STYLE = {1.08: ":", 1.2: "-", 1.32: "--"}


def stage(name):
    path = RUNS / f"{name}.json"
    if not path.exists():
        raise MeasurementError(f"no records of {name} in {RUNS}")
    return json.loads(path.read_text())["result"]


def good(records, what):
    found = [record for record in records if "error" not in record]
    if not found:
        raise MeasurementError(f"every {what} run failed")
    return found


def model_linearity():
    model = stage("model")
    if "error" in model:
        raise MeasurementError(f"model records: {model['error']}")
    return good(model["linearity"], "model linearity")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)


# Each curve is referred to its own line at the lowest current, so that the active bolometer's self-heating
# (about 0.3 nA at 125 C), which the transistor runs carry in every line and the model's inputs leave out,
# does not shift one against the other.
def signal(currents, held):
    lowest = min(range(len(currents)), key=lambda index: currents[index])
    return [value - held[lowest] for value in held]


def transfer(path):
    figure, axes = pyplot.subplots(figsize=SIZE)
    for result in model_linearity():
        axes.plot(result["currents_na"], signal(result["currents_na"], result["held_v"]),
                  color=COLOURS[result["corner"]], label=f"{result['corner']} model")
    for record in good(stage("inl"), "inl"):
        axes.plot(record["currents_na"], signal(record["currents_na"], record["held_v"]), "o",
                  color=COLOURS[record["corner"]], fillstyle="none", label=f"{record['corner']} transistors")
    axes.set_xlabel("input current (nA)")
    axes.set_ylabel("held output less the 10 pA line (V)")
    axes.set_title("transfer at trim code 16")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


def inl(path):
    full_scale = 0.3
    figure, axes = pyplot.subplots(figsize=SIZE)
    for result in model_linearity():
        axes.semilogx(result["currents_na"], inl_residuals(result["currents_na"], result["held_v"], full_scale),
                      color=COLOURS[result["corner"]], label=f"{result['corner']} model")
    for record in good(stage("inl"), "inl"):
        axes.semilogx(record["currents_na"], inl_residuals(record["currents_na"], record["held_v"], full_scale), "o",
                      color=COLOURS[record["corner"]], fillstyle="none", label=f"{record['corner']} transistors")
    limit = limit_rows()["inl"]["max"]
    axes.set_xlabel("input current (nA)")
    axes.set_ylabel("distance from the least-squares line (% of 0.3 V)")
    axes.set_title(f"INL, limit {limit:g} % of full scale")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


def transimpedance(path):
    model = stage("model")
    if "error" in model:
        raise MeasurementError(f"model records: {model['error']}")
    row = limit_rows()["transimpedance"]
    figure, axes = pyplot.subplots(figsize=SIZE)
    drawn = 0
    for result in model["trim"]:
        if "code" not in result:
            continue
        for vdd, style in SUPPLY_STYLE.items():
            points = sorted((point["temp"], point["tz_mv_per_na"]) for point in result["points"]
                            if point["vdd"] == vdd and "tz_mv_per_na" in point)
            if points:
                drawn += 1
                axes.plot(*zip(*points), style, marker="o", color=COLOURS[result["corner"]],
                          label=f"{result['corner']} code {result['code']}, {vdd:g} V")
    if not drawn:
        raise MeasurementError("no transimpedance after trim was recorded")
    for bar in (row["min"], row["max"]):
        axes.axhline(bar, color="k", linestyle="--", linewidth=0.8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("transimpedance (mV/nA)")
    axes.set_title("after the trim at 27 C and 1.2 V, model")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=3, loc="lower center")
    save(figure, path)


def noise(path):
    rows = limit_rows()
    figure, axes = pyplot.subplots(figsize=SIZE)
    records = good(stage("noise"), "noise")
    for corner in COLOURS:
        points = sorted((record["at"]["temp"], record["figures"]["readout_e"]) for record in records
                        if record["corner"] == corner)
        if points:
            axes.plot(*zip(*points), marker="o", color=COLOURS[corner], label=corner)
    axes.axhline(rows["noise"]["max"], color="k", linestyle="--", linewidth=0.8, label="limit at 125 C")
    axes.axhline(rows["noise_stretch"]["max"], color="k", linestyle=":", linewidth=0.8, label="stretch at 27 C")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("readout noise (e- rms)")
    axes.set_title("readout noise, estimate from .noise, extracted core")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


def phases(path, line=3):
    record = stage("phases")[0]
    if "error" in record:
        raise MeasurementError(f"phases run: {record['error']}")
    wave = ROOT / record["folder"] / "frame_wave.txt"
    try:
        data = numpy.loadtxt(wave)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {wave}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2 * (2 + len(PHASES)):
        raise MeasurementError(f"{wave}: {data.shape} where OUT, AOUT and {len(PHASES)} phases were expected")
    timing = line_timing()
    start = timing["first"] + (line - 1) * timing["line"]
    window = (data[:, 0] >= start) & (data[:, 0] <= start + timing["line"])
    if not window.any():
        raise MeasurementError(f"{wave} does not reach line {line}")
    time = 1e6 * (data[window, 0] - start)
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=(3, 2))
    levels = [data[window, 2 * (2 + index) + 1] for index in range(len(PHASES))]
    supply = max(level.max() for level in levels)
    if supply <= 0:
        raise MeasurementError(f"{wave}: no phase ever rises")
    for index, phase in enumerate(PHASES):
        level = levels[index] / supply
        offset = 1.5 * (len(PHASES) - 1 - index)
        upper.plot(time, offset + level, color="k", linewidth=1)
        upper.text(-0.8, offset + 0.3, phase.upper(), ha="right", fontsize=8)
    upper.set_yticks([])
    upper.set_title(f"phases and OUT over line {line} (8 nA), frame bench at tt")
    lower.plot(time, data[window, 1], color="tab:blue")
    lower.set_ylabel("OUT (V)")
    lower.set_xlabel("time from SH falling (us)")
    lower.grid(alpha=0.3)
    upper.set_xlim(-9, 1e6 * timing["line"])
    save(figure, path)


PLOTS = {"transfer": transfer, "inl": inl, "transimpedance_temperature": transimpedance,
         "noise_temperature": noise, "phases_tt": phases}


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from the records in build/records")
    parser.add_argument("--folder", type=pathlib.Path, default=ROOT / "doc")
    parser.add_argument("--only", help="plots, with commas: " + ", ".join(PLOTS))
    args = parser.parse_args()
    names = args.only.split(",") if args.only else list(PLOTS)
    if unknown := [name for name in names if name not in PLOTS]:
        sys.exit(f"plots: no plot {', '.join(unknown)}")
    failed = []
    for name in names:
        path = args.folder / f"{name}.png"
        try:
            PLOTS[name](path)
            print(f"plots: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
        except MeasurementError as error:
            failed.append(name)
            print(f"plots: {name} not drawn, {error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
