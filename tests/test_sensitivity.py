import math

import numpy
import pytest

from throic import MeasurementError
from throic.noise import ELECTRON
from throic.sensitivity import agreement_faults, band_rms, current_transfer, noise_limit, slope_na_per_mv

FREQUENCY = list(numpy.geomspace(1, 1e8, 161))


def test_slope_of_a_pin_keeps_its_sign():
    assert slope_na_per_mv(-5.2e-9, 5.2e-9, 1e-3) == pytest.approx(-5.2)
    assert slope_na_per_mv(5.2e-9, -5.2e-9, 1e-3) == pytest.approx(5.2)


@pytest.mark.parametrize("values", [(1e-9, 0, 0), (1e-9, "x", 1e-3), (float("nan"), 0, 1e-3)])
def test_slope_needs_readable_steps(values):
    with pytest.raises(MeasurementError):
        slope_na_per_mv(*values)


def test_transfer_divides_by_the_transimpedance():
    assert current_transfer([1, 10], [2.0, 0.2], [4e5, 4e4]) == pytest.approx([5e-6, 5e-6])


@pytest.mark.parametrize("pin, probe", [([1.0], [1.0, 1.0]), ([1.0, 1.0], [1.0, 0.0])])
def test_transfer_needs_matching_positive_columns(pin, probe):
    with pytest.raises(MeasurementError):
        current_transfer([1, 10], pin, probe)


def test_flat_transfer_gives_the_closed_form_limit():
    conductance = 5.2e-6
    density = noise_limit(FREQUENCY, [conductance] * len(FREQUENCY), 30000, 0.1, 50e-6)
    rms = band_rms(density, 50e-6)
    expected = math.sqrt(0.1) * 30000 * ELECTRON / (conductance * 50e-6)
    assert rms == pytest.approx(expected, rel=0.02)
    assert rms == pytest.approx(5.86e-6, rel=0.02)


def test_twice_the_conductance_halves_the_limit():
    single = noise_limit(FREQUENCY, [5e-6] * len(FREQUENCY), 30000)
    double = noise_limit(FREQUENCY, [1e-5] * len(FREQUENCY), 30000)
    assert double == pytest.approx(single / 2, rel=1e-6)


@pytest.mark.parametrize("budget, share", [(0, 0.1), (30000, 0), (30000, 1.5), ("x", 0.1)])
def test_limit_needs_a_budget_and_a_share(budget, share):
    with pytest.raises(MeasurementError):
        noise_limit(FREQUENCY, [5e-6] * len(FREQUENCY), budget, share)


def test_dc_slope_agrees_with_a_flat_transfer_of_either_sign():
    transfer = [5.2e-6] * len(FREQUENCY)
    assert agreement_faults("VGI", FREQUENCY, transfer, -5.2) == []
    assert agreement_faults("VGI", FREQUENCY, transfer, 5.2) == []
    assert len(agreement_faults("VGI", FREQUENCY, transfer, 2.6)) == 1
