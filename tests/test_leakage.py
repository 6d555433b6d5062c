"""Input leakage from the dark and signal ramps, compared in pA.
"""
import pytest

from throic import MeasurementError
from throic.leakage import input_leakage, main

CINT = 1.3e-12


def ramp(current, start=0.18, points=51):
    times = [10e-6 + 1e-6 * index for index in range(points)]
    return times, [start + current / CINT * (time - times[0]) for time in times]


def test_leakage_out_of_the_summing_node_is_positive():
    leakage, capacitance = input_leakage(ramp(15e-12), ramp(1e-9 + 15e-12), 1e-9)
    assert leakage * 1e12 == pytest.approx(15)
    assert capacitance * 1e12 == pytest.approx(1.3)


def test_leakage_into_the_summing_node_is_negative():
    leakage, _ = input_leakage(ramp(-45e-12), ramp(1e-9 - 45e-12), 1e-9)
    assert leakage * 1e12 == pytest.approx(-45)


def test_command_prints_magnitude_and_sign(tmp_path, capsys):
    for name, current in [("dark", -45e-12), ("signal", 1e-9 - 45e-12)]:
        times, outputs = ramp(current)
        (tmp_path / name).write_text("\n".join(f"{t:.9e} {v:.9e}" for t, v in zip(times, outputs)))
    main([str(tmp_path / "dark"), str(tmp_path / "signal"), "--current", "1e-9"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dark_pa"]) == pytest.approx(45)
    assert printed["leak_sign"] == "-1"
    assert float(printed["cint_pf"]) == pytest.approx(1.3)


def test_swapped_lines_fail():
    with pytest.raises(MeasurementError):
        input_leakage(ramp(1e-9), ramp(0), 1e-9)


@pytest.mark.parametrize("dark, signal, current", [
    (ramp(0), ramp(1e-9), 0),
    (([], []), ramp(1e-9), 1e-9),
    (ramp(0, points=2), ramp(1e-9), 1e-9),
    (ramp(0), ramp(0), 1e-9),
])
def test_bad_input_fails(dark, signal, current):
    with pytest.raises(MeasurementError):
        input_leakage(dark, signal, current)
