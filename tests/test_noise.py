import math

import numpy
import pytest

from throic import MeasurementError
from throic.noise import BOLTZMANN, ELECTRON, main, readout_electrons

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
