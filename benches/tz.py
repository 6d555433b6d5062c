import os
import sys

from column_runs import (IDLE_BENCH, IDLE_SOURCES, ROOT, SEARCH_FIGURES, SEARCH_SAVES, check, deck, environment,
                         leaf_includes, print_pair, search_control, simulate)
from throic import MeasurementError
from throic.transimpedance import (bias_faults, dark_referenced, delivered_current, out_faults, pin_faults,
                                   output_resistance_mohm, reach_faults, window_faults)
from throic.trim import NOMINAL_CODE, TrimRangeError, bank_from_netlist, pick_code, slope_mv_per_na

LOW_A = 2e-9
HIGH_A = 8e-9
TRIM_LINES = (1, 3)
ROW_LINES = (1, 2)
# these follow the header, and ngspice keeps the last .temp and the last value of a parameter
TRIM_CONDITIONS = [".temp 27", ".param vdd=1.2", ".param vdet=1.2"]
ROW_CONDITIONS = [".param vdet={vdd}"]
SETTLED_TOLERANCE = 0.005
BENCH_TOLERANCE = 0.005
DARK_LIMIT_A = 10e-12
SEARCH_START = (0.4, 0.75)
PARAMETERS = [f".param low={LOW_A} high={HIGH_A}"]
STEP = "pwl(0 {low} {first + line + 1u} {low} {first + line + 1.1u} {high})"

SEARCH_CONTROL = search_control(0)

LINE_CONTROL = """
* line {k}, from CLAMP falling to the hold
meas tran start{k} when v(clamp)=$&half fall={k}
meas tran end{k} when v(sh)=$&half fall={next}
let read{k} = first + {k} * line + read
meas tran held{k} find v(aout) at=$&read{k}
let mid{k} = (start{k} + end{k}) / 2
meas tran s_mid{k} find s_error at=$&mid{k}
let finish{k} = end{k} - 200n
meas tran out_end{k} find v(xcol.out) at=$&finish{k}
print start{k}
print end{k}
print held{k}
print s_mid{k}
print out_end{k}
"""
LINE_FIGURES = ["start", "end", "held", "s_mid", "out_end"]

CALIBRATION_SETUP = """
let pad = @ccal[capacitance]
print pad
"""
CALIBRATION_CONTROL = """
meas tran sink{k} avg i(vcal) from=$&start{k} to=$&end{k}
meas tran pad_start{k} find v(cal) at=$&start{k}
meas tran pad_end{k} find v(cal) at=$&end{k}
print sink{k}
print pad_start{k}
print pad_end{k}
"""
CALIBRATION_FIGURES = ["sink", "pad_start", "pad_end"]

# The source's 20 fF carries S's own steps at the phase edges (several mV at CLAMP), and a window that starts
# inside one reads up to 0.1 % of the current more or less. The source and its resistance are what reach S.
BENCH_SETUP = """
let bench_signal = i(vbench) - @cbench[i]
"""
BENCH_CONTROL = """
meas tran bench{k} avg bench_signal from=$&start{k} to=$&end{k}
print bench{k}
"""
BENCH_FIGURES = ["bench"]


def search(name, conditions):
    """Pins from line 1's reset and null windows, with no current at CAL or the bench source."""
    text = deck(f"transimpedance bench, bias search, {name}", conditions, NOMINAL_CODE, SEARCH_START,
                IDLE_SOURCES, "{first + null_to + 0.2u}", SEARCH_SAVES, SEARCH_CONTROL, PARAMETERS)
    found = simulate(name, text, SEARCH_FIGURES, "tz")
    pins = found["vgi_pin"], found["vgs_pin"]
    check(name, bias_faults(found["active_drop"], found["residual"], pins, pins))
    return pins, found["residual"]


