import cmath
import dataclasses
import json
import math
import pathlib
import re
import subprocess

from throic import MeasurementError
from throic.inl import FULL_SCALE_V
from throic.series import checked, least_squares
from throic.timing import line_timing

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl/throic_seq.sv", ROOT / "rtl/throic_column_model.sv"]
BITS = 5
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# model parameter of each figure
PARAMETERS = {
    "cint_base_f": "CINT_BASE_F",
    **{f"cint_bit{bit}_f": f"CINT_BIT{bit}_F" for bit in range(BITS)},
    "opamp_gain": "OPAMP_GAIN",
    "gain_bandwidth_hz": "OPAMP_UNITY_HZ",
    "feedback": "FEEDBACK",
    "rout_s_ohm": "ROUT_S_OHM",
    "s_offset_v": "S_OFFSET_V",
    "reset_v": "RESET_V",
    "start_v": "START_V",
    "leakage_a": "LEAKAGE_A",
    "hold_step_v": "HOLD_STEP_V",
    "hold_droop_v_per_s": "HOLD_DROOP_V_PER_S",
    "hold_droop_slope_per_s": "HOLD_DROOP_SLOPE_PER_S",
    "follower_gain": "FOLLOWER_GAIN",
    "follower_offset_v": "FOLLOWER_OFFSET_V",
}

BANK_CODES = (0, 1, 2, 4, 8, 16, 31)
NOMINAL_CODE = 16
# the column's probe at S and the bank agree within half a percent; more means a run went wrong
COLUMN_BANK_LIMIT = 0.02
# the bank's codes add up to within this share, or a bit is not the plate it claims
BANK_SUPERPOSITION = 0.005
FOLLOWER_LEVELS = 3


@dataclasses.dataclass(frozen=True)
class Figure:
    value: float
    run: str


def printed(text, names, run):
    """Named `name = value` lines of one run's log, each a finite number."""
    if text is None:
        raise MeasurementError(f"{run}: no log")
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{run}: no figure {', '.join(missing)}")
    return {name: checked([found[name]], f"{run}: {name}")[0] for name in names}


def bank_names():
    return [f"bank_code{code}_f" for code in BANK_CODES]


def bank_figures(text, run="bank"):
    """Base and bit weights of the integration capacitance from the bank at single-bit codes."""
    found = printed(text, bank_names(), run)
    base = found["bank_code0_f"]
    if base <= 0:
        raise MeasurementError(f"{run}: code 0 reads {base:.4g} F")
    weights = [found[f"bank_code{1 << bit}_f"] - base for bit in range(BITS)]
    for bit, weight in enumerate(weights):
        if weight <= 0:
            raise MeasurementError(f"{run}: bit {bit} adds {1e15 * weight:.3f} fF, not a positive weight")
    top = found["bank_code31_f"]
    summed = base + sum(weights)
    if abs(summed / top - 1) > BANK_SUPERPOSITION:
        raise MeasurementError(f"{run}: code 31 reads {1e15 * top:.2f} fF, the bits add up to {1e15 * summed:.2f} fF")
    figures = {"cint_base_f": Figure(base, run)}
    figures.update({f"cint_bit{bit}_f": Figure(weight, run) for bit, weight in enumerate(weights)})
    return figures


def capacitance(figures, code):
    if not 0 <= code < 1 << BITS:
        raise MeasurementError(f"trim code {code} is outside 0 to {(1 << BITS) - 1}")
    return figures["cint_base_f"].value + sum(figures[f"cint_bit{bit}_f"].value
                                              for bit in range(BITS) if code >> bit & 1)


STATIC_NAMES = ["reset_vs", "leak_path_s", "leak_path_x", "rout_base", "rout_step", "gain_low", "gain_high",
                "feedback_high", "low_hz", "high_hz", "out_s_re", "out_s_im", "out_x_re", "out_x_im", "rout_step_v",
                "probe_hz"]


