import os
import pathlib
import sys

from column_runs import (IDLE_SOURCES, ROOT, SEARCH_FIGURES, SEARCH_SAVES, check, deck, environment, leaf_includes,
                         print_pair, search_control, simulate)
from throic import MeasurementError
from throic.inl import FULL_SCALE_V
from throic.model import (BANK_CODES, FOLLOWER_LEVELS, START_NAMES, STATIC_NAMES, PARAMETERS, bank_names, capacitance,
                          extract, follower_names, run_model, to_json, worst_error_pct)
from throic.transimpedance import bias_faults, out_faults, window_faults

CODE = 16
CURRENTS_A = [10e-12, 0.5e-9, 2e-9, 5e-9, 8e-9]
FUNCTION_CURRENT_A = 8e-9
LINES = range(2, 2 + len(CURRENTS_A))
CONDITIONS = [".param vdet={vdd}"]
BENCH_TOLERANCE = 0.005
# the bench source's 1 GOhm turns S's millivolts into picoamperes, so the smallest current gets an absolute bound
SMALL_CURRENT_TOLERANCE_A = 5e-12
FOLLOWER_OUT_V = [0.18, 0.335, 0.49]
RESET_LEVEL_V = 0.40
TRACK_TOLERANCE_V = 5e-3
START_WINDOW_V = (0.13, 0.23)
RESET_WINDOW_V = (0.3, 0.5)
STATIC_OUT_V = (0.15, 0.55)
START_PINS = (0.4, 0.75)


def header():
    return [f".include {os.environ['SIGNOFF_HEADER']}"]


def netlist():
    return [f".include {os.environ['SIGNOFF_NETLIST']}", *leaf_includes(os.environ["SIGNOFF_NETLIST"])]


