#!/usr/bin/env python3
import argparse
import concurrent.futures
import dataclasses
import datetime
import hashlib
import importlib
import json
import math
import pathlib
import re
import subprocess
import sys
import tomllib

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from throic import MeasurementError
from throic.figures import figures
from throic.inl import FULL_SCALE_V, inl_percent
from throic.noise import RECORDED_STARTS_HZ, START_HZ, start_figure
from throic.series import checked, least_squares, read_columns
from throic.trim import NOMINAL_CODE, TrimRangeError, bank_from_netlist, pick_code, quantity, slope_mv_per_na
from tz import HIGH_A, LOW_A

CONFIG = "signoff/throic.toml"
LIMITS = ROOT / "signoff/throic.limits.toml"
RUNS = ROOT / "build/records"
CORNERS = ("tt", "ss_cold", "ff_hot")
STAGES = ("noise", "inl", "phases", "model", "mim", "start")

NOISE_TEMPERATURES = (-40, 0, 27, 85, 125)
START_TEMPERATURES = (27, 125)
TRIM_SUPPLIES = (1.08, 1.2, 1.32)
TRIM_TEMPERATURES = (-40, 27, 125)
TRIM_CONDITION = {"temp": 27, "vdd": 1.2}
TRIM_CURRENTS_NA = (1e9 * LOW_A, 1e9 * HIGH_A)
PHASES = ("rst", "rstd", "clamp", "intg", "sh")

# MIM layer of the kit's layer table, and the largest total MIM area a chip that the kit recommends
# (SG13G2 Layout Rules, section 6.11 MIM, rule MIM.gR)
MIM_LAYER = (36, 0)
RECOMMENDED_MIM_UM2 = 174800.0

# sources of the design, and those of each bench and script that the records run
DESIGN = ("xschem/*.sch", "layout/*.tcl", "spice/*.sp", "rtl/throic_seq.sv", "benches/parts/*", "throic/__init__.py",
          "throic/series.py", "throic/figures.py")
MODEL_SOURCES = ("benches/model.py", "benches/column_runs.py", "rtl/throic_column_model.sv", "throic/model.py",
                 "throic/inl.py", "throic/timing.py", "throic/transimpedance.py")
SOURCES = {
    "noise": ("benches/noise*", "throic/noise.py"),
    "inl": ("benches/inl*", "throic/inl.py"),
    "frame_phases": ("benches/frame.sp", "throic/timing.py"),
    "model_figures": MODEL_SOURCES,
    "model": (*MODEL_SOURCES, "throic/trim.py", "benches/tz.py"),
    "mim": (),
    "start_shifted": ("benches/start*.py", "benches/column_runs.py", "throic/start.py", "throic/timing.py",
                      "throic/transimpedance.py"),
}

START_CORNERS = ("ss_cold", "ff_hot")
START_TEMPERATURE = -40
START_FIGURES = ["shift_sigmas", "reference_points", "intended_nb_v", "nb_ramp_v", "pb_ramp_v", "unit_ramp_na",
                 "unit_end_na", "start_mv"]

SUMMARY = re.compile(r"^(\w+) (\S+)(?: [^:]*)?: (.*)$")
VERDICT = re.compile(r"^row (\w+), ([^:]+): (.*)$")
VIEW = re.compile(r"^Not a sign-off\. (.+?); runs in ", re.MULTILINE)


