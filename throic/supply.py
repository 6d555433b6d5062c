import numpy

from throic import MeasurementError
from throic.noise import WINDOW_S
from throic.series import checked

# Below 1 Hz the AC solution of the integrating state follows the leakage conductances at X and S (a
# resonance near 0.2 Hz at 125 C) that a column reset every line never reaches, and a slower ripple is a
# constant through one window. The weight of a ripple on the difference of two samples a window apart,
# 4 sin^2(pi f T), peaks at 1 / (2 T), and above it a ripple current at S averages out within the window.
BAND_HZ = (1.0, 1 / (2 * WINDOW_S))


def input_referred(frequency, per_volt, per_ampere, band=BAND_HZ):
    """Worst supply sensitivity referred to the input in A/V, and the frequency where it falls.

    per_volt is the output per volt on the supply and per_ampere the output per ampere at S, both
    magnitudes on one frequency grid that must span the band.
    """
    frequency = numpy.asarray(checked(frequency, "frequency", least=2))
    per_volt = numpy.asarray(checked(per_volt, "output per volt", count=len(frequency)))
    per_ampere = numpy.asarray(checked(per_ampere, "output per ampere", count=len(frequency)))
    if numpy.any(frequency <= 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise MeasurementError("frequencies must be positive and rising")
    if numpy.any(per_volt < 0) or numpy.any(per_ampere <= 0):
        raise MeasurementError("the output per ampere must be positive and the output per volt not negative")
    low, high = band
    if not frequency[0] * (1 - 1e-9) <= low < high <= frequency[-1] * (1 + 1e-9):
        raise MeasurementError(f"the sweep spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                               f"not the band {low:.3g} to {high:.3g} Hz")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    ratio = per_volt[inside] / per_ampere[inside]
    worst = int(numpy.argmax(ratio))
    return float(ratio[worst]), float(frequency[inside][worst])
