"""Block-figure extraction and the real-number model.

Capacitances are compared in fF and currents in pA. Mutations tried on throic/model.py, each failing a test
here: the base capacitance scaled by 1.05 in capacitance(), the X-side leakage counted twice.
"""
import math
import pathlib

import pytest

from throic import MeasurementError
from throic.model import (PARAMETERS, Figure, bank_figures, capacitance, extract, follower_figures, from_json,
                          run_model, start_figures, static_figures, to_json, worst_error_pct)

CASES = pathlib.Path(__file__).parent / "cases"
FEMTO = 1e15
PICO = 1e12


def case(name):
    return (CASES / name).read_text()


def logs():
    return {name: case(f"model_{name}.log") for name in ("bank", "static", "start", "follower")}


def ideal(**changes):
    values = dict(cint_base_f=1.092e-12, cint_bit0_f=13e-15, cint_bit1_f=26e-15, cint_bit2_f=52e-15,
                  cint_bit3_f=104e-15, cint_bit4_f=208e-15, opamp_gain=1e12, gain_bandwidth_hz=1e15, feedback=0.8,
                  rout_s_ohm=1e30, s_offset_v=0, reset_v=0.4, start_v=0.18, leakage_a=0, hold_step_v=0,
                  hold_droop_v_per_s=0, hold_droop_slope_per_s=0, follower_gain=1, follower_offset_v=0)
    values.update(changes)
    return {name: Figure(value, "case") for name, value in values.items()}


def test_bank_weights_are_the_single_bit_codes_less_the_base():
    figures = bank_figures(case("model_bank.log"))
    assert figures["cint_base_f"].value * FEMTO == pytest.approx(1092)
    weights = [figures[f"cint_bit{bit}_f"].value * FEMTO for bit in range(5)]
    assert weights == pytest.approx([13, 26, 52, 104, 208])
    assert capacitance(figures, 16) * FEMTO == pytest.approx(1300)
    assert capacitance(figures, 5) * FEMTO == pytest.approx(1092 + 13 + 52)
    assert figures["cint_bit4_f"].run == "bank"


def test_bank_fails_on_garbled_or_missing_code():
    with pytest.raises(MeasurementError, match="bank_code4_f"):
        bank_figures(case("model_bank_garbled.log"))
    with pytest.raises(MeasurementError, match="bank_code8_f"):
        bank_figures(case("model_bank_missing.log"))


def test_bank_fails_when_the_bits_do_not_add_up():
    text = case("model_bank.log").replace("bank_code31_f = 1.495e-12", "bank_code31_f = 1.600e-12")
    with pytest.raises(MeasurementError, match="add up"):
        bank_figures(text)


def test_static_figures_take_gain_feedback_resistance_and_leakage():
    figures, checks = static_figures(case("model_static.log"))
    assert figures["opamp_gain"].value == pytest.approx(35000)
    assert figures["gain_bandwidth_hz"].value == pytest.approx(1.2e6)
    assert figures["feedback"].value == pytest.approx(0.8)
    assert figures["rout_s_ohm"].value == pytest.approx(1e9)
    assert checks["x_factor"] == pytest.approx(2.3, rel=1e-5)
    # 3 pA into VS in reset, 2 pA pulled into S while integrating, 1 pA lost at X counted 2.3 times
    assert checks["leak_s_a"] * PICO == pytest.approx(5)
    assert checks["static_leakage_a"] * PICO == pytest.approx(7.3)
    assert checks["column_cint_f"] * FEMTO == pytest.approx(1300, rel=1e-4)


def test_static_fails_when_raising_s_draws_less():
    with pytest.raises(MeasurementError, match="did not draw more"):
        static_figures(case("model_static_rout_swapped.log"))


def test_start_level_and_dark_current_from_the_dark_line():
    # 101 pA of pair current above its null and a 5 V/s leakage ramp on a 0.181 V start, on 1.3 pF
    figures = start_figures(case("model_start.log"), 1.3e-12, 1e9)
    assert figures["start_v"].value == pytest.approx(0.1810, abs=1e-7)
    # 6.5 pA of dark current less the 0.4 pA that S's 0.4 mV offset draws through 1 GOhm
    assert figures["leakage_a"].value == pytest.approx(6.1e-12, abs=1e-15)
    assert figures["reset_v"].value == pytest.approx(0.4001)
    assert figures["s_offset_v"].value == pytest.approx(4e-4)


def test_start_level_fails_without_cint_or_pair_charge():
    with pytest.raises(MeasurementError, match="Cint"):
        start_figures(case("model_start.log"), 0, 1e9)
    with pytest.raises(MeasurementError, match="pair_late"):
        start_figures(case("model_start.log").replace("pair_late", "pair_lat"), 1.3e-12, 1e9)


def test_start_level_fails_when_out_has_not_settled():
    text = case("model_start.log").replace("1.819923077e-01", "1.829923077e-01")
    with pytest.raises(MeasurementError, match="1.000 mV off"):
        start_figures(text, 1.3e-12, 1e9)


