#!/usr/bin/env python3
import argparse
import concurrent.futures
import fnmatch
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from block_table import read_run
from throic import MeasurementError

# the crossings of the specification's ranges that its three corners leave out
CASES = [
    ("ss_1v08_cold", {"process": "ss", "vdd": 1.08, "temp": -40},
     "slow transistors at 1.08 V and -40 C with typical passives"),
    ("ff_1v08_hot", {"process": "ff", "vdd": 1.08, "temp": 125},
     "fast transistors at 1.08 V and 125 C"),
    ("ff_wcs", {"process": "ff", "vdd": 1.32, "temp": 125, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
     "fast transistors at 1.32 V and 125 C with worst-case resistors and capacitors"),
    ("ss_bcs", {"process": "ss", "vdd": 1.08, "temp": -40, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
     "slow transistors at 1.08 V and -40 C with best-case resistors and capacitors"),
]

# each block's shortest bench and the bounds it is held to (figure pattern, least, most, source)
CHECKS = [
    ("ref", "startup", [("iref_ratio", 0.9, 1.1, "row startup")]),
    ("inj", "inj_rout", [("rout_mi*", 250, None, "Architecture, summing node"),
                         ("rout_ms*", 250, None, "Architecture, summing node")]),
    ("opamp", "opamp_ac", [("a0_db", 70, None, "Architecture, Budgets"),
                           ("ugf_hz", 1e6, 2e6, "Architecture, Budgets"),
                           ("pm_int_deg", 50, None, "row phase_margin"),
                           ("pm_clamp_deg", 50, None, "row phase_margin_clamp")]),
    ("cbank", "cbank_codes", [("step_min_pct", 0.5, None, "monotonic codes near 1 % a step"),
                              ("step_max_pct", None, 1.5, "monotonic codes near 1 % a step")]),
    ("switches", "switches_ron", [("ron_rst_kohm", None, 50, "reset settling, switches design")]),
    ("shf", "shf_track", [("settle_1us_abs_mv", None, 0.4, "0.1 % of full scale 1 us after the hold")]),
    ("cclamp and column", "frame", [("signal_v", 0.252, 0.348, "row function_corners")]),
]

COLUMN_BENCHES = {"frame"}

FIGURE = re.compile(r"([A-Za-z_]\w*)=([-+0-9.eE]+|nan|inf)")


def configuration(path):
    """A configuration of the crossing cases with the column's library, options and benches."""
    main = tomllib.loads((ROOT / "signoff/throic.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff/throic.limits.toml").read_text())
    typical = next(corner for corner in limits["corner"] if corner["name"] == "tt")
    benches = {check[1] for check in CHECKS}
    lines = ['kind = "analog"', f'kit = "{limits["kit"]}"', ""]
    for name, values in [("tt", typical)] + [(name, values) for name, values, _ in CASES]:
        lines += ["[[corner]]", f'name = "{name}"']
        for key in ("process", "vdd", "temp", "res", "cap", "hbt"):
            if key in values:
                value = values[key]
                lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}")
        lines += [f"params = {{vdet = {values['vdd']}}}", ""]
    library = main["library"]
    lines += ["[library]", "cells = [" + ", ".join(f'"{cell}"' for cell in library["cells"]) + "]",
              f'schematic = "{library["schematic"]}"']
    if "layout" in library:
        lines.append(f'layout = "{library["layout"]}"')
    for cell in main.get("cell", []):
        lines += ["", "[[cell]]"] + [f'{key} = "{value}"' for key, value in cell.items()]
    lines += ["", "[spice]", f'options = "{main["spice"]["options"]}"',
              "osdi = [" + ", ".join(f'"{item}"' for item in main["spice"]["osdi"]) + "]", ""]
    for bench in main["bench"]:
        if bench["name"] in benches:
            lines.append("[[bench]]")
            for key, value in bench.items():
                lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}")
            lines.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def parse(text, bench, case):
    """Figures of the line that signoff sim prints for one run."""
    line = next((line for line in text.splitlines() if line.startswith(f"{bench} {case}:")), None)
    if line is None:
        raise MeasurementError(f"{bench} at {case}: no figures printed")
    said = line.partition(":")[2]
    if "; see " in said:
        raise MeasurementError(f"{bench} at {case}: {said.strip()}")
    found = {name: float(value) for name, value in FIGURE.findall(said)}
    if not found:
        raise MeasurementError(f"{bench} at {case}: no figures in {said.strip()!r}")
    return found