def read_lines(name, conditions, code, pins, sources, saves, setup, per_line, figures_once, per_line_figures, lines):
    """Line 1 at the low current, a later line at the high current, on the searched pins held from the start.

    Line 1 carries signal, so the servos stay off: a null inside it would take part of the signal with the
    dark current.
    """
    control = SEARCH_CONTROL + setup
    control += "".join(LINE_CONTROL.format(k=k, next=k + 1) + per_line.format(k=k) for k in lines)
    names = SEARCH_FIGURES + figures_once
    names += [f"{figure}{k}" for k in lines for figure in LINE_FIGURES + per_line_figures]
    saves = [*SEARCH_SAVES, "v(aout)", "v(xcol.out)", "v(clamp)", "v(sh)", *saves]
    text = deck(f"transimpedance bench, {name}", conditions, code, pins, sources,
                f"{{first + {lines[-1]} * line + read + 1u}}", saves, control, PARAMETERS, search_end="{first}")
    found = simulate(name, text, names, "tz")
    faults = pin_faults(found["active_drop"], (found["vgi_pin"], found["vgs_pin"]), pins)
    faults += out_faults([found[f"out_end{k}"] for k in lines])
    for k in lines:
        faults += window_faults(found[f"start{k}"], found[f"end{k}"])
    check(name, faults)
    return found


def trim():
    """Code for 37.5 mV/nA from two calibration currents through CAL at 27 C and 1.2 V, read at code 16."""
    pins, _ = search("trim_search", TRIM_CONDITIONS)

    # The sink is on from the operating point, so CAL starts at its conducting level. After the step CAL
    # follows with a time constant of about 10 us, so line 2 is left to settle and line 3 is read. The
    # charge that the pad still gives up in line 3 is counted.
    found = read_lines("trim", TRIM_CONDITIONS, NOMINAL_CODE, pins, [f"ical cal_source 0 {STEP}", *IDLE_BENCH], ["v(cal)"],
                       CALIBRATION_SETUP, CALIBRATION_CONTROL, ["pad"], CALIBRATION_FIGURES, TRIM_LINES)
    currents = [delivered_current(found[f"sink{k}"], found[f"pad_start{k}"], found[f"pad_end{k}"],
                                  found[f"start{k}"], found[f"end{k}"], found["pad"]) for k in TRIM_LINES]
    check("trim", reach_faults(LOW_A, currents[0], SETTLED_TOLERANCE) + reach_faults(HIGH_A, currents[1], SETTLED_TOLERANCE))
    readings = [(1e9 * current, found[f"held{k}"]) for k, current in zip(TRIM_LINES, currents)]
    code, slope, expected = pick_code(readings, bank_from_netlist(os.environ["SIGNOFF_NETLIST"]))
    return code, slope, expected, currents


def bench_sources(current):
    return [
        "rcal_idle cal_source vs_source 10k",
        "vbench xcol.s bench 0",
        f"ibench bench vs {current}",
        "rbench bench vs 1g",
        "cbench bench vs 20f",
    ]


# A DC run of the column held integrating on the searched pins, with resistors for the bolometers at the run's
# temperature, OUT shorted to X and S forced to VS and 10 mV above it. Columns added to the measure run for this
# shared its pins and once left the measured column with a quarter of its gain missing.
ROUT_DECK = """throic transimpedance bench, output resistance at S
.include {header}
{conditions}
.include {netlist}
{leaves}
.include {root}/spice/throic_column.sp
.param code={code} hold=0 quiet=1
.include {root}/benches/parts/pins.sp
vgi_set vgi_set 0 {vgi}
vgs_set vgs_set 0 {vgs}
rcal_idle cal_source vs_source 10k
vdetector vdet 0 {{vdet}}
vphase_rst rst_source 0 0
vphase_rstd rstd_source 0 {{vdd}}
vphase_clamp clamp_source 0 0
vphase_intg intg_source 0 {{vdd}}
vphase_sh sh_source 0 {{vdd}}
.include {root}/benches/parts/static_bench.sp
ractive bola 0 r={{100k * exp(-0.02 * (temper - 27))}}
rblind vdet bols r={{100k * exp(-0.02 * (temper - 27))}}
vloop xcol.out xcol.x 0
vforce xcol.s forced 0
vlevel forced vs 0

.control
dc vlevel 0 0.01 0.01
let rout_base = i(vforce)[0]
let rout_step = i(vforce)[1]
print rout_base
print rout_step
.endc
.end
"""
ROUT_FIGURES = ["rout_base", "rout_step"]