def test_follower_line_hold_step_and_droop():
    figures = follower_figures(case("model_follower.log"))
    assert figures["follower_gain"].value == pytest.approx(0.95, rel=1e-6)
    assert figures["follower_offset_v"].value == pytest.approx(0.28, abs=1e-7)
    assert figures["hold_step_v"].value == pytest.approx(-0.2e-3, abs=2e-7)
    # droop of 800 V/s at 0 V falling by 1500 V/s for every volt of H
    assert figures["hold_droop_v_per_s"].value == pytest.approx(800, rel=1e-3)
    assert figures["hold_droop_slope_per_s"].value == pytest.approx(-1500, rel=1e-3)


def test_follower_fails_on_a_missing_level():
    with pytest.raises(MeasurementError, match="follower_aout2"):
        follower_figures(case("model_follower_missing.log"))


def test_extraction_names_every_parameter_and_its_run():
    figures, _ = extract(logs())
    assert set(figures) == set(PARAMETERS)
    assert figures["start_v"].run == "start"
    assert figures["follower_gain"].run == "follower"
    assert figures["leakage_a"].run == "start"


def test_column_probe_is_a_check_and_the_bank_stays():
    runs = logs()
    runs["static"] = case("model_static_column.log")
    figures, checks = extract(runs)
    assert checks["bank_cint_f"] * FEMTO == pytest.approx(1300)
    assert checks["column_cint_f"] * FEMTO == pytest.approx(1306, rel=1e-6)
    assert capacitance(figures, 16) * FEMTO == pytest.approx(1300)
    assert figures["cint_base_f"].run == "bank"


def test_column_far_from_the_bank_fails():
    runs = logs()
    # the probe at S reads 5 % below the bank's code 16
    runs["static"] = runs["static"].replace("out_s_im = -6.1213e7", "out_s_im = -6.4435e7")
    with pytest.raises(MeasurementError, match="column shows"):
        extract(runs)


def test_extraction_fails_on_a_missing_run():
    runs = logs()
    del runs["follower"]
    with pytest.raises(MeasurementError, match="follower: no log"):
        extract(runs)


def test_figures_survive_json_and_garbled_json_fails():
    figures, _ = extract(logs())
    assert from_json(to_json(figures)) == figures
    with pytest.raises(MeasurementError):
        from_json('{"start_v": {"value": "0.18x", "run": "start"}}')
    with pytest.raises(MeasurementError, match="no"):
        from_json('{"start_v": {"value": 0.18, "run": "start"}}')


def test_worst_error_is_the_largest_difference_in_either_order():
    model = [0.200, 0.300, 0.400]
    transistors = [0.2003, 0.2970, 0.4010]
    assert worst_error_pct(model, transistors) == pytest.approx(1.0)
    assert worst_error_pct(transistors, model) == pytest.approx(1.0)
    assert worst_error_pct(model[::-1], transistors[::-1]) == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        worst_error_pct(model, transistors[:2])
    with pytest.raises(MeasurementError):
        worst_error_pct(model, [0.2, "x", 0.4])


def test_model_holds_the_charge_of_50_us_on_cint(tmp_path):
    held = run_model(ideal(), [8e-9, 2e-9], 16, tmp_path)
    assert held == pytest.approx([0.18 + 8e-9 * 50e-6 / 1.3e-12, 0.18 + 2e-9 * 50e-6 / 1.3e-12], abs=2e-6)


def test_model_applies_loop_hold_and_follower(tmp_path):
    gain, feedback, bandwidth = 3000.0, 0.8, 1.2e6
    figures = ideal(opamp_gain=gain, feedback=feedback, gain_bandwidth_hz=bandwidth, leakage_a=100e-12,
                    hold_step_v=-1e-3, hold_droop_v_per_s=400, hold_droop_slope_per_s=-600, follower_gain=0.9,
                    follower_offset_v=0.3, cint_bit4_f=0)
    current = 5e-9 - 100e-12
    cint = 1.092e-12
    slope = 5e-9 / cint
    ramp = 5e-9 * 50e-6 / cint / (1 + 1 / (gain * feedback)) - slope / (2 * math.pi * feedback * bandwidth)
    held = 0.18 + ramp - 1e-3
    expected = 0.3 + 0.9 * (held + (400 - 600 * held) * 2e-6)
    held = run_model(figures, [current], 16, tmp_path)
    assert held == pytest.approx([expected], abs=20e-6)


def test_model_takes_the_trim_code(tmp_path):
    held = run_model(ideal(), [4e-9, 4e-9], 0, tmp_path / "low") + run_model(ideal(), [4e-9], 31, tmp_path / "high")
    assert held[0] - 0.18 == pytest.approx(4e-9 * 50e-6 / 1.092e-12, rel=1e-5)
    assert held[2] - 0.18 == pytest.approx(4e-9 * 50e-6 / 1.495e-12, rel=1e-5)


def test_model_fails_on_a_missing_figure(tmp_path):
    figures = ideal()
    del figures["start_v"]
    with pytest.raises(MeasurementError, match="start_v"):
        run_model(figures, [1e-9], 16, tmp_path)
