"""Readout noise from an output spectrum.

Mutations tried on throic/noise.py, each failing a test here: the weight above 400 periods of the window
doubled, the window weight below it doubled.
"""
import math

import numpy
import pytest

from throic import MeasurementError
from throic.noise import (BOLTZMANN, ELECTRON, WINDOW_S, band_from, integration_capacitance, integrator_density,
                          main, readout_electrons, start_figure)

CINT = 1.3e-12


def resistor_at_summing_node(resistance, temperature_c, capacitance=CINT):
    frequency = numpy.logspace(0, 8, 401)
    current = math.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) / resistance)
    return frequency, current / (2 * math.pi * frequency * capacitance)


def test_resistor_at_summing_node_reads_known_answer():
    total, parts = readout_electrons(*resistor_at_summing_node(100e3, 27), CINT, 27)
    assert total == pytest.approx(12700, rel=0.02)
    assert parts["spectrum"] == total


def test_quarter_resistance_doubles_the_noise():
    total, _ = readout_electrons(*resistor_at_summing_node(25e3, 27), CINT, 27)
    assert total == pytest.approx(25400, rel=0.02)


def test_result_does_not_depend_on_the_integration_capacitance():
    frequency, density = resistor_at_summing_node(100e3, 27, capacitance=0.65e-12)
    total, _ = readout_electrons(frequency, density, 0.65e-12, 27)
    assert total == pytest.approx(12700, rel=0.02)


def test_sampled_term_adds_in_quadrature():
    frequency, density = resistor_at_summing_node(100e3, 27)
    alone, _ = readout_electrons(frequency, density, CINT, 27)
    total, parts = readout_electrons(frequency, density, CINT, 27, sampled=[(1e-12, 1.0)])
    expected = math.sqrt(BOLTZMANN * 300.15 * 1e-12) / ELECTRON
    assert parts["sampled0"] == pytest.approx(expected)
    assert total == pytest.approx(math.hypot(alone, expected))


def flicker_at_summing_node(coefficient, lowest):
    frequency = numpy.logspace(math.log10(lowest), 8, int(20 * (8 - math.log10(lowest))) + 1)
    current = numpy.sqrt(coefficient / frequency)
    return frequency, current / (2 * math.pi * frequency * CINT)


def test_flicker_decade_below_the_window_adds_known_variance():
    # far below 1 / window, a decade of 1/f current adds K T^2 ln 10 to the charge variance
    coefficient = 1e-24
    from_tenth, _ = readout_electrons(*flicker_at_summing_node(coefficient, 0.1), CINT, 27)
    from_one, _ = readout_electrons(*flicker_at_summing_node(coefficient, 1.0), CINT, 27)
    added = from_tenth ** 2 - from_one ** 2
    assert added == pytest.approx(coefficient * WINDOW_S ** 2 * math.log(10) / ELECTRON ** 2, rel=0.02)


def integrator(frequency, capacitance=CINT):
    return 1 / (2 * math.pi * numpy.asarray(frequency) * capacitance)


def test_integration_capacitance_from_an_integrator():
    frequency = numpy.logspace(0, 8, 161)
    assert integration_capacitance(frequency, integrator(frequency)) * 1e12 == pytest.approx(1.3, rel=1e-3)


@pytest.mark.parametrize("bend", ["resistor", "short", "zero"])
def test_integration_capacitance_refuses_what_is_no_integrator(bend):
    frequency = numpy.logspace(0, 8, 161)
    magnitude = integrator(frequency)
    if bend == "resistor":
        magnitude = 1 / numpy.hypot(1 / magnitude, 1 / 1e8)
    elif bend == "short":
        frequency, magnitude = frequency[70:], magnitude[70:]
    else:
        magnitude[100] = 0
    with pytest.raises(MeasurementError):
        integration_capacitance(frequency, magnitude)


def test_low_band_is_referred_to_an_ideal_integrator():
    frequency = numpy.logspace(0, 8, 161)
    magnitude = numpy.where(frequency < 30, 0.5, 1.0) * integrator(frequency)
    density = numpy.full(len(frequency), 1e-6)
    referred = integrator_density(frequency, density, magnitude, CINT)
    assert referred[frequency < 30] / density[frequency < 30] == pytest.approx(2)
    assert referred[frequency >= 30] / density[frequency >= 30] == pytest.approx(1)


