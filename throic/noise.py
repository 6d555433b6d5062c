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
POINTS_PER_DECADE = 100
REFERENCE_HZ = 10e3
SLOPE_TOLERANCE = 0.02

# A camera's temporal noise is recorded over about 10 s of frames, so flicker noise below 0.1 Hz
# shows as a drift of the mean rather than as readout noise. The records also give the other starts.
START_HZ = 0.1
RECORDED_STARTS_HZ = (1.0, 0.01)


def window_weight(frequency, window):
    return 4 * numpy.sin(numpy.pi * frequency * window) ** 2


def integrated_variance(frequency, density, window):
    """Output variance of the difference of two samples a window apart.

    The density is in V/sqrt(Hz). Below DENSE_PERIODS / window the window's
    weight is applied on a fine grid, interpolating the spectrum log-log. The
    grid is linear, to follow the weight's periods, and also logarithmic, so
    that a spectrum that climbs steeply at low frequencies (flicker current
    integrated on Cint) is followed decade by decade. Above that frequency the
    weight averages to 2.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    power = numpy.asarray(density, dtype=float) ** 2
    if numpy.any(frequency <= 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise MeasurementError("frequencies must be positive and rising")
    if numpy.any(power <= 0):
        raise MeasurementError("the spectrum must be positive")
    split = min(DENSE_PERIODS / window, frequency[-1])
    decades = math.log10(split / frequency[0])
    fine = numpy.union1d(
        numpy.linspace(frequency[0], split, int(DENSE_PERIODS * POINTS_PER_PERIOD) + 1),
        numpy.geomspace(frequency[0], split, int(POINTS_PER_DECADE * decades) + 2))
    fine_power = numpy.exp(numpy.interp(numpy.log(fine), numpy.log(frequency), numpy.log(power)))
    variance = numpy.trapezoid(fine_power * window_weight(fine, window), fine)
    if split < frequency[-1]:
        upper = frequency >= split
        grid = numpy.concatenate(([split], frequency[upper]))
        grid_power = numpy.exp(numpy.interp(numpy.log(grid), numpy.log(frequency), numpy.log(power)))
        variance += 2 * numpy.trapezoid(grid_power, grid)
    return float(variance)


def band_from(frequency, density, start):
    """The spectrum from a start frequency up, with a point at the start interpolated log-log."""
    frequency = numpy.asarray(checked(frequency, "frequency", least=2), dtype=float)
    density = numpy.asarray(checked(density, "density", count=len(frequency)), dtype=float)
    if numpy.any(frequency <= 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise MeasurementError("frequencies must be positive and rising")
    if numpy.any(density <= 0):
        raise MeasurementError("the spectrum must be positive")
    if not frequency[0] * (1 - 1e-9) <= start < frequency[-1]:
        raise MeasurementError(f"the spectrum spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                               f"not from {start:.3g} Hz")
    above = frequency > start
    at_start = numpy.exp(numpy.interp(math.log(start), numpy.log(frequency), numpy.log(density)))
    return numpy.concatenate(([start], frequency[above])), numpy.concatenate(([at_start], density[above]))


def integration_capacitance(frequency, transimpedance, at=REFERENCE_HZ):
    """Integration capacitance from the transimpedance of a probe current at S.

    The magnitude must fall as 1/f between a decade below the reference
    frequency and the reference, within SLOPE_TOLERANCE, or the response there
    is no integrator's and no capacitance is given.
    """
    frequency = numpy.asarray(checked(frequency, "frequency", least=2))
    magnitude = numpy.asarray(checked(transimpedance, "transimpedance", count=len(frequency)))
    if numpy.any(frequency <= 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise MeasurementError("frequencies must be positive and rising")
    if numpy.any(magnitude <= 0):
        raise MeasurementError("the transimpedance must be positive")
    if not frequency[0] <= at / 10 or not at <= frequency[-1]:
        raise MeasurementError(f"the transimpedance must span {at / 10:.3g} to {at:.3g} Hz")
    log_magnitude = numpy.interp(numpy.log([at / 10, at]), numpy.log(frequency), numpy.log(magnitude))
    low, high = 1 / (2 * numpy.pi * numpy.array([at / 10, at]) * numpy.exp(log_magnitude))
    if abs(low / high - 1) > SLOPE_TOLERANCE:
        raise MeasurementError(f"the transimpedance gives {low:.4g} F at {at / 10:.3g} Hz and {high:.4g} F "
                               f"at {at:.3g} Hz, not an integrator")
    return float(high)


def integrator_density(frequency, density, transimpedance, cint, below=REFERENCE_HZ):
    """Output noise density with the part below a frequency referred to an ideal integrator.

    The AC solution of the integrating state keeps the leakage conductances of
    the open switches and junctions at X and S. Their time constants are
    milliseconds long, so they bend the transimpedance below a few tens of
    hertz but cannot act within one integration window. Below the given
    frequency the output noise is divided by the measured transimpedance and
    multiplied by that of an ideal integrator, 1 / (2 pi f Cint).
    """
    frequency = numpy.asarray(checked(frequency, "frequency", least=2))
    density = numpy.asarray(checked(density, "density", count=len(frequency)))
    magnitude = numpy.asarray(checked(transimpedance, "transimpedance", count=len(frequency)))
    if numpy.any(magnitude <= 0) or cint <= 0:
        raise MeasurementError("the transimpedance and integration capacitance must be positive")
    ideal = 1 / (2 * numpy.pi * frequency * cint)
    return numpy.where(frequency < below, density * ideal / magnitude, density)


def readout_electrons(frequency, density, cint, temperature_c, sampled=(), window=WINDOW_S, start=None):
    frequency = checked(frequency, "frequency", least=10)
    density = checked(density, "density", count=len(frequency))
    if start is not None:
        frequency, density = band_from(frequency, density, start)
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


def start_figure(start):
    """Name of the readout figure integrated from another start, readout_from_0p01hz_e for 0.01 Hz."""
    return "readout_from_" + f"{start:g}".replace(".", "p") + "hz_e"


def report(total, parts, start=None, others=()):
    """Print the figure, its parts, and the totals from other starts as (start, total) pairs."""
    band = f" from {start:g} Hz" if start is not None else ""
    print(f"estimate from .noise in the integrating state{band}, weighted by the 50 us window, plus kT/C terms")
    for name, value in parts.items():
        print(f"noise_{name}_e = {value:.5g}")
    print(f"readout_e = {total:.5g}")
    for other, value in others:
        print(f"{start_figure(other)} = {value:.5g}")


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
    parser.add_argument("--start", type=float, help="lowest frequency in Hz, the spectrum's first by default")
    args = parser.parse_args(argv)
    try:
        frequency, density = read_columns(args.spectrum, 2)
        total, parts = readout_electrons(frequency, density, args.cint, args.temperature, args.sampled,
                                         start=args.start)
    except MeasurementError as error:
        sys.exit(f"noise: {error}")
    report(total, parts, args.start)


if __name__ == "__main__":
    main()