def derived(bench, found):
    """Figures that the bounds need and the bench does not print itself."""
    found = dict(found)
    if bench == "cbank_codes":
        codes = [found.get(f"c_fF_{code}") for code in range(32)]
        if None in codes:
            raise MeasurementError("cbank_codes: not every code printed")
        steps = [100 * (after - before) / codes[16] for before, after in zip(codes, codes[1:])]
        found.setdefault("step_min_pct", min(steps))
        found.setdefault("step_max_pct", max(steps))
    if bench == "shf_track":
        if "settle_1us_mv" not in found:
            raise MeasurementError("shf_track: settle_1us_mv not printed")
        found["settle_1us_abs_mv"] = abs(found["settle_1us_mv"])
    return found


def judge(found, pattern, least, most):
    """Worst value of the figures that match the pattern, and whether it holds."""
    names = [name for name in found if fnmatch.fnmatchcase(name, pattern)]
    if not names:
        return None, False
    values = [found[name] for name in names]
    if least is not None and most is None:
        worst = min(values)
    elif most is not None and least is None:
        worst = max(values)
    else:
        worst = max(values, key=lambda value: max(least - value, value - most))
    holds = (least is None or worst >= least) and (most is None or worst <= most)
    return worst, holds


def run(config, folder, bench, case):
    """One bench at one case. Block benches read device parameters by instance name, which only the schematic has,
    so they run on the schematics as `make blocks` does, and the column's frame bench on the drawn core."""
    out = folder / bench / case
    command = ["signoff", "sim", str(config), bench, "--corner", case, "--out", str(out), "-j", "1"]
    if bench not in COLUMN_BENCHES:
        command.append("--schematic")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / bench).mkdir(parents=True, exist_ok=True)
    (folder / bench / f"{case}.log").write_text(done.stdout + done.stderr)
    (folder / bench / f"{case}.status").write_text(f"{done.returncode}\n")
    try:
        parse(done.stdout + done.stderr, bench, case)
        # the printed line is cut short, so the figures come from the run's log
        found, _, message = read_run(folder / bench, bench, case)
        if message:
            raise MeasurementError(f"{bench} at {case}: {message}")
        return derived(bench, found), None
    except MeasurementError as error:
        return None, str(error)


def limit(least, most):
    if least is not None and most is not None:
        return f"{least:g} to {most:g}"
    return f"at least {least:g}" if least is not None else f"at most {most:g}"


def report(results, folder):
    lines = [
        "Generated by `make crossings` with tools/crossings.py from the runs in "
        f"{folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder}. Do not edit.",
        "",
        "# Crossings",
        "",
        "Each block's shortest bench runs once through `signoff sim` at each crossing of the specification's ranges "
        "that its three corners leave out. The block benches run on the schematics, as in doc/blocks.md, and the "
        "frame bench on the column with its drawn blocks extracted. "
        "A cell gives the worst value of the figures that match and whether it holds its bound.",
        "",
        "| case | conditions |",
        "|---|---|",
        *(f"| {name} | {words} |" for name, _, words in CASES),
        "",
        "| block | bench | figure | bound | source | " + " | ".join(name for name, _, _ in CASES) + " |",
        "|---|---|---|---|---|" + "---|" * len(CASES),
    ]
    failures = []
    for block, bench, bounds in CHECKS:
        for pattern, least, most, source in bounds:
            cells = []
            for case, _, _ in CASES:
                found, problem = results[bench, case]
                if problem:
                    cells.append("run failed")
                    failures.append(f"{bench} at {case}: {problem}")
                    continue
                worst, holds = judge(found, pattern, least, most)
                if worst is None:
                    cells.append("not printed")
                    failures.append(f"{bench} at {case}: {pattern} not printed")
                    continue
                cells.append(f"{worst:.4g} {'pass' if holds else 'FAIL'}")
                if not holds:
                    failures.append(f"{bench} at {case}: {pattern} {worst:.4g} against {limit(least, most)}")
            lines.append(f"| {block} | {bench} | {pattern} | {limit(least, most)} | {source} | " + " | ".join(cells) + " |")
    lines += ["", "## Misses", ""]
    lines += [f"- {failure}" for failure in dict.fromkeys(failures)] or ["None."]
    return "\n".join(lines) + "\n", failures


def main():
    parser = argparse.ArgumentParser(description="each block's shortest bench at the crossings of the ranges")
    parser.add_argument("folder", type=pathlib.Path, help="run folder")
    parser.add_argument("output", type=pathlib.Path, help="the table to write")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()

    folder = args.folder.resolve()
    config = folder / "crossings.toml"
    configuration(config)
    jobs = [(bench, case) for _, bench, _ in CHECKS for case, _, _ in CASES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip(jobs, pool.map(lambda job: run(config, folder, *job), jobs)))
    text, failures = report(results, folder)
    args.output.write_text(text)
    for failure in failures:
        print(f"crossings: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
