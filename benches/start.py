import os
import pathlib
import re
import sys

from column_runs import (IDLE_SOURCES, ROOT, SEARCH_FIGURES, SEARCH_SAVES, check, deck, environment, leaf_includes,
                         print_pair, search_control, simulate)
from throic import MeasurementError
from throic.start import crossings, first_line, point_faults, start_error_mv
from throic.series import read_columns
from throic.timing import line_timing
from throic.transimpedance import bias_faults, out_faults, reach_faults

CODE = 16
SIGNAL_A = 8e-9
RAMP_S = 1e-3
START_PINS = (0.4, 0.75)
CONDITIONS = [".param vdet={vdd}"]
SEARCH_CONTROL = search_control(0)

# d_cosim runs Icarus only on accepted analog steps, so its delay must be at least the largest step. A delay of
# one clock period (100 ns) or more drops phase edges, and at 200 ns a whole SH pulse was lost within three lines.
COSIM_DELAY_S = 90e-9

# Lines read after the ramp. The spare dark line puts a dark line before each read dark line, so that the
# comparison carries no line-to-line memory. The signal lines follow dark lines in both pairs.
LINES = ("first_dark", "first_signal", "spare", "settled_dark", "settled_signal")
SIGNAL_LINES = ("first_signal", "settled_signal")
# the bench current steps this far into the reset of a signal line, and off as far into the next
SIGNAL_DELAY_S = 5e-6

# reference devices whose draws show that the three decks of a sample simulate the same mismatch
DRAWS = {"draw_ratio": "@n.xcol.xcore.xref.xmratio.nsg13_lv_nmos[delvto]",
         "draw_diode": "@n.xcol.xcore.xref.xmnb_diode.nsg13_lv_nmos[delvto]",
         "draw_mirror": "@n.xcol.xcore.xref.xmnb_mirror.nsg13_lv_pmos[delvto]"}
UNIT = "@n.xcol.xcore.xref.xmpb_diode.nsg13_lv_pmos[ids]"
INJECT = "@n.xcol.xcore.xref.xminject.nsg13_lv_nmos[ids]"
CUT_DEVICE = "xmratio"
CUT_SWEEP = (0, 0.6, 1e-3)

COLUMN = """throic start-up bench, {title}
.include {header}
.param vdet={{vdd}}
.include {netlist}
{leaves}
.include {root}/spice/throic_column.sp
.include {sequencer}
.include {root}/benches/parts/timing.sp
.param code={code} hold=0 quiet=1 vgi_pin={vgi:.6f} vgs_pin={vgs:.6f}
.csparam half={{vdd / 2}}

* supplies and the camera's pins on one ramp, so that no pin stands above VDD
{ramp}
bsupply vdd_source 0 v={{vdd}} * v(ramp)
rsupply vdd_source vdd 2
csupply vdd 0 100p
blogic vddd_source 0 v={{vdd}} * v(ramp)
rlogic vddd_source vddd 2
clogic vddd 0 100p
bvs vs_source 0 v=0.60 * v(ramp)
rs vs_source vs 1k
cs vs 0 10p
bref vref_source 0 v=0.40 * v(ramp)
rref vref_source vref 1k
cref vref 0 10p
brst vrst_source 0 v=0.18 * v(ramp)
rrst vrst_source vrst 1k
crst vrst 0 10p
bgi vgi_source 0 v={{vgi_pin}} * v(ramp)
rgi vgi_source vgi 10k
cgi vgi 0 10p
bgs vgs_source 0 v={{vgs_pin}} * v(ramp)
rgs vgs_source vgs 10k
cgs vgs 0 10p
btrim4 trim4_source 0 v={{vdd * (floor(code / 16) - 2 * floor(code / 32))}} * v(ramp)
btrim3 trim3_source 0 v={{vdd * (floor(code / 8) - 2 * floor(code / 16))}} * v(ramp)
btrim2 trim2_source 0 v={{vdd * (floor(code / 4) - 2 * floor(code / 8))}} * v(ramp)
btrim1 trim1_source 0 v={{vdd * (floor(code / 2) - 2 * floor(code / 4))}} * v(ramp)
btrim0 trim0_source 0 v={{vdd * (code - 2 * floor(code / 2))}} * v(ramp)
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k
ccal cal 0 2p
rcal_idle cal vs_source 10k

* bolometer pair on the detector supply, which follows the same ramp
.model pair_model bolometer_pair hold_r0={{hold}} noiseless={{quiet}}
bdetector vdet_source 0 v={{vdet}} * v(ramp)
rdetector vdet_source vdet 2
npair vdet bols bola active_return row pair_model
vactive active_return 0 0

* shared phases and the column
xsequencer vddd 0 rst rstd clamp intg sh row sequencer
xcol vdd 0 vdet vs vref vrst vgi vgs bola bols cal rst rstd clamp intg sh trim4 trim3 trim2 trim1 trim0 aout throic_column
cadc aout 0 0.5p

* bench current out of S in the signal lines, returned to VS
vbench xcol.s bench 0
ibench bench vs {bench}
rbench bench vs 1g
cbench bench vs 20f

{analysis}
.end
"""