def static_figures(text, run="static"):
    """Loop, output resistance at S and a DC estimate of the leakage, from the column held integrating.

    The pair is nulled in reset, where everything that reaches the VS pin counts, so the estimate is what
    the bench path at S carries away while integrating less what the VS pin carried in reset (both on the
    same pins, so the pair cancels). The path from OUT to X carries what X loses. A current drawn out of X
    moves S by I/CC and OUT follows by the whole capacitance at S over Cint, so X's share counts as the ratio
    of OUT per ampere at X to OUT per ampere at S, read with AC probes at both nodes.
    """
    found = printed(text, STATIC_NAMES, run)
    low, high = found["low_hz"], found["high_hz"]
    if not 0 < low < high:
        raise MeasurementError(f"{run}: probe frequencies {low:.4g} and {high:.4g} Hz")
    if found["gain_high"] <= 1 or found["gain_low"] <= found["gain_high"]:
        raise MeasurementError(f"{run}: op-amp gain {found['gain_low']:.4g} at {low:.4g} Hz and "
                               f"{found['gain_high']:.4g} at {high:.4g} Hz is no dominant-pole response")
    feedback = found["feedback_high"]
    if not 0 < feedback < 1:
        raise MeasurementError(f"{run}: feedback factor {feedback:.4g} is outside 0 to 1")

    from_s = complex(found["out_s_re"], found["out_s_im"])
    from_x = complex(found["out_x_re"], found["out_x_im"])
    if abs(from_s) == 0:
        raise MeasurementError(f"{run}: no output for the probe at S")
    ratio = from_x / from_s
    if ratio.real <= 1 or abs(cmath.phase(ratio)) > 0.05:
        raise MeasurementError(f"{run}: X's probe gives {ratio.real:.4g}{ratio.imag:+.4g}j times S's, "
                               "not a factor above 1 in phase")

    base, stepped = found["rout_base"], found["rout_step"]
    if stepped >= base:
        raise MeasurementError(f"{run}: raising S by {1e3 * found['rout_step_v']:.3g} mV did not draw more current")
    rout = found["rout_step_v"] / (base - stepped)

    leak_s = found["reset_vs"] - found["leak_path_s"]
    leak_x = found["leak_path_x"]
    return {
        "opamp_gain": Figure(found["gain_low"], run),
        "gain_bandwidth_hz": Figure(found["gain_high"] * high, run),
        "feedback": Figure(feedback, run),
        "rout_s_ohm": Figure(rout, run),
    }, {
        "static_leakage_a": leak_s + ratio.real * leak_x,
        "leak_s_a": leak_s,
        "leak_x_a": leak_x,
        "x_factor": ratio.real,
        "column_cint_f": 1 / (2 * math.pi * found["probe_hz"] * abs(from_s)),
    }


START_NAMES = ["start_early", "start_late", "start_end", "reset_out", "start_s", "pair_early", "pair_late",
               "pair_end", "pair_null", "residual"]
START_EARLY_S = 10e-6
START_LATE_S = 12e-6
START_END_S = 44e-6
# 20 pA of leakage moves OUT by 0.03 mV in two microseconds, and the loop's recovery far more
START_SETTLED_V = 0.5e-3


def start_figures(text, cint, rout, run="start"):
    """Start level, reset level, S's offset and the dark current of a line with no bench current.

    OUT is read 10, 12 and 44 us after CLAMP falls (start_early, start_late, start_end), once the loop has
    recovered from the switches' charge and before SH starts to track. The pair's charge since its null (the
    integral of its supply currents from CLAMP falling) is taken off at Cint. The line through the first and
    last readings gives the dark current and, taken back to the edge, the start level. The reading at 12 us
    must lie on it. The dark current less S's offset over the output resistance is the leakage, since the
    model adds that share itself.
    """
    found = printed(text, START_NAMES, run)
    if cint <= 0 or rout <= 0:
        raise MeasurementError(f"{run}: needs a positive Cint and output resistance, "
                               f"not {cint:.4g} F and {rout:.4g} Ohm")
    offset = found["pair_null"] + found["residual"]

    def corrected(name, pair, seconds):
        return found[name] - (found[pair] - offset * seconds) / cint

    early = corrected("start_early", "pair_early", START_EARLY_S)
    late = corrected("start_late", "pair_late", START_LATE_S)
    end = corrected("start_end", "pair_end", START_END_S)
    slope = (end - early) / (START_END_S - START_EARLY_S)
    off_line = late - early - slope * (START_LATE_S - START_EARLY_S)
    if abs(off_line) > START_SETTLED_V:
        raise MeasurementError(f"{run}: OUT at {1e6 * START_LATE_S:.0f} us is {1e3 * off_line:.3f} mV off its dark "
                               "ramp with the pair's charge taken off, the loop has not settled")
    return {
        "start_v": Figure(early - slope * START_EARLY_S, run),
        "reset_v": Figure(found["reset_out"], run),
        "s_offset_v": Figure(found["start_s"], run),
        "leakage_a": Figure(slope * cint - found["start_s"] / rout, run),
    }


