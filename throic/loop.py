import argparse
import math
import sys

import numpy

from throic import MeasurementError
from throic.series import checked, read_columns

RUN_COLUMNS = 7


def loop_gain(series, shunt, shunt_current=1.0):
    """Loop gain at a break from a series voltage run and a shunt current run.

    Each run is (drive, ret, current): the voltage on the side that drives the
    amplifier's input, the voltage on the return side, and the current in the
    series source from the drive side to the return side. In the shunt run a
    current shunt_current enters the return side. The two runs give the
    admittance matrix of the network seen from the two sides of the break, and
    the loop gain is Middlebrook's general result, (y21 - y12) / (y11 + 2 y12 + y22),
    which Tian's method also gives. It keeps the loading of both sides, and 1 + T
    vanishes at the poles of the closed loop.
    """
    (drive_v, return_v, series_i), (drive_s, return_s, shunt_i) = (
        [numpy.asarray(values, dtype=complex) for values in run] for run in (series, shunt))
    into_drive = (-series_i, -shunt_i)
    into_return = (series_i, shunt_i + shunt_current)
    determinant = drive_v * return_s - drive_s * return_v
    if numpy.any(numpy.abs(determinant) == 0):
        raise MeasurementError("the two injections are not independent")
    y11 = (into_drive[0] * return_s - into_drive[1] * return_v) / determinant
    y12 = (into_drive[1] * drive_v - into_drive[0] * drive_s) / determinant
    y21 = (into_return[0] * return_s - into_return[1] * return_v) / determinant
    y22 = (into_return[1] * drive_v - into_return[0] * drive_s) / determinant
    return (y21 - y12) / (y11 + 2 * y12 + y22)


def phase_margin(frequency, gain):
    """Unity-gain frequency and phase margin of a loop gain.

    The loop must be negative feedback above unity at the first frequency, and
    its magnitude must fall through unity within the sweep. Where it crosses
    unity more than once, the last crossing gives the frequency and the worst
    crossing the margin.
    """
    frequency = numpy.asarray(checked(frequency, "frequency", least=3))
    gain = numpy.asarray(gain, dtype=complex)
    if len(gain) != len(frequency) or not numpy.all(numpy.isfinite(gain)):
        raise MeasurementError("the loop gain must be finite at every frequency")
    if numpy.any(frequency <= 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise MeasurementError("frequencies must be positive and rising")
    magnitude = numpy.log(numpy.abs(gain))
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    if magnitude[0] <= 0:
        raise MeasurementError(f"loop gain {math.exp(magnitude[0]):.3g} at {frequency[0]:.3g} Hz, below unity")
    if abs(phase[0]) >= 90:
        raise MeasurementError(f"loop gain phase {phase[0]:.1f} deg at {frequency[0]:.3g} Hz, not negative feedback")
    above = magnitude > 0
    crossings = numpy.flatnonzero(above[:-1] != above[1:])
    if not len(crossings) or above[-1]:
        raise MeasurementError("the loop gain does not fall through unity within the sweep")
    log_frequency = numpy.log(frequency)
    margins = []
    for index in crossings:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        at = log_frequency[index] + share * (log_frequency[index + 1] - log_frequency[index])
        margins.append((math.exp(at), 180 + phase[index] + share * (phase[index + 1] - phase[index])))
    return margins[-1][0], min(margin for _, margin in margins)


def read_run(path):
    frequency, *parts = read_columns(path, RUN_COLUMNS)
    values = [numpy.asarray(parts[2 * index]) + 1j * numpy.asarray(parts[2 * index + 1]) for index in range(3)]
    return frequency, values


def state_margin(series_path, shunt_path):
    frequency, series = read_run(series_path)
    shunt_frequency, shunt = read_run(shunt_path)
    if len(frequency) != len(shunt_frequency) or not numpy.allclose(frequency, shunt_frequency, rtol=1e-6):
        raise MeasurementError(f"{series_path} and {shunt_path} are not on one frequency grid")
    return phase_margin(frequency, loop_gain(series, shunt))


def worst(margins):
    values = checked(margins, "phase margins")
    return min(values)


def report(states, groups):
    """Print each state's figures, then the worst margin of each group whose states all ran.

    states maps a state's name to (unity-gain frequency, margin) or to the
    MeasurementError that stopped it; groups maps a printed figure to its
    states. Returns False when any state failed.
    """
    complete = True
    for name, result in states.items():
        if isinstance(result, MeasurementError):
            print(f"loop {name}: {result}", file=sys.stderr)
            complete = False
            continue
        print(f"ugf_{name}_hz = {result[0]:.5g}")
        print(f"pm_{name}_deg = {result[1]:.4g}")
    for figure, members in groups.items():
        results = [states.get(name) for name in members]
        if all(isinstance(result, tuple) for result in results):
            print(f"{figure} = {worst([result[1] for result in results]):.4g}")
    return complete


def main(argv=None):
    parser = argparse.ArgumentParser(description="unity-gain frequency and phase margin from two injections at a break")
    parser.add_argument("series", help="frequency, then the real and imaginary parts of the drive side's voltage, "
                        "the return side's voltage and the series source's current, with 1 V in series")
    parser.add_argument("shunt", help="the same columns with 1 A into the return side")
    args = parser.parse_args(argv)
    try:
        frequency, margin = state_margin(args.series, args.shunt)
    except MeasurementError as error:
        sys.exit(f"loop: {error}")
    print(f"ugf_hz = {frequency:.5g}")
    print(f"pm_deg = {margin:.4g}")


if __name__ == "__main__":
    main()
