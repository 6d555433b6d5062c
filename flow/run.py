import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from sequencer import BenchError, reset_test

DESIGN = "throic_seq"
PLATFORM = "ihp-sg13g2"
FLOW_FILES = ["config.mk", "throic_seq.sdc", "make_tracks.tcl", "fastroute.tcl", "slack.tcl"]
RTL = ROOT / "rtl" / "throic_seq.sv"
# the platform's SLOW_LIB_FILES and FAST_LIB_FILES, which the flow repaired against
CORNER_LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
SESSION_FIGURES = ["setup_ns", "hold_ns", "late_derated_ns", "early_derated_ns", "late_plain_ns", "early_plain_ns"]
ROUTE_KEY = "detailedroute__route__drc_errors"
AREA_KEY = "finish__design__instance__area__stdcell"
CELLS_KEY = "finish__design__instance__count__stdcell"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def metric(text, key, source):
    try:
        pairs = json.loads(text, object_pairs_hook=lambda pairs: pairs)
    except json.JSONDecodeError as error:
        raise FlowError(f"{source} is not JSON ({error.msg})") from None
    # the flow's reports repeat some keys, so a key that disagrees with itself fails
    values = [value for name, value in pairs if name == key] if isinstance(pairs, list) else []
    if not values:
        raise FlowError(f"{source} has no {key}")
    if any(value != values[0] for value in values):
        raise FlowError(f"{source} gives {key} {len(values)} different values")
    value = values[0]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise FlowError(f"{source} gives {key} as {value!r}")
    return value


def route_violations(text):
    value = metric(text, ROUTE_KEY, "5_2_route.json")
    if value != int(value):
        raise FlowError(f"5_2_route.json gives {ROUTE_KEY} as {value!r}")
    return int(value)


def session_figures(text, corner):
    found = {}
    for line in text.splitlines():
        if line.startswith("Error"):
            raise FlowError(f"OpenSTA at {corner}: {line.strip()}")
        match = re.fullmatch(r"(\w+) = (.*)", line.strip())
        if not match or match[1] not in SESSION_FIGURES:
            continue
        name, value = match[1], match[2].strip()
        if name in found:
            raise FlowError(f"OpenSTA at {corner} printed {name} twice")
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise FlowError(f"OpenSTA at {corner} printed {name} as {value!r}")
        found[name] = float(value)
    missing = [name for name in SESSION_FIGURES if name not in found]
    if missing:
        raise FlowError(f"OpenSTA at {corner} printed no {', '.join(missing)}")
    return found


def unannotated(text, corner):
    drivers = 0
    for kind in ["unannotated", "partially unannotated"]:
        match = re.search(rf"^Found (\d+) {kind} drivers", text, re.MULTILINE)
        if not match:
            raise FlowError(f"OpenSTA at {corner} printed no count of {kind} drivers")
        drivers += int(match[1])
    return drivers


def worst_slack_ns(figures):
    return min(figures["setup_ns"], figures["hold_ns"])


def derate_pct(figures):
    for name in SESSION_FIGURES[2:]:
        if figures[name] <= 0:
            raise FlowError(f"arrival {name} is {figures[name]}, not a delay")
    late = 100 * (figures["late_derated_ns"] / figures["late_plain_ns"] - 1)
    early = 100 * (1 - figures["early_derated_ns"] / figures["early_plain_ns"])
    return min(late, early)


def derate_figure(sessions):
    # OpenSTA sums delays in single precision, which leaves each ratio about 1e-7 off (5 % reads
    # 4.99999), so the derate is given to 0.001 %
    return round(min(derate_pct(figures) for figures in sessions.values()), 3)


def flow_folder():
    if not os.environ.get("SIGNOFF_DIR"):
        raise FlowError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    if folder.is_relative_to(ROOT) and not folder.is_relative_to(ROOT / "build"):
        raise FlowError(f"{folder} is in the source tree, outside build/")
    return folder


def run_flow(folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the stock flow")
    if folder.exists():
        shutil.rmtree(folder)
    design = folder / "design"
    design.mkdir(parents=True)
    for name in FLOW_FILES:
        shutil.copy(ROOT / "flow" / name, design / name)
    shutil.copy(RTL, design / RTL.name)
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={design}/config.mk", f"WORK_HOME={folder}",
               "NUM_CORES=2", "finish"]
    with open(folder / "flow.log", "w") as log:
        done = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        raise FlowError(f"the flow stopped with exit status {done.returncode}, see {folder / 'flow.log'}")
    return design


def read_path(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path


def read_file(path):
    return read_path(path).read_text()


def results_folder(folder):
    return folder / "results" / PLATFORM / DESIGN / "base"


def corner_session(folder, design, corner):
    results = results_folder(folder)
    environment = dict(os.environ)
    environment.update(
        SEQUENCER_LIBERTY=f"{os.environ['FLOW_HOME']}/platforms/{PLATFORM}/lib/{CORNER_LIBERTY[corner]}",
        SEQUENCER_NETLIST=str(results / "6_final.v"),
        SEQUENCER_SPEF=str(results / "6_final.spef"),
        SEQUENCER_SDC=str(design / "throic_seq.sdc"),
    )
    for name in ["SEQUENCER_LIBERTY", "SEQUENCER_NETLIST", "SEQUENCER_SPEF", "SEQUENCER_SDC"]:
        read_file(Path(environment[name]))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(design / "slack.tcl")], cwd=folder,
                          env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"sta_{corner}.log").write_text(log)
    if done.returncode:
        raise FlowError(f"OpenSTA at {corner} stopped with exit status {done.returncode}")
    if unannotated(log, corner):
        raise FlowError(f"OpenSTA at {corner} found drivers without parasitics")
    return session_figures(log, corner)


def main():
    folder = flow_folder()
    design = run_flow(folder)
    logs = folder / "logs" / PLATFORM / DESIGN / "base"
    violations = route_violations(read_file(logs / "5_2_route.json"))
    final = read_file(logs / "6_report.json")
    area = metric(final, AREA_KEY, "6_report.json")
    cells = metric(final, CELLS_KEY, "6_report.json")
    figures = {corner: corner_session(folder, design, corner) for corner in CORNER_LIBERTY}
    results = results_folder(folder)
    cell_models = Path(os.environ["FLOW_HOME"], "platforms", PLATFORM, "verilog", "sg13g2_stdcell.v")
    gate_unknown = reset_test(folder, "gate reset", [read_path(results / "6_final.v"), read_path(cell_models)])
    print(f"route_violations = {violations}")
    # general format, so that a slack of a few femtoseconds below zero does not print as -0.0000
    print(f"slack_slow_ns = {worst_slack_ns(figures['slow']):.6g}")
    print(f"slack_fast_ns = {worst_slack_ns(figures['fast']):.6g}")
    print(f"derate_pct = {derate_figure(figures):.3f}")
    print(f"area_um2 = {area:.1f}")
    print(f"cells = {int(cells)}")
    print(f"gate_unknown_outputs = {gate_unknown}")
    if gate_unknown:
        raise FlowError(f"the routed netlist left {gate_unknown} outputs unknown after reset")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, BenchError) as error:
        sys.exit(f"flow: {error}")