def follower_names():
    return [f"follower_{name}{level}" for level in range(1, FOLLOWER_LEVELS + 1)
            for name in ("out", "hold_early", "hold", "hold_late", "aout")]


def follower_figures(text, run="follower", spacing=2e-6):
    """Hold step, droop and the follower's line from copies holding different OUT levels.

    Each copy gives OUT before the hold, H one and three microseconds after it (hold_early, hold_late) and at
    the read (hold), and AOUT at the read. The droop is a line in H, since the leakage into H follows its
    level, and the follower's line is AOUT against H at the read.
    """
    found = printed(text, follower_names(), run)
    levels = range(1, FOLLOWER_LEVELS + 1)
    outs = [found[f"follower_out{level}"] for level in levels]
    earlies = [found[f"follower_hold_early{level}"] for level in levels]
    holds = [found[f"follower_hold{level}"] for level in levels]
    aouts = [found[f"follower_aout{level}"] for level in levels]
    droops = [(found[f"follower_hold_late{level}"] - early) / spacing for level, early in zip(levels, earlies)]
    droop_slope, droop = least_squares(earlies, droops)
    steps = [early - rate * spacing / 2 - out for early, rate, out in zip(earlies, droops, outs)]
    gain, offset = least_squares(holds, aouts)
    if gain <= 0:
        raise MeasurementError(f"{run}: AOUT falls as H rises")
    return {
        "hold_step_v": Figure(sum(steps) / len(steps), run),
        "hold_droop_v_per_s": Figure(droop, run),
        "hold_droop_slope_per_s": Figure(droop_slope, run),
        "follower_gain": Figure(gain, run),
        "follower_offset_v": Figure(offset, run),
    }


def column_check(figures, column_cint, run):
    """The capacitance that the column shows at S against the bank's code 16.

    The AC probe at S reads the column's small-signal integrating capacitance. It read 0.1 % below the bank
    at tt and 0.5 % above it at ff_hot, while the slope of OUT in the column's transient agreed with the bank
    within 0.13 % at both, so the model keeps the bank and the probe only guards against a broken run.
    """
    bank = capacitance(figures, NOMINAL_CODE)
    if column_cint <= 0 or abs(column_cint / bank - 1) > COLUMN_BANK_LIMIT:
        raise MeasurementError(f"{run}: the column shows {1e15 * column_cint:.1f} fF at S where the bank gives "
                               f"{1e15 * bank:.1f} fF at code {NOMINAL_CODE}")
    return bank


def extract(logs):
    """Model figures from each block run's log, by run name: bank, static, start and follower."""
    figures = {}
    figures.update(bank_figures(logs.get("bank"), "bank"))
    loop, checks = static_figures(logs.get("static"), "static")
    figures.update(loop)
    checks["bank_cint_f"] = column_check(figures, checks["column_cint_f"], "static")
    figures.update(start_figures(logs.get("start"), capacitance(figures, NOMINAL_CODE), figures["rout_s_ohm"].value,
                                 "start"))
    figures.update(follower_figures(logs.get("follower"), "follower"))
    missing = [name for name in PARAMETERS if name not in figures]
    if missing:
        raise MeasurementError(f"no figure {', '.join(missing)}")
    return figures, checks


