import os
import pathlib
import sys

from column_runs import (IDLE_SOURCES, SEARCH_FIGURES, SEARCH_SAVES, check, deck, environment, print_pair,
                         search_control, simulate)
from throic import MeasurementError
from throic.leakage import input_leakage, report
from throic.series import read_columns
from throic.timing import line_timing
from throic.transimpedance import bias_faults, reach_faults

CODE = 16
SIGNAL_A = 1e-9
START_PINS = (0.4, 0.75)
CONDITIONS = [".param vdet={vdd}"]

# two search windows, lines 1 and 2, as the measured run has none of its own
SEARCH_CONTROL = search_control(1)

# The pair is gone from the operating point on, so the floating pads and the injection cell's islands start
# at their own equilibrium with the searched pins. Disconnected inside a run, the pads held the charge of the
# connected state and relaxed through the injection devices for milliseconds. Line 1 settles, line 2 is dark
# and line 3 carries 1 nA.
SOURCES = [
    "rcal_idle cal_source vs_source 10k",
    "vbench xcol.s bench 0",
    "ibench bench vs pwl(0 0 {first + 2 * line + 1u} 0 {first + 2 * line + 1.1u} 1n)",
    "rbench bench vs 1g",
    "cbench bench vs 20f",
    "",
    "* second column held integrating on the same pins, with bench-only DC paths that split the leakage",
    "vstatic_low static_low 0 0",
    "rstatic_low static_low low 1k",
    "rstatic_high vdd high 1k",
    "xstatic vdd 0 vdet vs vref vrst vgi vgs bola_static bols_static cal_static low high low high high"
    " trim4 trim3 trim2 trim1 trim0 aout_static throic_column",
    "cstatic_adc aout_static 0 0.5p",
    "cstatic_pada bola_static 0 1p",
    "cstatic_pads bols_static 0 1p",
    "cstatic_cal cal_static 0 2p",
    "rstatic_cal cal_static vs_source 10k",
    "vstatic_s xstatic.s static_s 0",
    "rstatic_s static_s vs 1meg",
    "vstatic_x static_x xstatic.x 0",
    "rstatic_x xstatic.out static_x 1meg",
]
LEAK_CONTROL = """
* split of the dark leakage at the end of line 2, the open pads, and the current from the bench source in line 3
let end1 = first + 2 * line - 1u
let from2 = first + 2 * line + start
let to2 = first + 3 * line
meas tran s_side find i(vstatic_s) at=$&end1
meas tran x_side find i(vstatic_x) at=$&end1
meas tran bola_open find v(bola) at=$&end1
meas tran bols_open find v(bols) at=$&end1
meas tran reached avg i(vbench) from=$&from2 to=$&to2
print s_side
print x_side
print bola_open
print bols_open
print reached
wrdata leak_out.txt v(xcol.out)
"""
LEAK_FIGURES = ["s_side", "x_side", "bola_open", "bols_open", "reached"]


# the dark-current span of a line, after the loop has taken back CLAMP's charge and before SH joins OUT
def window(line):
    timing = line_timing()
    begin = timing["first"] + line * timing["line"]
    return begin + timing["dark_from"], begin + timing["dark_to"]


def main():
    environment("leak")
    try:
        text = deck("leakage bench, bias search with the pair connected", CONDITIONS, CODE, START_PINS,
                    IDLE_SOURCES, "{first + line + null_to + 0.2u}", SEARCH_SAVES, SEARCH_CONTROL,
                    search_end="{first + 2 * line}")
        found = simulate("search", text, SEARCH_FIGURES, "leak")
        pins = found["vgi_pin"], found["vgs_pin"]
        check("search", bias_faults(found["active_drop"], found["residual"], pins, pins))

        saves = ["v(xcol.out)", "v(bola)", "v(bols)", "i(vbench)", "i(vstatic_s)", "i(vstatic_x)"]
        text = deck("leakage bench, pair disconnected on the searched pins", CONDITIONS, CODE, pins, SOURCES,
                    "{first + 3 * line + 1u}", saves, LEAK_CONTROL, pair="open_pair.sp")
        measured = simulate("leak", text, LEAK_FIGURES, "leak")
        check("leak", reach_faults(SIGNAL_A, measured["reached"], 0.01))
        times, outputs = read_columns(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "leak" / "leak_out.txt", 2)
        leakage, capacitance = input_leakage(times, outputs, window(1), window(2), SIGNAL_A)
    except MeasurementError as error:
        sys.exit(f"leak: {error}")

    report(leakage, capacitance)
    print(f"s_side_leak_pa = {1e12 * measured['s_side']:.4g}")
    print(f"x_side_leak_pa = {-1e12 * measured['x_side']:.4g}")
    print(f"bola_open_v = {measured['bola_open']:.5g}")
    print(f"bols_open_v = {measured['bols_open']:.5g}")
    print(f"bench_current_na = {1e9 * measured['reached']:.5g}")
    print_pair(found)


if __name__ == "__main__":
    main()
