import re

from throic import MeasurementError
from throic.series import checked
from throic.timing import line_timing

BIAS_V = 0.05
BIAS_TOLERANCE_V = 0.5e-3
# at 125 C the active bolometer heats through the search window, so its current ramps by about 25 pA a
# microsecond and the servos trail it by about 20 pA
RESIDUAL_LIMIT_A = 50e-12
PIN_DRIFT_LIMIT_V = 1e-3
WINDOW_S = line_timing()["window"]
WINDOW_TOLERANCE_S = 0.2e-6
OUT_RANGE_V = (0.15, 0.55)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|time reversal|failed!",
                     re.IGNORECASE)


def failures(log):
    return [line.strip() for line in log.splitlines() if FAILURE.search(line)]


def figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"no figure {', '.join(missing)}")
    return {name: checked([found[name]], name)[0] for name in names}


def delivered_current(sink, pad_start, pad_end, start, end, pad):
    """Mean current through the calibration device over a window: the sink's mean, less what the pad gave up."""
    sink, pad_start, pad_end, start, end, pad = checked([sink, pad_start, pad_end, start, end, pad], "calibration window")
    if end <= start:
        raise MeasurementError(f"the window ends at {end:.6g} s, not after its start at {start:.6g} s")
    if pad <= 0:
        raise MeasurementError("the calibration pad needs a positive capacitance")
    return sink + pad * (pad_end - pad_start) / (end - start)


def window_faults(start, end):
    start, end = checked([start, end], "integration window")
    if abs(end - start - WINDOW_S) > WINDOW_TOLERANCE_S:
        return [f"the integration window lasts {1e6 * (end - start):.3f} us, not {1e6 * WINDOW_S:.1f} us"]
    return []


def bias_faults(active, residual, pins, searched, residual_limit=RESIDUAL_LIMIT_A):
    """Why the bias search cannot be trusted: its own end state, and how far the run moved the pins it was given."""
    residual, residual_limit = checked([residual, residual_limit], "bias")
    faults = pin_faults(active, pins, searched)
    if abs(residual) > residual_limit:
        faults.append(f"{1e12 * residual:.1f} pA of dark current is left at S")
    return faults


def pin_faults(active, pins, searched):
    """The active bolometer's bias and how far a run moved the pins it was given, for a run whose lines carry
    signal from the start, where no dark current can be read."""
    active = checked([active], "bias")[0]
    pins = checked(pins, "pins", count=2)
    searched = checked(searched, "searched pins", count=2)
    faults = []
    if abs(active - BIAS_V) > BIAS_TOLERANCE_V:
        faults.append(f"the active bolometer sits at {1000 * active:.3f} mV, not 50 mV")
    for name, pin, start in zip(("VGI", "VGS"), pins, searched):
        if abs(pin - start) > PIN_DRIFT_LIMIT_V:
            faults.append(f"{name} moved {1000 * (pin - start):.2f} mV from the search's {start:.4f} V")
    return faults


def out_faults(outputs):
    low, high = OUT_RANGE_V
    return [f"OUT ends a line at {out:.3f} V, outside {low} to {high} V"
            for out in checked(outputs, "OUT") if not low <= out <= high]


def reach_faults(wanted, measured, tolerance):
    wanted, measured = checked([wanted, measured], "current")
    if abs(measured - wanted) > tolerance * abs(wanted):
        return [f"{1e9 * measured:.4f} nA reached S where {1e9 * wanted:.4g} nA was meant"]
    return []


def dark_referenced(held, dark):
    """Held outputs less the dark run's outputs of the same lines, so that a drift from line to line cancels."""
    held = checked(held, "held outputs")
    dark = checked(dark, "dark outputs", count=len(held))
    return [value - reference for value, reference in zip(held, dark)]


def output_resistance_mohm(step, base, stepped):
    """Resistance at a node from the currents of its forcing source at two levels, step volts apart."""
    step, base, stepped = checked([step, base, stepped], "output resistance")
    if step == 0:
        raise MeasurementError("the two levels are the same")
    if base == stepped:
        raise MeasurementError("the current did not change with the level")
    return 1e-6 * abs(step / (stepped - base))