def bank_deck():
    """One bank a code in a single AC run, S at VS and P at mid-range."""
    lines = ["throic model bench, integration capacitance at single-bit codes", *header(), *netlist(),
             "vsupply vdd 0 {vdd}", "vs s 0 dc 0.6 ac 1", "vrst vrst 0 0.18", "vhigh high 0 {vdd}", ""]
    for code in BANK_CODES:
        trims = " ".join("high" if code >> bit & 1 else "0" for bit in reversed(range(5)))
        lines += [f"vp{code} p{code} 0 0.33", f"xbank{code} s p{code} vrst {trims} vdd 0 cbank"]
    lines += ["", ".control", "ac lin 1 100k 100k"]
    for code, name in zip(BANK_CODES, bank_names()):
        lines += [f"let {name} = abs(imag(i(vp{code}))) / (2 * pi * 100e3)", f'echo "{name} = $&{name}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


STATIC_DECK = """throic model bench, column held integrating on the searched pins
.include {header}
{conditions}
{netlist}
.include {root}/spice/throic_column.sp
.param code={code} hold=0 quiet=1 vgi_start={vgi} vgs_start={vgs}
.include {root}/benches/parts/pins.sp
.include {root}/benches/parts/model_pair.sp
rcal_idle cal_source vs_source 10k

* phases through a driver's resistance, reset first
vphase_rst rst_source 0 {{vdd}}
vphase_rstd rstd_source 0 0
vphase_clamp clamp_source 0 {{vdd}}
vphase_intg intg_source 0 0
vphase_sh sh_source 0 {{vdd}}
rphase_rst rst_source rst 1k
rphase_rstd rstd_source rstd 1k
rphase_clamp clamp_source clamp 1k
rphase_intg intg_source intg 1k
rphase_sh sh_source sh 1k

xcol vdd 0 vdet vs vref vrst vgi vgs bola bols cal rst rstd clamp intg sh trim4 trim3 trim2 trim1 trim0 aout s p x inn out pb nb throic_core
cadc aout 0 0.5p

* series voltage into the op-amp's input, and probe currents drawn out of S and X
vinject inn x dc 0 ac 0
iprobe_s s 0 dc 0 ac 0
iprobe_x x 0 dc 0 ac 0

* bench-only DC paths for the integrating state, S returned to VS through a level for the resistance step
vpath_s s s_path 0
lpath_s s_path s_level 1e12
vlevel s_level vs 0
vpath_x out x_path 0
lpath_x x_path x 1e12

.nodeset v(pb)={{vdd-0.4}} v(nb)=0.15

.control
setplot const
let supply = 0

* reset state, everything that reaches the VS pin
op
let supply = v(vdd_source)
let reset_vs = i(vs_source)
let reset_out = v(out)
echo "reset_vs = $&reset_vs"
echo "reset_out = $&reset_out"
destroy

* integrating state
alter vphase_rst dc = 0
alter vphase_rstd dc = supply
alter vphase_clamp dc = 0
alter vphase_intg dc = supply
alter vphase_sh dc = supply
op
let static_out = v(out)
let static_s = v(s) - v(vs)
let leak_path_s = i(vpath_s)
let leak_path_x = i(vpath_x)
echo "static_out = $&static_out"
echo "static_s = $&static_s"
echo "leak_path_s = $&leak_path_s"
echo "leak_path_x = $&leak_path_x"
destroy

* output resistance at S
dc vlevel 0 {step} {step}
let rout_base = i(vpath_s)[0]
let rout_step = i(vpath_s)[1]
echo "rout_base = $&rout_base"
echo "rout_step = $&rout_step"
echo "rout_step_v = {step}"
destroy

* op-amp gain and feedback factor with the loop opened at X
alter vinject acmag = 1
ac lin 1 {low} {low}
let gain_low = abs(v(out) / v(inn))
echo "gain_low = $&gain_low"
destroy
ac lin 1 {high} {high}
let gain_high = abs(v(out) / v(inn))
let feedback_high = abs(v(x) / v(out))
echo "gain_high = $&gain_high"
echo "feedback_high = $&feedback_high"
echo "low_hz = {low}"
echo "high_hz = {high}"
destroy
alter vinject acmag = 0

* OUT per ampere drawn out of S, then out of X
echo "probe_hz = {probe}"
alter iprobe_s acmag = 1
ac lin 1 {probe} {probe}
let out_s_re = real(v(out))
let out_s_im = imag(v(out))
echo "out_s_re = $&out_s_re"
echo "out_s_im = $&out_s_im"
destroy
alter iprobe_s acmag = 0
alter iprobe_x acmag = 1
ac lin 1 {probe} {probe}
let out_x_re = real(v(out))
let out_x_im = imag(v(out))
echo "out_x_re = $&out_x_re"
echo "out_x_im = $&out_x_im"
.endc
.end
"""

PAIR_FIGURES = ["bias_vgi_v", "bias_vgs_v", "bias_active_v", "bias_blind_v", "bias_residual_pa"]
START_SETTLE = "{first + line + start + 44.5u}"
# at ss_cold the loop takes several microseconds to recover from the charge of CLAMP and INT
START_CONTROL = """
* line 2: OUT 10, 12 and 44 us into integration and during reset, and the pair's charge since CLAMP fell
let pair_signal = i(vactive) - i(vblind)
meas tran pair_null find pair_signal at=$&settle
meas tran start when v(clamp)=$&half fall=2
let early = start + 10u
let late = start + 12u
let finish = start + 44u
let before = start - 1u
meas tran start_early find v(xcol.out) at=$&early
meas tran start_late find v(xcol.out) at=$&late
meas tran start_end find v(xcol.out) at=$&finish
meas tran reset_out find v(xcol.out) at=$&before
meas tran start_s find s_error at=$&early
meas tran pair_early integ pair_signal from=$&start to=$&early
meas tran pair_late integ pair_signal from=$&start to=$&late
meas tran pair_end integ pair_signal from=$&start to=$&finish
print pair_null
print start_early
print start_late
print start_end
print reset_out
print start_s
print pair_early
print pair_late
print pair_end
"""

FOLLOWER_DECK = """throic model bench, hold and follower at three OUT levels
.include {header}
{netlist}
.include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.csparam half={{vdd / 2}}
vsupply vdd 0 {{vdd}}

* SH from a kit inverter as in the column, falling at 4 us
vsh_input sh_input 0 pwl(0 0 4u 0 4.001u {{vdd}})
xsh_driver sh sh_input vdd 0 sg13g2_inv_2

* one copy a level, each on a reference of its own, with the ADC input on AOUT
* OUT returns to its reset level two clock periods after the hold, as CLAMP takes it in the column,
* because the open switch's leakage into H follows the voltage across it
{copies}

.tran 2n 7.5u 0 10n
.save v(sh) {saves}

.control
run
meas tran hold when v(sh)=$&half fall=1
let early = hold + 1u
let read = hold + 2u
let late = hold + 3u
let tracking = hold - 10n
{measures}
.endc
.end
"""

COLUMN_SAVES = [*SEARCH_SAVES, "v(aout)", "v(xcol.out)", "v(clamp)", "v(sh)", "i(vbench)", "@cbench[i]",
                "i(vactive)", "i(vblind)"]
# The pair's own current at S, read at its two supplies, is referred to its value where the search nulled it.
# The active bolometer's self-heating and the bias lines' response to the signal both reach S this way.
COLUMN_SETUP = """
let bench_signal = i(vbench) - @cbench[i]
let pair_signal = i(vactive) - i(vblind)
meas tran pair_null find pair_signal at=$&settle
print pair_null

* charge on Cint through the first line's integration, for its dark current
let dark_begin = first + line + dark_from
let dark_end = first + line + dark_to
meas tran dark_charge_begin find charge_level at=$&dark_begin
meas tran dark_charge_end find charge_level at=$&dark_end
meas tran dark_bench avg i(vbench) from=$&dark_begin to=$&dark_end
let dark_span = dark_end - dark_begin
print dark_charge_begin
print dark_charge_end
print dark_bench
print dark_span
"""
DARK_FIGURES = ["dark_charge_begin", "dark_charge_end", "dark_bench", "dark_span"]
DARK_LIMIT_A = 20e-12
LINE_CONTROL = """
* line {k}, from CLAMP falling to the hold
meas tran start{k} when v(clamp)=$&half fall={k}
meas tran end{k} when v(sh)=$&half fall={next}
let read{k} = first + {k} * line + read
meas tran held{k} find v(aout) at=$&read{k}
let finish{k} = end{k} - 200n
meas tran out_end{k} find v(xcol.out) at=$&finish{k}
meas tran bench{k} avg bench_signal from=$&start{k} to=$&end{k}
meas tran pair{k} avg pair_signal from=$&start{k} to=$&end{k}
meas tran s_avg{k} avg s_error from=$&start{k} to=$&end{k}
print start{k}
print end{k}
print held{k}
print out_end{k}
print bench{k}
print pair{k}
print s_avg{k}
"""
LINE_FIGURES = ["start", "end", "held", "out_end", "bench", "pair", "s_avg"]


def sources():
    steps = ["0 0"]
    for line, current in zip(LINES, CURRENTS_A):
        previous = steps[-1].split()[-1]
        steps.append(f"{{first + {line - 1} * line + 1u}} {previous} {{first + {line - 1} * line + 1.1u}} {current:g}")
    return [
        "rcal_idle cal_source vs_source 10k",
        "vbench xcol.s bench 0",
        f"ibench bench vs pwl({' '.join(steps)})",
        "rbench bench vs 1g",
        "cbench bench vs 20f",
    ]


def run_static(pins):
    text = STATIC_DECK.format(header=os.environ["SIGNOFF_HEADER"], conditions="\n".join(CONDITIONS),
                              netlist="\n".join(netlist()), root=ROOT, code=CODE, vgi=f"{pins[0]:.6f}",
                              vgs=f"{pins[1]:.6f}", step=0.01, low=1, high=20e3, probe=20e3)
    found = simulate("static", text, STATIC_NAMES + ["static_out", "static_s", "reset_out"], "model")
    low, high = STATIC_OUT_V
    faults = []
    if not low <= found["static_out"] <= high:
        faults.append(f"OUT sits at {found['static_out']:.3f} V in the integrating state")
    if abs(found["static_s"]) > 1e-3:
        faults.append(f"S sits {1e3 * found['static_s']:.2f} mV from VS on its bench path")
    if not RESET_WINDOW_V[0] <= found["reset_out"] <= RESET_WINDOW_V[1]:
        faults.append(f"OUT sits at {found['reset_out']:.3f} V in reset")
    check("static", faults)
    return found


def search_and_start(pins):
    """Lines 1 and 2 with the pair's servo searching in reset, then the first microseconds of line 2's
    integration at no bench current: the pins for every later run, and OUT's start level.

    At 125 C a single search window left 1.5 nA at S from the starting pins, and the start level leaned on a
    correction of 8 mV for the pair's charge. The second window leaves tens of picoamperes.
    """
    control = search_control(1) + START_CONTROL
    text = deck("model bench, bias search and start level", CONDITIONS, CODE, pins, IDLE_SOURCES,
                START_SETTLE, [*SEARCH_SAVES, "v(xcol.out)", "v(clamp)", "i(vactive)", "i(vblind)"], control,
                search_end="{first + 2 * line}")
    found = simulate("start", text, list(dict.fromkeys(SEARCH_FIGURES + START_NAMES)), "model")
    searched = found["vgi_pin"], found["vgs_pin"]
    faults = bias_faults(found["active_drop"], found["residual"], searched, searched)
    if not START_WINDOW_V[0] <= found["start_early"] <= START_WINDOW_V[1]:
        faults.append(f"OUT starts at {found['start_early']:.4f} V")
    if not RESET_WINDOW_V[0] <= found["reset_out"] <= RESET_WINDOW_V[1]:
        faults.append(f"OUT sits at {found['reset_out']:.4f} V in reset")
    check("start", faults)
    return searched, found


def run_follower():
    copies, saves, measures = [], [], []
    for level, out in enumerate(FOLLOWER_OUT_V, 1):
        copies += [f"xref{level} vdd 0 pb{level} nb{level} ref",
                   f"vout{level} out_source{level} 0 pwl(0 {out} 4.2u {out} 4.21u {RESET_LEVEL_V})",
                   f"rout{level} out_source{level} out{level} 1k",
                   f"xshf{level} out{level} aout{level} sh pb{level} vdd 0 shf",
                   f"cadc{level} aout{level} 0 0.5p",
                   f".nodeset v(pb{level})={{vdd-0.37}} v(nb{level})=0.15"]
        saves += [f"v(out{level})", f"v(xshf{level}.h)", f"v(aout{level})"]
        measures += [f"meas tran follower_out{level} find v(out{level}) at=$&tracking",
                     f"meas tran follower_track{level} find v(xshf{level}.h) at=$&tracking",
                     f"meas tran follower_hold_early{level} find v(xshf{level}.h) at=$&early",
                     f"meas tran follower_hold{level} find v(xshf{level}.h) at=$&read",
                     f"meas tran follower_hold_late{level} find v(xshf{level}.h) at=$&late",
                     f"meas tran follower_aout{level} find v(aout{level}) at=$&read"]
    measures += [f"print {line.split()[2]}" for line in measures]
    text = FOLLOWER_DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist="\n".join(netlist()),
                                pdk=os.environ.get("PDK_ROOT", "/opt/pdk"), copies="\n".join(copies),
                                saves=" ".join(saves), measures="\n".join(measures))
    names = follower_names() + [f"follower_track{level}" for level in range(1, FOLLOWER_LEVELS + 1)]
    found = simulate("follower", text, names, "model")
    faults = []
    for level, out in enumerate(FOLLOWER_OUT_V, 1):
        if abs(found[f"follower_out{level}"] - out) > TRACK_TOLERANCE_V:
            faults.append(f"OUT of copy {level} sits at {found[f'follower_out{level}']:.4f} V, not {out} V")
        if abs(found[f"follower_track{level}"] - found[f"follower_out{level}"]) > TRACK_TOLERANCE_V:
            faults.append(f"H of copy {level} does not track OUT before the hold")
    check("follower", faults)
    return found


