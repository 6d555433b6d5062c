import math
import re

from throic import MeasurementError
from throic.series import checked

# NB of the reference at the end of the ramp against the loop's own operating points
POINT_TOLERANCE_V = 5e-3


def first_line(ramp, first, line):
    """The first line, counted from 1 at the sequencer's first hold, that starts after the ramp has ended."""
    ramp, first, line = checked([ramp, first, line], "line timing")
    if line <= 0:
        raise MeasurementError("a line needs a positive length")
    if ramp < first:
        return 1
    return math.floor((ramp - first) / line) + 2


def start_error_mv(first, settled):
    """Largest distance of the first held lines from the settled ones, in mV, in the order dark then signal."""
    first = checked(first, "first lines", count=2)
    settled = checked(settled, "settled lines", count=2)
    return 1000 * max(abs(value - reference) for value, reference in zip(first, settled))


def crossings(levels, outputs):
    """Levels where a broken loop's output meets its input, interpolated between sweep points."""
    levels = checked(levels, "loop input", least=2)
    outputs = checked(outputs, "loop output", count=len(levels))
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise MeasurementError("the loop input must rise through the sweep")
    gaps = [output - level for level, output in zip(levels, outputs)]
    found = []
    for index in range(len(gaps) - 1):
        low, high = gaps[index], gaps[index + 1]
        if low == 0:
            found.append(levels[index])
        elif low * high < 0:
            found.append(levels[index] + low * (levels[index + 1] - levels[index]) / (low - high))
    if gaps[-1] == 0:
        found.append(levels[-1])
    return found


def point_faults(points, level, tolerance=POINT_TOLERANCE_V):
    """Why a reference at this NB level is not at its intended point, the loop's highest crossing."""
    points = checked(points, "operating points")
    level = checked([level], "NB")[0]
    intended = max(points)
    if abs(level - intended) > tolerance:
        return [f"NB sits at {1000 * level:.1f} mV, not at the intended point of {1000 * intended:.1f} mV "
                f"(the loop's points are {', '.join(f'{1000 * point:.1f}' for point in points)} mV)"]
    return []


# kit's mismatch (sg13g2_moslv_mismatch.lib): threshold in V um, current factor in um, width and length in m
MISMATCH = {"sg13_lv_nmos": (0.0039, 0.005, 4e-9, 2e-9), "sg13_lv_pmos": (0.0022, 0.0033, 4e-9, 2e-9)}
SIZE = re.compile(r"([-+0-9.eE]+)([munpf]?)")
SCALE = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def size(text):
    match = SIZE.fullmatch(text)
    if not match:
        raise MeasurementError(f"cannot read the size {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def mismatch_shift(model, width, length, count, sigmas, direction):
    """Threshold shift, current factor, width and length of a device moved by sigmas of the kit's mismatch.

    A positive threshold shift weakens both device types in the kit's PSP model; direction +1 strengthens
    the device and -1 weakens it.
    """
    if model not in MISMATCH:
        raise MeasurementError(f"no mismatch figures for {model}")
    if direction not in (1, -1):
        raise MeasurementError(f"direction {direction} is neither 1 nor -1")
    width, length, count, sigmas = checked([width, length, count, sigmas], "device size")
    if width <= 0 or length <= 0 or count < 1:
        raise MeasurementError(f"a {model} of {width:g} by {length:g} m cannot be shifted")
    threshold, factor, narrow, short = MISMATCH[model]
    root_area = math.sqrt(count * width * length * 1e12)
    return (-direction * sigmas * threshold / root_area, 1 + direction * sigmas * factor / root_area,
            width + direction * sigmas * narrow, length - direction * sigmas * short)


def shift_line(line, sigmas, direction):
    """A kit MOS instance line rewritten onto the shifted model of the same name."""
    fields = line.split()
    models = [index for index, field in enumerate(fields) if field in MISMATCH]
    if len(fields) < 6 or models != [5]:
        raise MeasurementError(f"not a four-terminal kit MOS line: {line!r}")
    values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
    missing = [key for key in ("w", "l") if key not in values]
    if missing:
        raise MeasurementError(f"{fields[0]} has no {', '.join(missing)}")
    threshold, factor, width, length = mismatch_shift(fields[5], size(values["w"]), size(values["l"]),
                                                      size(values.get("m", "1")), sigmas, direction)
    values.update(w=f"{width:.6g}", l=f"{length:.6g}", shift=f"{threshold:.6g}", gain=f"{factor:.6g}")
    return " ".join([*fields[:5], f"{fields[5]}_shifted", *(f"{key}={value}" for key, value in values.items())])
