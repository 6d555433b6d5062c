import math

import numpy
import pytest

from throic import MeasurementError
from throic.supply import BAND_HZ, input_referred

CINT = 1.3e-12


def sweep():
    frequency = numpy.logspace(-1, 6, 141)
    per_ampere = 1 / (2 * math.pi * frequency * CINT)
    return frequency, per_ampere


def test_a_conductance_to_the_supply_reads_its_value():
    # 1 nS from VDD to S puts 1 nA/V into S at every frequency
    frequency, per_ampere = sweep()
    worst, _ = input_referred(frequency, 1e-9 * per_ampere, per_ampere)
    assert worst == pytest.approx(1e-9, rel=1e-9)


def test_worst_is_the_largest_inside_the_band_in_either_order():
    frequency, per_ampere = sweep()
    share = numpy.where(frequency < 100, 2e-9, 0.5e-9)
    worst, at = input_referred(frequency, share * per_ampere, per_ampere)
    assert worst == pytest.approx(2e-9)
    assert at < 100
    share = numpy.where(frequency < 100, 0.5e-9, 2e-9)
    worst, at = input_referred(frequency, share * per_ampere, per_ampere)
    assert worst == pytest.approx(2e-9)
    assert at >= 100


def test_outside_the_band_is_ignored():
    frequency, per_ampere = sweep()
    share = numpy.where(frequency > 2 * BAND_HZ[1], 1e-6, 1e-9)
    worst, at = input_referred(frequency, share * per_ampere, per_ampere)
    assert worst == pytest.approx(1e-9)
    assert BAND_HZ[0] <= at <= BAND_HZ[1]


def test_sweep_short_of_the_band_fails():
    frequency, per_ampere = sweep()
    keep = frequency >= 10
    with pytest.raises(MeasurementError):
        input_referred(frequency[keep], 1e-9 * per_ampere[keep], per_ampere[keep])


@pytest.mark.parametrize("mangle", ["zero", "nan", "length", "falling"])
def test_garbled_sweep_fails(mangle):
    frequency, per_ampere = sweep()
    per_volt = 1e-9 * per_ampere
    if mangle == "zero":
        per_ampere = per_ampere.copy()
        per_ampere[50] = 0
    elif mangle == "nan":
        per_volt = per_volt.copy()
        per_volt[50] = float("nan")
    elif mangle == "length":
        per_volt = per_volt[:-1]
    else:
        frequency = frequency[::-1]
    with pytest.raises(MeasurementError):
        input_referred(frequency, per_volt, per_ampere)