def figures_at_corner():
    """Block runs at signoff's corner, and the model's figures with the run each came from."""
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    simulate("bank", bank_deck(), [], "model")
    pins, start = search_and_start(START_PINS)
    static = run_static(pins)
    run_follower()
    logs = {name: (folder / name / "run.log").read_text() for name in ("bank", "static", "start", "follower")}
    figures, checks = extract(logs)
    return figures, checks, pins, start


def column(pins):
    """The five currents beside the nulled pair, one a line from line 2, with the servo searching in line 1."""
    control = search_control(0) + COLUMN_SETUP
    control += "".join(LINE_CONTROL.format(k=k, next=k + 1) for k in LINES)
    names = SEARCH_FIGURES + ["pair_null", *DARK_FIGURES] + [f"{figure}{k}" for k in LINES for figure in LINE_FIGURES]
    text = deck("model bench, five currents beside the nulled pair", CONDITIONS, CODE, pins, sources(),
                f"{{first + {LINES[-1]} * line + read + 1u}}", COLUMN_SAVES, control)
    found = simulate("column", text, names, "model")
    faults = bias_faults(found["active_drop"], found["residual"], (found["vgi_pin"], found["vgs_pin"]), pins)
    faults += out_faults([found[f"out_end{k}"] for k in LINES])
    for k, current in zip(LINES, CURRENTS_A):
        faults += window_faults(found[f"start{k}"], found[f"end{k}"])
        if abs(found[f"bench{k}"] - current) > max(BENCH_TOLERANCE * current, SMALL_CURRENT_TOLERANCE_A):
            faults.append(f"{1e9 * found[f'bench{k}']:.5g} nA reached S where {1e9 * current:.4g} nA was meant")
    check("column", faults)
    return found


