import math
import pathlib

import pytest

from throic import MeasurementError
from throic.inl import inl_percent, main

CASES = pathlib.Path(__file__).parent / "cases"


def test_straight_line_has_no_inl():
    currents = [0.01, 0.5, 1, 2, 4, 6, 8]
    outputs = [0.18 + 0.0375 * current for current in currents]
    inl, slope = inl_percent(currents, outputs)
    assert inl == pytest.approx(0, abs=1e-9)
    assert slope == pytest.approx(0.0375)


def test_bow_reads_its_known_deviation():
    inl, slope = inl_percent([0, 1, 2], [0.18, 0.21, 0.18])
    assert inl == pytest.approx(100 * 0.02 / 0.3)
    assert slope == pytest.approx(0)


def test_order_of_points_does_not_matter():
    currents = [0.01, 0.5, 1, 2, 4, 6, 8]
    outputs = [0.18 + 0.0375 * current + 0.0004 * math.sin(current) for current in currents]
    forward, _ = inl_percent(currents, outputs)
    backward, _ = inl_percent(currents[::-1], outputs[::-1])
    assert forward == pytest.approx(backward)
    assert forward > 0.05


def test_falling_transfer_keeps_its_sign():
    _, slope = inl_percent([0, 4, 8], [0.5, 0.35, 0.2])
    assert slope == pytest.approx(-0.0375)


@pytest.mark.parametrize("currents, outputs", [
    ([0, 1], [0.1, 0.2]),
    ([0, 1, 2], [0.1, 0.2]),
    ([0, 1, 2], [0.1, float("nan"), 0.3]),
    ([0, 1, "two"], [0.1, 0.2, 0.3]),
    ([1, 1, 1], [0.1, 0.2, 0.3]),
])
def test_bad_input_fails(currents, outputs):
    with pytest.raises(MeasurementError):
        inl_percent(currents, outputs)


def test_command_reads_a_table(capsys):
    main([str(CASES / "inl_bow.txt")])
    assert "inl_pct = 6.6667" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["inl_garbled.txt", "absent.txt"])
def test_command_fails_on_a_bad_table(name):
    with pytest.raises(SystemExit) as stop:
        main([str(CASES / name)])
    assert stop.value.code not in (0, None)