def to_json(figures):
    return json.dumps({name: {"value": figure.value, "run": figure.run} for name, figure in figures.items()},
                      indent=2, sort_keys=True)


def from_json(text):
    try:
        data = json.loads(text)
        figures = {name: Figure(float(entry["value"]), str(entry["run"])) for name, entry in data.items()}
    except (ValueError, TypeError, KeyError, AttributeError) as error:
        raise MeasurementError(f"figures: not a figure table ({error})") from None
    missing = [name for name in PARAMETERS if name not in figures]
    if missing:
        raise MeasurementError(f"figures: no {', '.join(missing)}")
    checked([figure.value for figure in figures.values()], "figures")
    return figures


def bench_text(figures, currents, code, timing):
    """Icarus bench: the sequencer drives the model, one current a line from its reset, held output read each line."""
    missing = [name for name in PARAMETERS if name not in figures]
    if missing:
        raise MeasurementError(f"model: no figure {', '.join(missing)}")
    if not 0 <= code < 1 << BITS:
        raise MeasurementError(f"trim code {code} is outside 0 to {(1 << BITS) - 1}")
    currents = checked(currents, "currents")
    nanoseconds = {name: 1e9 * timing[name] for name in ("clock", "first", "line", "read")}
    overrides = ",\n".join(f"        .{parameter}({figures[name].value:.12e})"
                           for name, parameter in PARAMETERS.items())
    events = []
    for index, current in enumerate(currents):
        start = nanoseconds["first"] + index * nanoseconds["line"] + 1000
        read = nanoseconds["first"] + (index + 1) * nanoseconds["line"] + nanoseconds["read"]
        events.append((start, f"current_a = {current:.12e};"))
        # a picosecond late, so that the model's own update at the read time has run
        events.append((read + 1e-3, f"$display(\"held{index + 1} = %.9e\", aout_v);"))
    steps = [f"        #({time:.3f} - $realtime) {action}" for time, action in sorted(events)]
    return f"""`timescale 1ns / 1ps

module model_bench;
    logic clock = 1'b1;
    logic reset_n = 1'b0;
    logic rst, rstd, clamp, intg, sh, line;
    real current_a = 0.0;
    real out_v, aout_v;

    throic_seq sequencer (.clock, .reset_n, .rst, .rstd, .clamp, .intg, .sh, .line);
    throic_column_model #(
{overrides}
    ) column (.rst, .rstd, .clamp, .intg, .sh, .trim(5'd{code}), .current_a, .out_v, .aout_v);

    // rising clock edges on whole periods, reset released between them as in the column benches
    always #({nanoseconds["clock"] / 2:.3f}) clock = ~clock;

    initial begin
        #({nanoseconds["first"] - 49:.3f}) reset_n = 1'b1;
{chr(10).join(steps)}
        $finish;
    end
endmodule
"""


def held_outputs(text, count):
    found = printed(text, [f"held{line}" for line in range(1, count + 1)], "model")
    return [found[f"held{line}"] for line in range(1, count + 1)]


def run_model(figures, currents, code, folder, timing=None):
    """Held outputs of the real-number model in Icarus, one line a current, at a trim code."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    timing = timing or line_timing()
    (folder / "model_bench.sv").write_text(bench_text(figures, currents, code, timing))
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "model.vvp", *map(str, SOURCES), "model_bench.sv"],
                              cwd=folder, capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode:
        raise MeasurementError(f"model: iverilog exited with {compiled.returncode}; see {folder}/compile.log")
    done = subprocess.run(["vvp", "-n", "model.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise MeasurementError(f"model: vvp exited with {done.returncode}; see {folder}/run.log")
    return held_outputs(done.stdout, len(currents))


def worst_error_pct(model, transistors, full_scale=FULL_SCALE_V):
    """Largest difference between model and transistor held outputs, in percent of full scale."""
    model = checked(model, "model outputs")
    transistors = checked(transistors, "transistor outputs", count=len(model))
    return max(abs(a - b) for a, b in zip(model, transistors)) / full_scale * 100