def dark_current(found, cint):
    """Dark current into S in the first measured line, the 10 pA line: the charge that left Cint's S plate less
    what the bench source took."""
    rate = (found["dark_charge_end"] - found["dark_charge_begin"]) / found["dark_span"]
    return found["dark_bench"] - cint * rate


def reached(found, rout):
    """Current drawn out of S in each line: the bench source, and the pair's change since its null less its
    answer to S's own movement, which the model adds back through the output resistance."""
    return [found[f"bench{k}"] + found[f"pair{k}"] - found["pair_null"] - found["residual"] - found[f"s_avg{k}"] / rout
            for k in LINES]


def print_figures(figures, checks, pins, start):
    for name in PARAMETERS:
        print(f"{name} = {figures[name].value:.6g} from {figures[name].run}")
    print(f"static_leakage_pa = {1e12 * checks['static_leakage_a']:.4g} from static")
    print(f"leak_s_pa = {1e12 * checks['leak_s_a']:.4g} from static")
    print(f"leak_x_pa = {1e12 * checks['leak_x_a']:.4g} from static")
    print(f"x_factor = {checks['x_factor']:.4g} from static")
    print(f"column_cint_f = {checks['column_cint_f']:.6g} from static")
    print(f"bank_cint_f = {checks['bank_cint_f']:.6g} from bank")
    print(f"search_vgi_v = {pins[0]:.6g} from start")
    print(f"search_vgs_v = {pins[1]:.6g} from start")
    print(f"search_active_bolometer_mv = {1000 * start['active_drop']:.5g} from start")
    print(f"search_blind_bolometer_mv = {1000 * start['blind_drop']:.5g} from start")
    print(f"search_residual_pa = {1e12 * start['residual']:.4g} from start")


