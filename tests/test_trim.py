"""Trim code, bank capacitance and slope fit.

Mutations tried on throic/trim.py, each failing a test here: every bit weight doubled in bank_from_netlist,
m= ignored, the area term of drawn_capacitance doubled.
"""
import pathlib

import pytest

from throic import MeasurementError
from throic.trim import TrimRangeError, bank_from_netlist, code_table, drawn_capacitance, main, pick_code

CASES = pathlib.Path(__file__).parent / "cases"
FEMTO = 1e15
LINEAR = [1.092e-12 + 13e-15 * code for code in range(32)]


def readings(slope_mv_per_na, currents=(1.0, 8.0), start=0.18):
    return [(current, start + slope_mv_per_na * current / 1000) for current in currents]


def test_nominal_slope_keeps_code_16():
    code, slope, expected = pick_code(readings(37.5), LINEAR)
    assert (code, slope, expected) == (16, pytest.approx(37.5), pytest.approx(37.5))


def test_high_slope_picks_a_larger_capacitor():
    code, _, expected = pick_code(readings(37.5 * 1.1), LINEAR)
    assert code == 26
    assert expected == pytest.approx(37.5, rel=0.01)


def test_low_slope_picks_a_smaller_capacitor():
    code, _, _ = pick_code(readings(37.5 * 0.9), LINEAR)
    assert code == 6


def test_swapped_currents_pick_the_same_code():
    forward = pick_code(readings(41.0), LINEAR)
    backward = pick_code(readings(41.0)[::-1], LINEAR)
    assert forward == backward


def test_missing_reading_fails():
    with pytest.raises(MeasurementError):
        pick_code(readings(37.5)[:1], LINEAR)


def test_garbled_reading_fails():
    with pytest.raises(MeasurementError):
        pick_code([(1.0, "0.2x"), (8.0, 0.48)], LINEAR)


def test_equal_currents_fail():
    with pytest.raises(MeasurementError):
        pick_code(readings(37.5, currents=(4.0, 4.0)), LINEAR)


@pytest.mark.parametrize("factor, ideal", [(1.3, 46.0), (0.7, -14.0)])
def test_code_outside_the_bank_is_reported(factor, ideal):
    with pytest.raises(TrimRangeError) as error:
        pick_code(readings(37.5 * factor), LINEAR)
    assert error.value.ideal == pytest.approx(ideal, abs=0.1)
    assert "outside 0 to 31" in str(error.value)


def test_code_comes_from_the_table_not_a_straight_line():
    table = code_table(1.092e-12, [13e-15, 26e-15, 52e-15, 104e-15, 190e-15])
    needed = 1.290e-12
    code, _, _ = pick_code(readings(37.5 * needed / table[16]), table)
    straight = round((needed - table[0]) / ((table[-1] - table[0]) / 31))
    assert code == 15
    assert straight != code


def test_drawn_capacitance_includes_the_perimeter():
    assert drawn_capacitance(10, 10) * FEMTO == pytest.approx(151.6)
    assert drawn_capacitance(20, 5) * FEMTO == pytest.approx(152)


def test_bank_sums_the_units_of_each_bit():
    table = [farads * FEMTO for farads in bank_from_netlist(CASES / "cbank.spice")]
    base = 1.5 * 20 * 20 + 0.04 * 80
    unit = 1.5 * 2 * 2 + 0.04 * 8
    assert table[0] == pytest.approx(base)
    assert [table[1 << bit] - base for bit in range(5)] == pytest.approx([unit * 2 ** bit for bit in range(5)])
    assert table[31] == pytest.approx(base + 31 * unit)


def test_bank_counts_the_copies_of_a_unit():
    repeated = bank_from_netlist(CASES / "cbank.spice")
    multiplied = bank_from_netlist(CASES / "cbank_multiplied.spice")
    assert [farads * FEMTO for farads in multiplied] == pytest.approx([farads * FEMTO for farads in repeated])


def test_bank_missing_a_bit_fails():
    with pytest.raises(MeasurementError, match="bit 3"):
        bank_from_netlist(CASES / "cbank_missing.spice")


def test_bank_with_a_garbled_size_fails():
    with pytest.raises(MeasurementError, match="2x"):
        bank_from_netlist(CASES / "cbank_garbled.spice")


def test_bank_without_its_netlist_fails():
    with pytest.raises(MeasurementError):
        bank_from_netlist(CASES / "no_such_bank.spice")


def test_command_reports_an_out_of_range_code(capsys):
    with pytest.raises(SystemExit) as stop:
        main(["--bank", str(CASES / "cbank.spice"), "--reading", "1", "0.2", "--reading", "8", "0.9"])
    assert "outside 0 to 31" in str(stop.value.code)
