import os
import pathlib
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from throic import MeasurementError
from throic.transimpedance import failures, figures


LEAVES = ["ref", "inj", "opamp", "cbank", "cclamp", "switches", "shf"]

SEARCH_FIGURES = ["vgi_pin", "vgs_pin", "active_drop", "blind_drop", "residual", "s_null"]
SEARCH_SAVES = ["v(vgi)", "v(vgs)", "v(bola)", "v(vdet)", "v(bols)", "v(xcol.s)", "v(xcol.out)", "v(vs)",
                "i(vs_source)", "i(vcal)", "i(vbench)"]


# the bench source at S, idle, for runs without a signal there: the servo reads its current
IDLE_BENCH = ["vbench xcol.s bench 0", "ibench bench vs 0", "rbench bench vs 1g", "cbench bench vs 20f"]
IDLE_SOURCES = ["rcal_idle cal_source vs_source 10k", *IDLE_BENCH]


def search_control(line):
    """Control lines that print the pins, the pair and the dark current left at S at the end of a line's null.

    The dark current is read from the slope of the charge on Cint (OUT less S) over the last 4 us of the null
    window, less the calibration sink and the bench source, as the servo reads it.
    """
    lines = [
        "* pins, pair and dark current at the end of the null window",
        f"let settle = first + {line} * line + null_to",
        "let slope_from = settle - 4u",
        "let blind = v(vdet) - v(bols)",
        "let s_error = v(xcol.s) - v(vs)",
        "meas tran vgi_pin find v(vgi) at=$&settle",
        "meas tran vgs_pin find v(vgs) at=$&settle",
        "meas tran active_drop find v(bola) at=$&settle",
        "meas tran blind_drop find blind at=$&settle",
        "let charge_level = v(xcol.out) - v(xcol.s)",
        "meas tran null_out_early find charge_level at=$&slope_from",
        "meas tran null_out_late find charge_level at=$&settle",
        "meas tran null_cal avg i(vcal) from=$&slope_from to=$&settle",
        "meas tran null_bench avg i(vbench) from=$&slope_from to=$&settle",
        "let residual = null_cal + null_bench - cint_nominal * (null_out_late - null_out_early) / 4u",
        "meas tran s_null find s_error at=$&settle",
        *(f"print {name}" for name in SEARCH_FIGURES),
    ]
    return "\n" + "\n".join(lines) + "\n"


def leaf_includes(netlist):
    """Schematics of the leaf blocks that signoff's netlist does not supply in the configuration's view."""
    text = pathlib.Path(netlist).read_text().lower()
    supplied = {line.split()[1] for line in text.splitlines() if line.startswith(".subckt") and len(line.split()) > 1}
    return [f".include {ROOT}/build/netlist/{leaf}.spice" for leaf in LEAVES if leaf not in supplied]


def deck(title, conditions, code, pins, sources, stop, saves, control, parameters=(), pair="pair.sp",
         search_end="{first + line}"):
    """A whole-column deck with the co-simulated sequencer under signoff's header and netlist."""
    lines = [
        f"throic {title}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        *conditions,
        f".include {os.environ['SIGNOFF_NETLIST']}",
        *leaf_includes(os.environ["SIGNOFF_NETLIST"]),
        f".include {ROOT}/spice/throic_column.sp",
        f".include {ROOT}/build/seq/sequencer.sp",
        f".include {ROOT}/benches/parts/timing.sp",
        f".param code={code} hold=0 quiet=1 vgi_start={pins[0]:.6f} vgs_start={pins[1]:.6f}",
        *parameters,
        f".param search_end={search_end}",
        ".csparam half={vdd / 2}",
        f".include {ROOT}/benches/parts/pins.sp",
        f".include {ROOT}/benches/parts/column_bench.sp",
        f".include {ROOT}/benches/parts/{pair}",
        *sources,
        "",
        f".tran 20n {stop} 0 20n",
        f".save {' '.join(saves)}",
        "",
        ".control",
        "run",
        control,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def simulate(name, text, names, bench):
    """Run one deck in its own folder and ngspice process; its transient is the process's first analysis."""
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{bench}: {name} took {cpu:.1f} s of CPU", file=sys.stderr)
    if done.returncode or failures(log):
        problem = (failures(log) or [f"ngspice exited with {done.returncode}"])[0]
        raise MeasurementError(f"{name}: {problem}; see {folder}/run.log")
    try:
        return figures(log, names)
    except MeasurementError as error:
        raise MeasurementError(f"{name}: {error}; see {folder}/run.log") from None


def print_pair(found):
    """The pins that a search found and the pair's bias at the end of its window."""
    print(f"vgi_v = {found['vgi_pin']:.6g}")
    print(f"vgs_v = {found['vgs_pin']:.6g}")
    print(f"active_bolometer_mv = {1000 * found['active_drop']:.5g}")
    print(f"blind_bolometer_mv = {1000 * found['blind_drop']:.5g}")
    print(f"null_residual_pa = {1e12 * found['residual']:.4g}")


def check(name, faults):
    if faults:
        raise MeasurementError(f"{name}: " + "; ".join(faults))


def environment(bench):
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        sys.exit(f"{bench}: {', '.join(missing)} not set; the bench runs under signoff")
