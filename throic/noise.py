import argparse
import math
import sys

import numpy

from throic import MeasurementError
from throic.series import checked, read_columns

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
WINDOW_S = 50e-6
DENSE_PERIODS = 400
POINTS_PER_PERIOD = 40


def window_weight(frequency, window):
    return 4 * numpy.sin(numpy.pi * frequency * window) ** 2


def integrated_variance(frequency, density, window):
    """Output variance of the difference of two samples a window apart.

    The density is in V/sqrt(Hz). Below DENSE_PERIODS / window the window's
    weight is applied on a fine linear grid with log-log interpolation of the
    spectrum; above it the weight averages to 2.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    power = numpy.asarray(density, dtype=float) ** 2
    if numpy.any(frequency <= 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise MeasurementError("frequencies must be positive and rising")
    if numpy.any(power <= 0):
        raise MeasurementError("the spectrum must be positive")
    split = min(DENSE_PERIODS / window, frequency[-1])
    fine = numpy.linspace(frequency[0], split, int(DENSE_PERIODS * POINTS_PER_PERIOD) + 1)
    fine_power = numpy.exp(numpy.interp(numpy.log(fine), numpy.log(frequency), numpy.log(power)))
    variance = numpy.trapezoid(fine_power * window_weight(fine, window), fine)
    if split < frequency[-1]:
        upper = frequency >= split
        grid = numpy.concatenate(([split], frequency[upper]))
        grid_power = numpy.exp(numpy.interp(numpy.log(grid), numpy.log(frequency), numpy.log(power)))
        variance += 2 * numpy.trapezoid(grid_power, grid)
    return float(variance)


def readout_electrons(frequency, density, cint, temperature_c, sampled=(), window=WINDOW_S):
    frequency = checked(frequency, "frequency", least=10)
    density = checked(density, "density", count=len(frequency))
    if cint <= 0 or window <= 0:
        raise MeasurementError("integration capacitance and window must be positive")
    kelvin = temperature_c + 273.15
    if kelvin <= 0:
        raise MeasurementError("temperature below absolute zero")
    spectrum = cint * math.sqrt(integrated_variance(frequency, density, window)) / ELECTRON
    parts = {"spectrum": spectrum}
    for index, (capacitance, gain) in enumerate(sampled):
        if capacitance <= 0:
            raise MeasurementError("a sampled capacitance must be positive")
        parts[f"sampled{index}"] = abs(gain) * math.sqrt(BOLTZMANN * kelvin * capacitance) / ELECTRON
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    return total, parts


def report(total, parts):
    print("estimate from .noise in the integrating state, weighted by the 50 us window, plus kT/C terms")
    for name, value in parts.items():
        print(f"noise_{name}_e = {value:.5g}")
    print(f"readout_e = {total:.5g}")


def parse_sampled(text):
    try:
        capacitance, gain = (float(field) for field in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected CAPACITANCE:GAIN, got {text!r}") from None
    return capacitance, gain


def main(argv=None):
    parser = argparse.ArgumentParser(description="readout noise in electrons from an output noise spectrum")
    parser.add_argument("spectrum", help="two columns: frequency in Hz, output noise in V/sqrt(Hz)")
    parser.add_argument("--cint", type=float, required=True, help="integration capacitance in F")
    parser.add_argument("--temperature", type=float, required=True, help="die temperature in C")
    parser.add_argument("--sampled", type=parse_sampled, action="append", default=[],
                        help="kT/C term as CAPACITANCE:GAIN, gain from sampled charge to input charge")
    args = parser.parse_args(argv)
    try:
        frequency, density = read_columns(args.spectrum, 2)
        total, parts = readout_electrons(frequency, density, args.cint, args.temperature, args.sampled)
    except MeasurementError as error:
        sys.exit(f"noise: {error}")
    report(total, parts)


if __name__ == "__main__":
    main()