def test_referral_needs_one_grid():
    frequency = numpy.logspace(0, 8, 161)
    with pytest.raises(MeasurementError):
        integrator_density(frequency, numpy.full(161, 1e-6), integrator(frequency)[:-1], CINT)


@pytest.mark.parametrize("mangle", ["negative", "falling", "short", "zero", "nan"])
def test_bad_spectrum_fails(mangle):
    frequency, density = resistor_at_summing_node(100e3, 27)
    frequency, density = list(frequency), list(density)
    if mangle == "negative":
        frequency[0] = -1
    elif mangle == "falling":
        frequency = frequency[::-1]
    elif mangle == "short":
        frequency, density = frequency[:5], density[:5]
    elif mangle == "zero":
        density[10] = 0
    else:
        density[3] = float("nan")
    with pytest.raises(MeasurementError):
        readout_electrons(frequency, density, CINT, 27)


def test_flat_output_spectrum_reads_twice_its_power_over_the_band():
    # far above 1 / window the difference of two samples doubles a white output's power
    frequency = numpy.logspace(0, 8, 161)
    density = numpy.full(len(frequency), 1e-7)
    total, _ = readout_electrons(frequency, density, CINT, 27)
    expected = CINT * math.sqrt(2 * 1e-14 * (frequency[-1] - frequency[0])) / ELECTRON
    assert total == pytest.approx(expected, rel=0.01)


def test_command_reads_a_spectrum(tmp_path, capsys):
    frequency, density = resistor_at_summing_node(100e3, 27)
    table = tmp_path / "spectrum.txt"
    table.write_text("\n".join(f"{f:.6e} {d:.6e}" for f, d in zip(frequency, density)))
    main([str(table), "--cint", "1.3e-12", "--temperature", "27"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["readout_e"]) == pytest.approx(12700, rel=0.02)


def test_command_fails_on_a_missing_spectrum(tmp_path):
    with pytest.raises(SystemExit) as stop:
        main([str(tmp_path / "absent.txt"), "--cint", "1.3e-12", "--temperature", "27"])
    assert stop.value.code not in (0, None)


def test_start_cuts_the_spectrum_at_a_known_variance():
    # one spectrum from 0.01 Hz, read from 1 Hz and from 0.1 Hz, differs by one decade of 1/f current
    coefficient = 1e-24
    frequency, density = flicker_at_summing_node(coefficient, 0.01)
    from_tenth, _ = readout_electrons(frequency, density, CINT, 27, start=0.1)
    from_one, _ = readout_electrons(frequency, density, CINT, 27, start=1.0)
    added = from_tenth ** 2 - from_one ** 2
    assert added == pytest.approx(coefficient * WINDOW_S ** 2 * math.log(10) / ELECTRON ** 2, rel=0.02)
    whole, _ = readout_electrons(*flicker_at_summing_node(coefficient, 1.0), CINT, 27)
    assert from_one == pytest.approx(whole, rel=1e-3)


def test_start_between_points_is_interpolated():
    frequency, density = flicker_at_summing_node(1e-24, 0.01)
    start, first = band_from(frequency, density, 0.3)[0][0], band_from(frequency, density, 0.3)[1][0]
    assert start == 0.3
    assert first == pytest.approx(math.sqrt(1e-24 / 0.3) / (2 * math.pi * 0.3 * CINT), rel=1e-6)


@pytest.mark.parametrize("start", [0.001, 1e9])
def test_start_outside_the_spectrum_fails(start):
    frequency, density = flicker_at_summing_node(1e-24, 0.01)
    with pytest.raises(MeasurementError):
        readout_electrons(frequency, density, CINT, 27, start=start)


def test_start_figure_names():
    assert start_figure(1.0) == "readout_from_1hz_e"
    assert start_figure(0.01) == "readout_from_0p01hz_e"


def test_command_reads_from_a_start(tmp_path, capsys):
    frequency, density = flicker_at_summing_node(1e-24, 0.01)
    table = tmp_path / "spectrum.txt"
    table.write_text("\n".join(f"{f:.9e} {d:.9e}" for f, d in zip(frequency, density)))
    main([str(table), "--cint", "1.3e-12", "--temperature", "27", "--start", "1"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    expected, _ = readout_electrons(frequency, density, CINT, 27, start=1.0)
    assert float(printed["readout_e"]) == pytest.approx(expected, rel=1e-4)