def design_fingerprint(key, root=ROOT):
    """A digest of the design's sources and a record's own, so that records of different designs are never mixed."""
    digest = hashlib.sha256()
    patterns = DESIGN + SOURCES[key]
    for path in sorted({path for pattern in patterns for path in pathlib.Path(root).glob(pattern) if path.is_file()}):
        digest.update(str(path.relative_to(root)).encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()[:16]


def linearity_currents():
    """Currents in nA for the model's linearity: log-spaced to 1 nA, then linear to 8 nA."""
    low = numpy.geomspace(0.01, 1.0, 25)
    high = numpy.linspace(1.0, 8.0, 36)[1:]
    return [float(current) for current in numpy.concatenate((low, high))]


def limit_rows(path=LIMITS):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    return {row["name"]: row for row in tomllib.loads(text)["spec"]}


def margin(value, row):
    """Distance inside the row's limits, negative outside, as signoff measures it."""
    value = checked([value], row.get("name", "value"))[0]
    bars = [sign * (value - row[key]) for sign, key in ((1, "min"), (-1, "max")) if key in row]
    if not bars:
        raise MeasurementError(f"row {row.get('name', '')} has no limit")
    return min(bars)


def worst(values, row):
    """The value with the least margin against the row, whatever the order."""
    values = checked(values, row.get("name", "values"))
    return min(values, key=lambda value: margin(value, row))


def limit_text(row):
    return " and ".join(f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in row)


def inl_residuals(currents, outputs, full_scale=FULL_SCALE_V):
    """Each output's distance from the least-squares line, in % of full scale."""
    currents = checked(currents, "currents", least=3)
    outputs = checked(outputs, "outputs", count=len(currents))
    slope, offset = least_squares(currents, outputs)
    return [100 * (out - (slope * current + offset)) / full_scale for current, out in zip(currents, outputs)]


def parse_run(text, bench, corner):
    """signoff's summary of one run, its row verdicts and the view it simulated."""
    summary = None
    for line in text.splitlines():
        match = SUMMARY.match(line)
        if match and match.group(1) == bench and match.group(2).rstrip(":") == corner:
            summary = match.group(3)
    if summary is None:
        raise MeasurementError(f"{bench} at {corner}: signoff printed no summary")
    if "; see " in summary or "runs failed" in summary:
        raise MeasurementError(f"{bench} at {corner}: {summary}")
    verdicts = {}
    for line in text.splitlines():
        match = VERDICT.match(line)
        if match:
            verdicts[match.group(1)] = match.group(2).split()[0]
    view = VIEW.search(text)
    if not view:
        raise MeasurementError(f"{bench} at {corner}: signoff did not say which netlists it simulated")
    return verdicts, view_words(view.group(1))


def view_words(said):
    """The view as the records name it: the drawn core extracted unless signoff says otherwise."""
    if not said.startswith("Schematic of "):
        return said.lower()
    plain = said.removeprefix("Schematic of ").replace(",", " ").split()
    kit = [cell for cell in plain if cell.startswith("sg13g2_")]
    own = [cell for cell in plain if cell not in kit]
    drawn = [cell["name"] for cell in configured_cells() if cell["name"] not in plain]
    words = (f"extracted {', '.join(drawn)}, " if drawn else "") + f"schematic {', '.join(own)}"
    return words + (f", with the kit's {' and '.join(kit)} netlists" if kit else "")


def configured_cells():
    return tomllib.loads((ROOT / CONFIG).read_text()).get("cell", [])


def run_figures(folder, bench, names):
    """Figures of one signoff run folder, from the deck's log and the post script's, or a command bench's log."""
    runs = sorted(path for path in (pathlib.Path(folder) / "spec" / bench).glob("*") if path.is_dir())
    if len(runs) != 1:
        raise MeasurementError(f"{folder}: {len(runs)} run folders for {bench}, one expected")
    found = {}
    for log in ("run.log", "post.log", "command.log"):
        path = runs[0] / log
        if path.exists():
            found.update(figures(path.read_text()))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{runs[0]}: no {', '.join(missing)}")
    return runs[0], {name: found[name] for name in names}


def phases_deck(text):
    """The frame bench with the five phases saved and written beside OUT and AOUT."""
    lines = text.splitlines()
    saves = [index for index, line in enumerate(lines) if line.lower().startswith(".save ")]
    writes = [index for index, line in enumerate(lines) if line.strip().startswith("wrdata frame_wave.txt ")]
    if len(saves) != 1 or len(writes) != 1:
        raise MeasurementError(f"the frame bench has {len(saves)} .save lines and {len(writes)} wrdata lines, "
                               "one of each expected")
    lines[0] += ", with the phases written"
    lines[saves[0]] += "".join(f" v({phase})" for phase in PHASES)
    lines[writes[0]] += "".join(f" v({phase})" for phase in PHASES)
    return "\n".join(lines) + "\n"


def netlist_mim_um2(path):
    """Plate area of every cap_cmim in a netlist, from its w, l and m."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    total = 0.0
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0].upper() != "X" or "cap_cmim" not in (field.lower() for field in fields):
            continue
        values = {key.lower(): value for key, _, value in (field.partition("=") for field in fields if "=" in field)}
        if "w" not in values or "l" not in values:
            raise MeasurementError(f"{path}: {fields[0]} has no size")
        try:
            area = quantity(values["w"]) * quantity(values["l"]) * quantity(values.get("m", "1")) / 1e-12
        except ValueError as error:
            raise MeasurementError(f"{path}: {fields[0]}: {error}") from None
        if area <= 0:
            raise MeasurementError(f"{path}: {fields[0]} has no area")
        total += area
    return total


def read_layout(path):
    import klayout.db

    if not pathlib.Path(path).is_file():
        raise MeasurementError(f"cannot read {path}: no such file")
    layout = klayout.db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if len(layout.top_cells()) != 1:
        raise MeasurementError(f"{path}: {len(layout.top_cells())} top cells, one expected")
    return layout


def layout_area_um2(path):
    """Bounding box of a layout's top cell, as signoff's CELL.area_um2 measures it."""
    layout = read_layout(path)
    box = layout.top_cell().dbbox()
    if box.empty():
        raise MeasurementError(f"{path}: the top cell is empty")
    return box.width() * box.height()


def layout_mim_um2(path, layer=MIM_LAYER):
    """Merged area of the MIM layer in a layout's top cell."""
    import klayout.db

    layout = read_layout(path)
    index = layout.find_layer(*layer)
    if index is None:
        return 0.0
    region = klayout.db.Region(layout.top_cell().begin_shapes_rec(index))
    return region.merged().area() * layout.dbu ** 2


def columns_allowed(column_um2, total_um2=RECOMMENDED_MIM_UM2):
    column_um2, total_um2 = checked([column_um2, total_um2], "MIM area")
    if column_um2 <= 0:
        raise MeasurementError("a column needs a positive MIM area")
    return math.floor(total_um2 / column_um2)


@dataclasses.dataclass
class Run:
    bench: str
    corner: str
    folder: pathlib.Path
    at: dict = dataclasses.field(default_factory=dict)
    config: str = CONFIG

    def command(self):
        conditions = [word for name, value in self.at.items() for word in ("--at", f"{name}={value:g}")]
        return ["signoff", "sim", self.config, self.bench, "--corner", self.corner, *conditions,
                "--out", str(self.folder.relative_to(ROOT)), "-j", "1"]

    def conditions(self):
        return ", ".join(f"{name} {value:g}" for name, value in self.at.items()) or "the corner's own"


def simulate(run, names):
    """One signoff run in its own folder. A missed row is a record, a run that gave no figure is a failure."""
    run.folder.parent.mkdir(parents=True, exist_ok=True)
    design = design_fingerprint(run.bench)
    done = subprocess.run(run.command(), cwd=ROOT, capture_output=True, text=True)
    said = done.stdout + done.stderr
    run.folder.parent.joinpath(f"{run.folder.name}.log").write_text(said)
    record = {"command": " ".join(run.command()), "corner": run.corner, "at": run.at, "exit": done.returncode,
              "sources": run.bench, "design": design}
    try:
        if design_fingerprint(run.bench) != design:
            raise MeasurementError("the design's sources changed during the run")
        verdicts, view = parse_run(said, run.bench, run.corner)
        folder, found = run_figures(run.folder, run.bench, names)
        record.update(verdicts=verdicts, view=view, folder=str(folder.relative_to(ROOT)), figures=found)
    except MeasurementError as error:
        record["error"] = str(error)
    return record


def noise_runs():
    return [Run("noise", corner, RUNS / "noise" / f"{corner}_{temp}", {"temp": temp})
            for corner in CORNERS for temp in NOISE_TEMPERATURES]


def inl_runs():
    return [Run("inl", corner, RUNS / "inl" / corner) for corner in CORNERS]


def figures_runs():
    return [Run("model_figures", corner, RUNS / "model_figures" / f"{corner}_{vdd:g}_{temp}",
                {"temp": temp, "vdd": vdd})
            for corner in CORNERS for vdd in TRIM_SUPPLIES for temp in TRIM_TEMPERATURES]


def phases_run():
    """The frame bench at tt in a configuration of its own that adds the phases to what the bench writes."""
    deck = RUNS / "frame_phases.sp"
    config = RUNS / "frame_phases.toml"
    RUNS.mkdir(parents=True, exist_ok=True)
    deck.write_text(phases_deck((ROOT / "benches/frame.sp").read_text()))
    config.write_text(f'include = "{CONFIG}"\nname = "throic-records"\n\n[[bench]]\nname = "frame_phases"\n'
                      f'deck = "{deck.relative_to(ROOT)}"\n')
    return Run("frame_phases", "tt", RUNS / "phases", config=str(config.relative_to(ROOT)))


def start_runs():
    return [Run("start_shifted", corner, RUNS / "start" / corner, {"temp": START_TEMPERATURE})
            for corner in START_CORNERS]


def project_rows():
    """The rows that the project adds in its own configuration beside the locked ones."""
    return {row["name"]: row for row in tomllib.loads((ROOT / CONFIG).read_text()).get("spec", [])}


def model_module():
    if not (ROOT / "throic/model.py").exists():
        raise MeasurementError("throic/model.py is not built yet")
    names = {bench["name"] for bench in tomllib.loads((ROOT / CONFIG).read_text()).get("bench", [])}
    if "model_figures" not in names:
        raise MeasurementError(f"{CONFIG} has no bench model_figures yet")
    return importlib.import_module("throic.model")


def model_outputs(model, block_figures, currents_na, code, folder):
    """Held outputs of the real-number model in Icarus, in a folder of its own."""
    held = model.run_model(block_figures, [1e-9 * current for current in currents_na], code, folder)
    return checked(held, "model outputs", count=len(currents_na))


def figures_json(model, record):
    path = ROOT / record["folder"] / "figures.json"
    try:
        return model.from_json(path.read_text())
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None


def model_stage(pool, rows, model, figures):
    """Linearity and trim on the model, from the block figures at every condition."""
    records = {(run.corner, run.at["vdd"], run.at["temp"]): future.result() for run, future in figures}
    bank = bank_from_netlist(ROOT / "build/netlist/cbank.spice")
    corner_conditions = {corner["name"]: (corner["vdd"], corner["temp"])
                         for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    currents = linearity_currents()

    def linearity(corner):
        record = records[(corner, *corner_conditions[corner])]
        result = {"corner": corner, "figures_run": record.get("command"), "currents_na": currents,
                  "sources": "model", "design": design_fingerprint("model")}
        try:
            if "error" in record:
                raise MeasurementError(record["error"])
            held = model_outputs(model, figures_json(model, record), currents, NOMINAL_CODE,
                                 RUNS / "model" / f"linearity_{corner}")
            inl, slope = inl_percent(currents, held)
            result.update(held_v=held, inl_pct=inl, slope_mv_per_na=1000 * slope,
                          passed=margin(inl, rows["inl"]) >= 0)
        except MeasurementError as error:
            result["error"] = str(error)
        return result

    def trim(corner):
        record = records[(corner, TRIM_CONDITION["vdd"], TRIM_CONDITION["temp"])]
        result = {"corner": corner, "figures_run": record.get("command"), "points": [],
                  "sources": "model", "design": design_fingerprint("model")}
        try:
            if "error" in record:
                raise MeasurementError(record["error"])
            held = model_outputs(model, figures_json(model, record), TRIM_CURRENTS_NA, NOMINAL_CODE,
                                 RUNS / "model" / f"trim_{corner}")
            code, slope, expected = pick_code(list(zip(TRIM_CURRENTS_NA, held)), bank)
            result.update(code=code, trim_slope_mv_per_na=slope, expected_mv_per_na=expected)
        except TrimRangeError as error:
            result["error"] = f"no trim code fits, {error}"
            return result
        except MeasurementError as error:
            result["error"] = str(error)
            return result
        for vdd in TRIM_SUPPLIES:
            for temp in TRIM_TEMPERATURES:
                condition = records[(corner, vdd, temp)]
                point = {"vdd": vdd, "temp": temp, "figures_run": condition.get("command")}
                try:
                    if "error" in condition:
                        raise MeasurementError(condition["error"])
                    held = model_outputs(model, figures_json(model, condition), TRIM_CURRENTS_NA, code,
                                         RUNS / "model" / f"tz_{corner}_{vdd:g}_{temp}")
                    tz = slope_mv_per_na(list(zip(TRIM_CURRENTS_NA, held)))
                    point.update(tz_mv_per_na=tz, passed=margin(tz, rows["transimpedance"]) >= 0)
                except MeasurementError as error:
                    point["error"] = str(error)
                result["points"].append(point)
        measured = [point["tz_mv_per_na"] for point in result["points"] if "tz_mv_per_na" in point]
        if measured:
            result["worst_mv_per_na"] = worst(measured, rows["transimpedance"])
        return result

    return {"figures": list(records.values()),
            "linearity": list(pool.map(linearity, CORNERS)),
            "trim": list(pool.map(trim, CORNERS))}


def mim_stage():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    drawn = {cell["name"]: cell["layout"] for cell in config.get("cell", []) if "layout" in cell}
    blocks = []
    for cell in config["library"]["cells"]:
        if cell in drawn:
            blocks.append({"block": cell, "source": f"layout {drawn[cell]}", "um2": layout_mim_um2(ROOT / drawn[cell]),
                           "area_um2": layout_area_um2(ROOT / drawn[cell])})
        else:
            netlist = config["library"]["schematic"].format(cell=cell)
            blocks.append({"block": cell, "source": f"schematic {netlist}", "um2": netlist_mim_um2(ROOT / netlist)})
    total = sum(block["um2"] for block in blocks)
    return {"blocks": blocks, "column_um2": total, "recommended_um2": RECOMMENDED_MIM_UM2,
            "columns": columns_allowed(total), "sources": "mim", "design": design_fingerprint("mim")}


def run_stages(stages, jobs):
    rows = limit_rows()
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        pending = {}
        if "noise" in stages:
            pending["noise"] = [pool.submit(simulate, run, ["readout_e", "cint_pf", *map(start_figure, RECORDED_STARTS_HZ)]) for run in noise_runs()]
        if "inl" in stages:
            pending["inl"] = [pool.submit(simulate, run, ["inl_pct"]) for run in inl_runs()]
        if "phases" in stages:
            pending["phases"] = [pool.submit(simulate, phases_run(), ["signal_v"])]
        if "start" in stages:
            pending["start"] = [pool.submit(simulate, run, START_FIGURES) for run in start_runs()]
        if "model" in stages:
            try:
                model = model_module()
                figures = [(run, pool.submit(simulate, run, [])) for run in figures_runs()]
                results["model"] = model_stage(pool, rows, model, figures)
            except MeasurementError as error:
                results["model"] = {"error": str(error), "sources": "model", "design": design_fingerprint("model")}
        for stage, futures in pending.items():
            results[stage] = [future.result() for future in futures]
    if "inl" in stages:
        for record in results["inl"]:
            if "error" not in record:
                try:
                    currents, outputs = read_columns(ROOT / record["folder"] / "inl_table.txt", 2)
                    record.update(currents_na=currents, held_v=outputs)
                except MeasurementError as error:
                    record["error"] = str(error)
    if "mim" in stages:
        try:
            results["mim"] = mim_stage()
        except MeasurementError as error:
            results["mim"] = {"error": str(error), "sources": "mim", "design": design_fingerprint("mim")}
    return results


def where(record):
    """A record's corner and the conditions that its run set."""
    units = {"vdd": "V", "temp": "C"}
    at = record.get("at") or {}
    return ", ".join([record["corner"], *(f"{value:g} {units.get(name, name)}" for name, value in at.items())])


def designs(kept):
    """Where each record is shown, the sources it was made from, and their digest then."""
    found = []
    for stage, entry in kept.items():
        result = entry["result"]
        if isinstance(result, list):
            records = [(f"{stage} at {where(record)}", record) for record in result]
        elif stage == "model" and "error" not in result:
            records = [(f"model figures at {where(record)}", record) for record in result["figures"]]
            records += [(f"model {part} at {record['corner']}", record) for part in ("linearity", "trim")
                        for record in result[part]]
        else:
            records = [(stage, result)]
        found += [(where, record.get("sources"), record.get("design")) for where, record in records]
    return found


def stale(kept, current):
    """Records made on other sources than those in the work tree now, given as a digest for each set of sources."""
    return [f"{where} was made on sources {design or 'unknown'}, which now give {current.get(key, 'nothing')}"
            for where, key, design in designs(kept) if design is None or design != current.get(key)]


def commit_words():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode:
        return "outside a git work tree"
    patterns = sorted({pattern for key in SOURCES for pattern in DESIGN + SOURCES[key]})
    changed = subprocess.run(["git", "status", "--porcelain", "--", *patterns], cwd=ROOT, capture_output=True,
                             text=True)
    dirty = " with uncommitted changes to the sources that the records read" * bool(changed.stdout.strip())
    return f"commit {head.stdout.strip()}{dirty}"


def fmt(value, digits=4):
    return f"{value:.{digits}g}"


def views(records):
    found = sorted({record["view"] for record in records if "view" in record})
    return " or ".join(found) if found else "nothing, because no run gave figures"


def verdict(record, row):
    return record.get("verdicts", {}).get(row, "no verdict")


def noise_section(records, rows):
    noise, stretch = rows["noise"], rows["noise_stretch"]
    lines = ["## Noise over temperature", "",
             "Readout noise from the noise bench at each corner's process, supply and passives with the die "
             "temperature set by `--at temp`. ngspice has no periodic noise analysis, so each figure is an estimate "
             "from .noise in the integrating state, weighted by the 50 us window, plus the kT/C of the sampling "
             "switches. It is not a noise measurement of the clocked circuit. The specification's limit is "
             f"{limit_text(noise)} {noise['unit']} at 125 C and its stretch goal {limit_text(stretch)} "
             f"{stretch['unit']} at 27 C. signoff holds every run to both, and this table gives its verdicts.", "",
             f"Every run simulated {views(records)}.", "",
             "| corner | temperature (C) | readout_e (e- rms) | noise row | stretch row | run |",
             "|---|---|---|---|---|---|"]
    failures = []
    for record in records:
        temp = record["at"]["temp"]
        if "error" in record:
            lines.append(f"| {record['corner']} | {temp} | run failed | | | `{record['command']}` |")
            failures.append(f"noise at {record['corner']}, {temp} C: {record['error']}")
            continue
        lines.append(f"| {record['corner']} | {temp} | {fmt(record['figures']['readout_e'], 5)} | "
                     f"{verdict(record, 'noise')} | {verdict(record, 'noise_stretch')} | `{record['command']}` |")
        if not verdict(record, "noise").startswith("met"):
            failures.append(f"noise at {record['corner']}, {temp} C: {fmt(record['figures']['readout_e'], 5)} e-, "
                            f"row noise {verdict(record, 'noise')}")
    starts = sorted((*RECORDED_STARTS_HZ, START_HZ), reverse=True)
    lines += ["", f"The rows integrate .noise from {START_HZ:g} Hz. The same runs integrated from the other starts "
              f"give the figures below. The margin is that of the figure from {START_HZ:g} Hz against the row "
              "judged at its temperature, the noise row at 125 C and the stretch row at 27 C, negative where it "
              "misses.", "",
              "| corner | temperature (C) | " + " | ".join(f"from {start:g} Hz (e- rms)" for start in starts)
              + " | margin |",
              "|---|---|" + "---|" * (len(starts) + 1)]
    for record in records:
        temp = record["at"]["temp"]
        if temp not in START_TEMPERATURES or "error" in record:
            continue
        found = record["figures"]
        names = ["readout_e" if start == START_HZ else start_figure(start) for start in starts]
        if missing := [name for name in names if name not in found]:
            failures.append(f"noise at {record['corner']}, {temp} C: no {', '.join(missing)} in its record")
            continue
        values = [found[name] for name in names]
        row = noise if temp == 125 else stretch
        share = margin(found["readout_e"], row) / row["max"]
        lines.append(f"| {record['corner']} | {temp} | " + " | ".join(fmt(value, 5) for value in values)
                     + f" | {100 * share:.1f} % |")
    return lines, failures


def inl_section(records, rows):
    lines = ["## Linearity on transistors", "",
             "The inl bench at each corner: a warm-up and a dark line, then 10 pA and 0.5, 1, 2, 4, 6 and 8 nA from "
             "the bench source beside the nulled pair, trim code 16. Its points are the transistor points of the "
             f"transfer and INL plots. Every run simulated {views(records)}.", "",
             f"| corner | inl_pct (% FS) | row inl ({limit_text(rows['inl'])}) | run |",
             "|---|---|---|---|"]
    failures = []
    for record in records:
        if "error" in record:
            lines.append(f"| {record['corner']} | run failed | | `{record['command']}` |")
            failures.append(f"inl at {record['corner']}: {record['error']}")
            continue
        lines.append(f"| {record['corner']} | {fmt(record['figures']['inl_pct'])} | {verdict(record, 'inl')} | "
                     f"`{record['command']}` |")
        if not verdict(record, "inl").startswith("met"):
            failures.append(f"inl at {record['corner']}: row inl {verdict(record, 'inl')}")
    return lines, failures


def phases_section(records, rows):
    record = records[0]
    lines = ["## Phases over a line", ""]
    if "error" in record:
        return lines + [f"The run failed: {record['error']} (`{record['command']}`)."], \
            [f"phases at tt: {record['error']}"]
    row = rows["function_typical"]
    signal = record["figures"]["signal_v"]
    passed = margin(signal, row) >= 0
    return lines + [
        "The frame bench at tt, run from a copy of its deck that also saves and writes the five phases "
        f"(build/records/frame_phases.sp), view {record['view']}. Its 8 nA signal read {fmt(signal, 5)} V, which "
        f"{'meets' if passed else 'misses'} the function_typical row ({limit_text(row)} {row['unit']}). The run was "
        f"`{record['command']}`."], [] if passed else [f"phases at tt: signal {fmt(signal, 5)} V"]


def model_section(model, rows):
    lines = ["## Linearity on the model", ""]
    if "error" in model:
        lines += [f"Not run: {model['error']}.", "", "## Trim on the model", "", f"Not run: {model['error']}."]
        return lines, [f"model records: {model['error']}"]
    failures = [f"model figures at {where(record)}: {record['error']}"
                for record in model["figures"] if "error" in record]
    count = len(model["linearity"][0]["currents_na"])
    lines += [f"The model at each corner on that corner's block figures (model_figures bench at the corner's own "
              f"process, supply, temperature and passives), trim code 16, {count} currents from 10 pA to 8 nA "
              "(log-spaced to 1 nA, then linear). INL is the largest distance from the least-squares line in % of "
              f"the 0.3 V full scale (throic/inl.py). The specification's row holds the extracted core to "
              f"{limit_text(rows['inl'])} {rows['inl']['unit']}, and the model is held to the same limit here. Every "
              "figure in this section and the next comes from the model, rtl/throic_column_model.sv run in Icarus by "
              f"throic/model.py, on block figures whose runs simulated {views(model['figures'])}. The model's held "
              "output is linear in its input current, because its figures are taken at one operating point, so its "
              "INL shows only its arithmetic. The transistors' INL is the inl bench's above.", "",
              "| corner | INL (% FS) | slope (mV/nA) | limit | result | figures run |", "|---|---|---|---|---|---|"]
    for result in model["linearity"]:
        if "error" in result:
            lines.append(f"| {result['corner']} | failed | | | {result['error']} | `{result['figures_run']}` |")
            failures.append(f"model linearity at {result['corner']}: {result['error']}")
            continue
        lines.append(f"| {result['corner']} | {fmt(result['inl_pct'])} | {fmt(result['slope_mv_per_na'], 5)} | "
                     f"{limit_text(rows['inl'])} | {'pass' if result['passed'] else 'FAIL'} | "
                     f"`{result['figures_run']}` |")
        if not result["passed"]:
            failures.append(f"model linearity at {result['corner']}: {fmt(result['inl_pct'])} % FS")
    tz = rows["transimpedance"]
    lines += ["", "## Trim on the model", "",
              "At each process corner the block figures at 27 C and 1.2 V give the model's held outputs at "
              f"{TRIM_CURRENTS_NA[0]:g} and {TRIM_CURRENTS_NA[1]:g} nA at code 16, and throic/trim.py picks the "
              "code from their slope with the bank's capacitances read from the cbank netlist. The transimpedance "
              "after that trim is the slope of the model's held outputs at the same two currents at the trimmed "
              "code, on the block figures at each supply and temperature (VDET follows the supply). The "
              f"specification's limit is {limit_text(tz)} {tz['unit']} (37.5 mV/nA within 1.5 %). The trim takes "
              "the figures of each corner's 1.2 V, 27 C run in the second table.", "",
              "| corner | slope at code 16 (mV/nA) | code | expected after trim (mV/nA) |", "|---|---|---|---|"]
    for result in model["trim"]:
        if "code" not in result:
            lines.append(f"| {result['corner']} | failed: {result['error']} | | |")
            failures.append(f"model trim at {result['corner']}: {result['error']}")
            continue
        lines.append(f"| {result['corner']} | {fmt(result['trim_slope_mv_per_na'], 5)} | {result['code']} | "
                     f"{fmt(result['expected_mv_per_na'], 5)} |")
    lines += ["", "| corner | VDD (V) | temperature (C) | transimpedance (mV/nA) | result | figures run |",
              "|---|---|---|---|---|---|"]
    for result in model["trim"]:
        for point in result["points"]:
            if "error" in point:
                lines.append(f"| {result['corner']} | {point['vdd']:g} | {point['temp']} | failed | {point['error']} | "
                             f"`{point['figures_run']}` |")
                failures.append(f"model transimpedance at {result['corner']}, {point['vdd']:g} V, {point['temp']} C: "
                                f"{point['error']}")
                continue
            lines.append(f"| {result['corner']} | {point['vdd']:g} | {point['temp']} | "
                         f"{fmt(point['tz_mv_per_na'], 5)} | "
                         f"{'pass' if point['passed'] else 'FAIL'} | `{point['figures_run']}` |")
            if not point["passed"]:
                failures.append(f"model transimpedance at {result['corner']}, {point['vdd']:g} V, {point['temp']} C: "
                                f"{fmt(point['tz_mv_per_na'], 5)} mV/nA")
    return lines, failures


def mim_section(mim):
    lines = ["## MIM and drawn area of one column", ""]
    if "error" in mim:
        return lines + [f"Not computed: {mim['error']}."], [f"MIM area: {mim['error']}"]
    lines += ["The MIM area of each block is the merged area of the MIM layer (36/0) in its drawn layout, or the sum "
              "of w x l x m of its cap_cmim devices where the block is a schematic. The drawn area is the bounding "
              "box of the block's top cell, as signoff's CELL.area_um2 measures it. The kit recommends at most "
              f"{RECOMMENDED_MIM_UM2:,.0f} um2 of MIM a chip (SG13G2 Layout Rules, section 6.11 MIM, rule MIM.gR).",
              "", "| block | MIM (um2) | drawn area (um2) | source |", "|---|---|---|---|"]
    lines += [f"| {block['block']} | {block['um2']:,.0f} | "
              + (f"{block['area_um2']:,.0f}" if "area_um2" in block else "not drawn") + f" | {block['source']} |"
              for block in mim["blocks"]]
    lines += [f"| column | {mim['column_um2']:,.0f} | | sum |", "",
              f"The recommended total allows {mim['columns']} columns."]
    return lines, []


def start_section(records):
    row = project_rows().get("column_start")
    lines = ["## Start-up at 4.5 sigma", ""]
    if row is None:
        return lines + ["Not judged: the configuration has no row column_start."], ["start: no row column_start"]
    sigmas = {record["figures"]["shift_sigmas"] for record in records if "figures" in record}
    lines += ["The whole column with its sequencer on the 1 ms supply ramp at -40 C (start_shifted bench), its "
              f"reference and start-up leg with every device moved by {' or '.join(f'{value:g}' for value in sigmas) or 'the set'} "
              "sigma of the kit's mismatch in the direction that weakens the start-up leg or the core's gain around "
              "its loop. The directions are argued in the note on the start-up record. The loads on PB and NB are "
              "the column's own. The bench breaks the reference's loop at the gate of Mratio in the same column, "
              "sweeps it at DC and counts the operating points, and the reference has started when NB at the end of "
              "the ramp sits at the highest of them. The held-line error is judged against the row column_start "
              f"({limit_text(row)} {row['unit']}). Every run simulated {views(records)}.", "",
              "| corner | operating points | intended NB (mV) | NB after the ramp (mV) | unit current after the ramp "
              "(nA) | started | start_mv (mV) | row column_start | run |",
              "|---|---|---|---|---|---|---|---|---|"]
    failures = []
    for record in records:
        if "error" in record:
            lines.append(f"| {record['corner']} | | | | | run failed | | | `{record['command']}` |")
            failures.append(f"start at {where(record)}: {record['error']}")
            continue
        found = record["figures"]
        error = found["start_mv"]
        met = margin(error, row) >= 0
        lines.append(f"| {record['corner']} | {found['reference_points']:g} | {1000 * found['intended_nb_v']:.1f} | "
                     f"{1000 * found['nb_ramp_v']:.1f} | {fmt(found['unit_ramp_na'], 4)} | yes | {fmt(error, 3)} | "
                     f"{'met' if met else 'missed'} | `{record['command']}` |")
        if not met:
            failures.append(f"start at {where(record)}: start_mv {fmt(error, 3)} mV, row column_start missed")
    return lines, failures


def report(kept, rows):
    lines = ["Generated by `make records` with tools/records.py from the runs in build/records. Do not edit.", "",
             "# Records", "",
             "Records are runs too long for CI. Each table names the command that made its figures, the corner and "
             "conditions, and the view that was simulated: the model, a schematic, or the drawn core (op-amp, bank, "
             "clamp capacitor and switches) extracted with the other blocks as schematics. Every figure is given "
             "with its result against the specification's limit, misses included.", ""]
    sections = {"noise": lambda result: noise_section(result, rows), "inl": lambda result: inl_section(result, rows),
                "phases": lambda result: phases_section(result, rows), "model": lambda result: model_section(result, rows), "mim": mim_section,
                "start": start_section}
    failures = []
    for stage in STAGES:
        if stage not in kept:
            continue
        more, missed = sections[stage](kept[stage]["result"])
        more.insert(2, f"Run on {kept[stage]['date']}.")
        more.insert(3, "")
        lines += more + [""]
        failures += missed
    missing = [stage for stage in STAGES if stage not in kept]
    if missing:
        failures.append(f"no records of {', '.join(missing)}")
    current = {key: design_fingerprint(key) for key in SOURCES}
    failures += stale(kept, current)
    lines[6:6] = [f"The records were written from the work tree at {commit_words()}. Each record keeps a digest of "
                  "the design's sources and of its own bench's, and one made on other sources than the work tree's "
                  "is listed as a failure at the end.", ""]
    lines += ["## Missed limits and failed runs", ""]
    lines += [f"- {failure}" for failure in failures] or ["None. A missed stretch goal stands only in its table."]
    return "\n".join(lines) + "\n", failures


def main():
    parser = argparse.ArgumentParser(description="records too long for CI, and doc/records.md")
    parser.add_argument("--jobs", type=int, default=2, help="signoff runs at once")
    parser.add_argument("--only", default=",".join(STAGES), help=f"stages, with commas: {', '.join(STAGES)}")
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "doc/records.md")
    args = parser.parse_args()
    stages = args.only.split(",")
    if unknown := [stage for stage in stages if stage not in STAGES]:
        sys.exit(f"records: no stage {', '.join(unknown)}")
    if args.jobs < 1:
        sys.exit("records: --jobs must be at least 1")

    RUNS.mkdir(parents=True, exist_ok=True)
    results = run_stages(stages, args.jobs)
    today = datetime.date.today().isoformat()
    for stage, result in results.items():
        (RUNS / f"{stage}.json").write_text(json.dumps({"date": today, "result": result}, indent=1))

    # the document holds every stage that has records, also those of earlier runs of other stages
    kept = {}
    for stage in STAGES:
        path = RUNS / f"{stage}.json"
        if path.exists():
            kept[stage] = json.loads(path.read_text())
    text, failures = report(kept, limit_rows())
    args.output.write_text(text)
    for failure in failures:
        print(f"records: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