def transimpedance(code):
    """Held-output slope at the row's temperature and supply, bench current at S, at the trimmed code.

    At 125 C the pair heats from line to line with its pins held, and the dark output moves by about 1 mV a
    line. A dark run of the same lines with the source at zero gives each line's reference.
    """
    pins, residual = search("search", ROW_CONDITIONS)
    found = read_lines("measure", ROW_CONDITIONS, code, pins, bench_sources(STEP), ["i(vbench)", "@cbench[i]"],
                       BENCH_SETUP, BENCH_CONTROL, [], BENCH_FIGURES, ROW_LINES)
    currents = [found[f"bench{k}"] for k in ROW_LINES]
    check("measure", reach_faults(LOW_A, currents[0], BENCH_TOLERANCE) + reach_faults(HIGH_A, currents[1], BENCH_TOLERANCE))
    dark = read_lines("dark", ROW_CONDITIONS, code, pins, bench_sources(0), ["i(vbench)", "@cbench[i]"],
                      BENCH_SETUP, BENCH_CONTROL, [], BENCH_FIGURES, ROW_LINES)
    check("dark", [f"{1e12 * dark[f'bench{k}']:.1f} pA reached S in dark line {k}" for k in ROW_LINES
                   if abs(dark[f"bench{k}"]) > DARK_LIMIT_A])
    netlist = os.environ["SIGNOFF_NETLIST"]
    text = ROUT_DECK.format(header=os.environ["SIGNOFF_HEADER"], conditions="\n".join(ROW_CONDITIONS), netlist=netlist,
                            leaves="\n".join(leaf_includes(netlist)), root=ROOT, code=code,
                            vgi=f"{found['vgi_pin']:.6f}", vgs=f"{found['vgs_pin']:.6f}")
    found.update(simulate("rout", text, ROUT_FIGURES, "tz"))
    # the read lines carry signal from the start, so the dark current left at S is the search run's
    found["residual"] = residual
    return found, dark, currents


def main():
    environment("tz")
    try:
        code, trim_slope, expected, trim_currents = trim()
        found, dark, currents = transimpedance(code)
        nanoamperes = [1e9 * current for current in currents]
        held = dark_referenced([found[f"held{k}"] for k in ROW_LINES], [dark[f"held{k}"] for k in ROW_LINES])
        out = dark_referenced([found[f"out_end{k}"] for k in ROW_LINES], [dark[f"out_end{k}"] for k in ROW_LINES])
        tz = slope_mv_per_na(list(zip(nanoamperes, held)))
        out_tz = slope_mv_per_na(list(zip(nanoamperes, out)))
        rout_s = output_resistance_mohm(0.01, found["rout_base"], found["rout_step"])
        dark_slope = slope_mv_per_na([(current, dark[f"held{k}"]) for current, k in zip(nanoamperes, ROW_LINES)])
    except TrimRangeError as error:
        sys.exit(f"tz: no trim code fits, {error}")
    except MeasurementError as error:
        sys.exit(f"tz: {error}")

    print(f"trim_code = {code}")
    print(f"trim_slope_mv_per_na = {trim_slope:.6g}")
    print(f"trim_expected_mv_per_na = {expected:.6g}")
    print(f"trim_low_na = {1e9 * trim_currents[0]:.6g}")
    print(f"trim_high_na = {1e9 * trim_currents[1]:.6g}")
    print(f"tz_mv_per_na = {tz:.6g}")
    print(f"out_tz_mv_per_na = {out_tz:.6g}")
    print(f"dark_slope_mv_per_na = {dark_slope:.6g}")
    print(f"low_na = {1e9 * currents[0]:.6g}")
    print(f"high_na = {1e9 * currents[1]:.6g}")
    print(f"held_low_v = {found['held1']:.6g}")
    print(f"held_high_v = {found['held2']:.6g}")
    print(f"dark_low_v = {dark['held1']:.6g}")
    print(f"dark_high_v = {dark['held2']:.6g}")
    print(f"s_low_mv = {1000 * found['s_mid1']:.4g}")
    print(f"s_high_mv = {1000 * found['s_mid2']:.4g}")
    print(f"s_dark_mv = {1000 * dark['s_mid2']:.4g}")
    print(f"rout_s_mohm = {rout_s:.4g}")
    print_pair(found)


if __name__ == "__main__":
    main()