RAMP_ANALYSIS = """.tran {step} {stop} 0 {step}
.save v(aout) v(sh) v(clamp) v(xcol.out) v(xcol.pb) v(xcol.nb) v(vdd) i(vbench) @cbench[i] {unit} {inject}

.control
run
{measures}
.endc"""

LOOP_ANALYSIS = """.control
op
{draws}
dc v.xcol.xcore.xref.vcut {start} {stop} {step}
wrdata loop.txt v(xcol.nb)
.endc"""


def sequencer_copy(folder):
    """The sequencer as built, with the d_cosim delay that this bench's step needs."""
    path = ROOT / "build/seq/sequencer.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    text, count = re.subn(r"(\bd_cosim\b.*\bdelay=)\S+", rf"\g<1>{COSIM_DELAY_S:g}", text)
    if count != 1:
        raise MeasurementError(f"{path}: {count} d_cosim delays, one expected")
    copy = pathlib.Path(folder) / "sequencer.sp"
    copy.write_text(text)
    return copy


def cut_netlist(netlist, folder):
    """The netlist with the reference's loop broken at the gate of Mratio, driven from a source vcut."""
    lines = pathlib.Path(netlist).read_text().splitlines()
    inside = False
    cut = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if fields[:2] and fields[0].lower() == ".subckt" and fields[1].lower() == "ref":
            inside = True
        elif inside and fields and fields[0].lower() == ".ends":
            lines[index] = "vcut cut VSS 0\n" + line
            inside = False
        elif inside and fields and fields[0].lower() == CUT_DEVICE:
            fields[2] = "cut"
            lines[index] = " ".join(fields)
            cut += 1
    if cut != 1:
        raise MeasurementError(f"{netlist}: {cut} devices {CUT_DEVICE} in the reference, one expected")
    path = pathlib.Path(folder) / "cut_netlist.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def column_deck(title, netlist, sequencer, pins, ramp, bench, analysis):
    return COLUMN.format(title=title, header=os.environ["SIGNOFF_HEADER"], netlist=netlist,
                         leaves="\n".join(leaf_includes(netlist)), root=ROOT, sequencer=sequencer, code=CODE,
                         vgi=pins[0], vgs=pins[1], ramp=ramp, bench=bench, analysis=analysis)


def schedule():
    """Line timing, the number of each line to read, and the run's stop time."""
    timing = line_timing()
    first = first_line(RAMP_S, timing["first"], timing["line"])
    lines = {name: first + index for index, name in enumerate(LINES)}
    stop = timing["first"] + lines[LINES[-1]] * timing["line"] + timing["read"] + COSIM_DELAY_S + 1e-6
    return timing, lines, stop


def bench_source(timing, lines):
    """Bench current on from a signal line's reset to the next line's reset."""
    points = ["0 0"]
    for name in SIGNAL_LINES:
        begin = timing["first"] + (lines[name] - 1) * timing["line"] + SIGNAL_DELAY_S
        end = begin + timing["line"]
        points += [f"{begin:.9g} 0", f"{begin + 100e-9:.9g} {SIGNAL_A:g}", f"{end:.9g} {SIGNAL_A:g}",
                   f"{end + 100e-9:.9g} 0"]
    return f"pwl({' '.join(points)})"


def ramp_measures(timing, lines, stop):
    """Held output of each line read 2 us after the hold that ends it, found from SH itself after the ramp."""
    # the phase edges kick PB and NB, so the reference is read again at the same phase of a later line
    later = RAMP_S + len(LINES) * timing["line"]
    if later >= stop:
        raise MeasurementError("the run ends before the reference is read again")
    text = [f"meas tran pb_ramp find v(xcol.pb) at={RAMP_S:g}",
            f"meas tran nb_ramp find v(xcol.nb) at={RAMP_S:g}",
            f"meas tran unit_ramp find {UNIT} at={RAMP_S:g}",
            f"meas tran inject_ramp find {INJECT} at={RAMP_S:g}",
            f"meas tran nb_end find v(xcol.nb) at={later:.9g}",
            f"meas tran unit_end find {UNIT} at={later:.9g}",
            "let bench_signal = i(vbench) - @cbench[i]"]
    names = ["pb_ramp", "nb_ramp", "unit_ramp", "inject_ramp", "nb_end", "unit_end"]
    for name, k in lines.items():
        begin = timing["first"] + (k - 1) * timing["line"]
        text += [f"meas tran {name}_start when v(clamp)=$&half fall=1 td={begin + 1e-6:.9g}",
                 f"meas tran {name}_hold when v(sh)=$&half fall=1 td={begin + timing['line'] / 2:.9g}",
                 f"let {name}_read = {name}_hold + {timing['read']:g}",
                 f"let {name}_late = {name}_hold - 200n",
                 f"meas tran {name}_held find v(aout) at=$&{name}_read",
                 f"meas tran {name}_out find v(xcol.out) at=$&{name}_late"]
        names += [f"{name}_start", f"{name}_hold", f"{name}_held", f"{name}_out"]
        if name in SIGNAL_LINES:
            text.append(f"meas tran {name}_current avg bench_signal from=$&{name}_start to=$&{name}_hold")
            names.append(f"{name}_current")
    for name, device in DRAWS.items():
        text.append(f"let {name} = {device}")
        names.append(name)
    text += [f"print {name}" for name in names]
    return "\n".join(text), names