def main():
    environment("model")
    only_figures = "--figures" in sys.argv[1:]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        figures, checks, pins, start = figures_at_corner()
        (folder / "figures.json").write_text(to_json(figures) + "\n")
        if not only_figures:
            found = column(pins)
            inputs = reached(found, figures["rout_s_ohm"].value)
            model = run_model(figures, inputs, CODE, folder / "icarus")
            model_full_scale, model_dark = run_model(figures, [FUNCTION_CURRENT_A, 0.0], CODE,
                                                     folder / "icarus_function")
            transistors = [found[f"held{k}"] for k in LINES]
            error = worst_error_pct(model, transistors)
            dark = dark_current(found, capacitance(figures, CODE))
            if abs(dark) > DARK_LIMIT_A:
                raise MeasurementError(f"{1e12 * dark:.1f} pA of dark current in the 10 pA line, more than "
                                       f"{1e12 * DARK_LIMIT_A:.0f} pA")
    except (MeasurementError, OSError) as error:
        sys.exit(f"model: {error}")

    print_figures(figures, checks, pins, start)
    if only_figures:
        return
    print(f"error_pct_fs = {error:.4g}")
    print(f"signal_v = {model_full_scale - model_dark:.6g}")
    print(f"dark_into_s_pa = {1e12 * dark:.4g}")
    for index, k in enumerate(LINES, 1):
        print(f"bench_na_{index} = {1e9 * found[f'bench{k}']:.6g}")
        print(f"pair_na_{index} = {1e9 * (found[f'pair{k}'] - found['pair_null']):.6g}")
        print(f"s_avg_mv_{index} = {1e3 * found[f's_avg{k}']:.4g}")
        print(f"input_na_{index} = {1e9 * inputs[index - 1]:.6g}")
        print(f"model_v_{index} = {model[index - 1]:.6g}")
        print(f"transistor_v_{index} = {transistors[index - 1]:.6g}")
        print(f"difference_pct_fs_{index} = {100 * (model[index - 1] - transistors[index - 1]) / FULL_SCALE_V:.4g}")
    print_pair(found)


if __name__ == "__main__":
    main()
