import argparse
import sys

import numpy

from throic import MeasurementError
from throic.series import checked, least_squares, read_columns

GRID_S = 0.1e-6


def resampled(times, outputs, start, stop, step=GRID_S):
    """OUT on a uniform grid from start to stop, linear between the simulator's points.

    The simulator's points crowd around every edge, so a fit on them weighs a short
    glitch far more than the ramp. A grid gives each part of the window its length.
    """
    times = checked(times, "times", least=2)
    outputs = checked(outputs, "outputs", count=len(times))
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasurementError("times fall")
    if not times[0] <= start < stop <= times[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is not inside the run, "
                               f"{times[0]:.4g} to {times[-1]:.4g} s")
    count = int((stop - start) / step + 1e-9) + 1
    if count < 3:
        raise MeasurementError("the window holds fewer than three grid points")
    grid = [start + index * step for index in range(count)]
    return grid, [float(value) for value in numpy.interp(grid, times, outputs)]


def input_leakage(times, outputs, dark, signal, signal_current):
    """Leakage out of S referred to the input, from a dark line and a line with a known current.

    dark and signal are the (start, stop) windows of the two lines in one waveform of OUT.
    Current drawn out of S makes OUT rise, so a positive result is current out of S. The
    signal line measures the integration capacitance in the same run.
    """
    if signal_current == 0:
        raise MeasurementError("the signal current must not be zero")
    dark_slope, _ = least_squares(*resampled(times, outputs, *dark))
    signal_slope, _ = least_squares(*resampled(times, outputs, *signal))
    step = signal_slope - dark_slope
    if abs(step) * (signal[1] - signal[0]) < 1e-6 or (step > 0) != (signal_current > 0):
        raise MeasurementError("the signal line does not ramp away from the dark line in the sense of its current")
    capacitance = signal_current / step
    return dark_slope * capacitance, capacitance


def report(leakage, capacitance):
    print(f"cint_pf = {capacitance * 1e12:.5g}")
    print(f"leak_sign = {1 if leakage >= 0 else -1}")
    print(f"dark_pa = {abs(leakage) * 1e12:.5g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="input-referred leakage from a dark and a signal line of OUT")
    parser.add_argument("wave", help="two columns: time in s, OUT in V")
    parser.add_argument("--dark", type=float, nargs=2, required=True, metavar=("START", "STOP"),
                        help="window of the dark line in s")
    parser.add_argument("--signal", type=float, nargs=2, required=True, metavar=("START", "STOP"),
                        help="window of the line with the signal current in s")
    parser.add_argument("--current", type=float, required=True, help="signal current out of S in A")
    args = parser.parse_args(argv)
    try:
        leakage, capacitance = input_leakage(*read_columns(args.wave, 2), args.dark, args.signal, args.current)
    except MeasurementError as error:
        sys.exit(f"leak: {error}")
    report(leakage, capacitance)


if __name__ == "__main__":
    main()