def search(netlist):
    control = SEARCH_CONTROL + "".join(f"let {name} = {device}\nprint {name}\n" for name, device in DRAWS.items())
    saves = [*SEARCH_SAVES]
    text = deck("bias search", CONDITIONS, CODE, START_PINS, IDLE_SOURCES, "{first + null_to + 0.2u}", saves,
                control)
    text = text.replace(f".include {os.environ['SIGNOFF_NETLIST']}", f".include {netlist}")
    found = simulate("search", text, [*SEARCH_FIGURES, *DRAWS], "start")
    pins = found["vgi_pin"], found["vgs_pin"]
    check("search", bias_faults(found["active_drop"], found["residual"], pins, pins))
    return found


def operating_points(netlist, pins):
    """Every operating point of the reference with the column on it: the loop broken at Mratio's gate and swept."""
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "loop"
    folder.mkdir(parents=True, exist_ok=True)
    analysis = LOOP_ANALYSIS.format(draws="\n".join(f"let {name} = {device}\nprint {name}"
                                                    for name, device in DRAWS.items()),
                                    start=CUT_SWEEP[0], stop=CUT_SWEEP[1], step=CUT_SWEEP[2])
    text = column_deck("reference loop broken at Mratio", cut_netlist(netlist, folder), sequencer_copy(folder), pins,
                       "vramp ramp 0 1", "0", analysis)
    found = simulate("loop", text, list(DRAWS), "start")
    levels, outputs = read_columns(folder / "loop.txt", 2)
    return found, crossings(levels, outputs)


def ramp(netlist, pins):
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "ramp"
    folder.mkdir(parents=True, exist_ok=True)
    timing, lines, stop = schedule()
    measures, names = ramp_measures(timing, lines, stop)
    analysis = RAMP_ANALYSIS.format(step=f"{COSIM_DELAY_S:g}", stop=f"{stop:.9g}", unit=UNIT, inject=INJECT,
                                    measures=measures)
    text = column_deck("whole column on the supply ramp", netlist, sequencer_copy(folder), pins,
                       f"vramp ramp 0 pwl(0 0 {RAMP_S:g} 1)", bench_source(timing, lines), analysis)
    return simulate("ramp", text, names, "start"), lines


def draw_faults(*runs):
    reference = runs[0]
    return [f"the decks drew different mismatch ({name} {', '.join(f'{run[name]:.4g}' for run in runs)})"
            for name in DRAWS if any(abs(run[name] - reference[name]) > 1e-12 for run in runs[1:])]


def measure(netlist):
    """Pins at the corner, the reference's operating points, then the ramp with the pins held."""
    found = search(netlist)
    pins = found["vgi_pin"], found["vgs_pin"]
    loop, points = operating_points(netlist, pins)
    run, lines = ramp(netlist, pins)
    check("start", draw_faults(found, loop, run))
    check("start", point_faults(points, run["nb_ramp"]))
    check("start", out_faults([run[f"{name}_out"] for name in LINES]))
    for name in SIGNAL_LINES:
        check("start", [f"{name}: {fault}" for fault in reach_faults(SIGNAL_A, run[f"{name}_current"], 0.01)])
    first = [run["first_dark_held"], run["first_signal_held"]]
    settled = [run["settled_dark_held"], run["settled_signal_held"]]
    return found, points, run, start_error_mv(first, settled)


def report(found, points, run, error):
    print(f"start_mv = {error:.6g}")
    for name in ("first_dark", "first_signal", "settled_dark", "settled_signal"):
        print(f"{name}_v = {run[f'{name}_held']:.6g}")
    print(f"first_8na_signal_v = {run['first_signal_held'] - run['first_dark_held']:.6g}")
    print(f"settled_8na_signal_v = {run['settled_signal_held'] - run['settled_dark_held']:.6g}")
    print(f"bench_current_na = {1e9 * run['settled_signal_current']:.6g}")
    print(f"pb_ramp_v = {run['pb_ramp']:.6g}")
    print(f"nb_ramp_v = {run['nb_ramp']:.6g}")
    print(f"nb_end_v = {run['nb_end']:.6g}")
    print(f"unit_ramp_na = {1e9 * abs(run['unit_ramp']):.6g}")
    print(f"unit_end_na = {1e9 * abs(run['unit_end']):.6g}")
    print(f"inject_ramp_na = {1e9 * abs(run['inject_ramp']):.6g}")
    print(f"reference_points = {len(points)}")
    print(f"intended_nb_v = {max(points):.6g}")
    for index, point in enumerate(sorted(points), 1):
        print(f"reference_nb{index}_v = {point:.6g}")
    print_pair(found)


def main():
    environment("start")
    try:
        found, points, run, error = measure(os.environ["SIGNOFF_NETLIST"])
    except MeasurementError as error:
        sys.exit(f"start: {error}")
    report(found, points, run, error)


if __name__ == "__main__":
    main()
