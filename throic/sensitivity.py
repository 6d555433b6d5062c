import math

import numpy

from throic import MeasurementError
from throic.noise import ELECTRON, WINDOW_S, integrated_variance
from throic.series import checked

# each pin may add at most this share of the readout noise's variance
NOISE_SHARE = 0.1
# the transfer from a pin at low frequency must agree with the DC slope
AGREEMENT = 0.05
LOW_HZ = 10.0


def slope_na_per_mv(up, down, step):
    """Current into S per mV of a pin, from the currents at the pin stepped up and down by step volts."""
    up, down, step = checked([up, down, step], "pin steps")
    if step <= 0:
        raise MeasurementError("the pin step must be positive")
    return 1e6 * (up - down) / (2 * step)


def current_transfer(frequency, pin_out, probe_out):
    """Current at S per volt of a pin over frequency: the pin's output over the probe's transimpedance."""
    frequency = checked(frequency, "frequency", least=2)
    pin_out = checked(pin_out, "pin transfer", count=len(frequency))
    probe_out = checked(probe_out, "transimpedance", count=len(frequency))
    if any(value <= 0 for value in probe_out):
        raise MeasurementError("the transimpedance must be positive")
    return [pin / probe for pin, probe in zip(pin_out, probe_out)]


def noise_limit(frequency, transfer, budget_e, share=NOISE_SHARE, window=WINDOW_S):
    """White noise density of a pin, in V/sqrt(Hz), whose charge on the window is share of the budget's variance.

    The transfer is the current at S per volt of the pin. An ideal integrator turns it into charge, and the
    window's difference of two samples weighs it as the readout noise is weighed.
    """
    frequency = numpy.asarray(checked(frequency, "frequency", least=2))
    transfer = numpy.asarray(checked(transfer, "pin transfer", count=len(frequency)))
    budget_e, share = checked([budget_e, share], "noise budget")
    if budget_e <= 0 or not 0 < share <= 1:
        raise MeasurementError("the budget must be positive and its share between 0 and 1")
    if numpy.any(transfer <= 0):
        raise MeasurementError("the pin transfer must be positive")
    charge = integrated_variance(frequency, transfer / (2 * math.pi * frequency), window)
    return math.sqrt(share) * budget_e * ELECTRON / math.sqrt(charge)


def band_rms(density, window=WINDOW_S):
    """A white density as an rms value over the window's noise bandwidth, 1 / (2 window)."""
    density, window = checked([density, window], "density")
    return density * math.sqrt(1 / (2 * window))


def agreement_faults(name, frequency, transfer, slope):
    """Why the small-signal transfer of a pin does not confirm its DC slope at LOW_HZ."""
    frequency = checked(frequency, "frequency", least=2)
    transfer = checked(transfer, "pin transfer", count=len(frequency))
    slope = checked([slope], "slope")[0]
    low = float(numpy.interp(math.log(LOW_HZ), numpy.log(frequency), transfer))
    dc = abs(slope) * 1e-6
    if dc == 0 or abs(low - dc) > AGREEMENT * dc:
        return [f"{name}: {1e6 * low:.4g} nA/mV at {LOW_HZ:g} Hz against {abs(slope):.4g} nA/mV at DC"]
    return []
