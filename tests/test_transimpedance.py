"""Transimpedance bench figures, delivered current and dark reference.

Currents are compared in nA and capacitances in pF.
"""
import pytest

from throic import MeasurementError
from throic.transimpedance import (bias_faults, dark_referenced, delivered_current, failures, figures, out_faults, pin_faults,
                                   output_resistance_mohm, reach_faults, window_faults)
from throic.trim import slope_mv_per_na

LOG = """
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
held1               =  4.860604e-01
held1 = 4.8606040000e-01
sink1               =  2.000000e-09 from=  1.502560e-05 to=  6.502561e-05
sink1 = 2.0000000000e-09
pad1 = 2E-12
"""


def test_figures_are_read_from_the_log():
    found = figures(LOG, ["held1", "sink1", "pad1"])
    assert found["held1"] == pytest.approx(0.4860604)
    assert found["sink1"] * 1e9 == pytest.approx(2)
    assert found["pad1"] * 1e12 == pytest.approx(2)
    assert set(found) == {"held1", "sink1", "pad1"}


def test_missing_figure_is_named():
    with pytest.raises(MeasurementError, match="held2"):
        figures(LOG, ["held1", "held2"])


def test_garbled_figure_fails():
    with pytest.raises(MeasurementError, match="held1"):
        figures("held1 = 0.48x\n", ["held1"])


def test_failed_measure_and_shim_errors_are_caught():
    log = "Error: measure  held2  when(WHEN) : out of interval\n meas tran held2 when v(sh)=0.6 fall=3 failed!\n"
    log += "time reversal in Icarus Shim VPI\n"
    assert len(failures(log)) == 3
    assert failures(LOG) == []


def test_pad_charge_is_taken_from_the_sink():
    # trim line at tt after a 2 to 6 nA step: CAL falls by 10.5 mV over the 50 us window
    current = delivered_current(6e-9, 0.1100855, 0.09957545, 79.02558e-6, 129.0256e-6, 2e-12)
    assert current * 1e9 == pytest.approx(5.5796, rel=1e-4)


def test_rising_pad_adds_to_the_sink():
    current = delivered_current(2e-9, 0.10, 0.11, 0, 50e-6, 2e-12)
    assert current * 1e9 == pytest.approx(2.4)


def test_settled_pad_gives_the_sink_current():
    assert delivered_current(2e-9, 0.12928, 0.12928, 15e-6, 65e-6, 2e-12) * 1e9 == pytest.approx(2)


@pytest.mark.parametrize("start, end", [(65e-6, 15e-6), (15e-6, 15e-6)])
def test_window_in_the_wrong_order_fails(start, end):
    with pytest.raises(MeasurementError, match="window"):
        delivered_current(2e-9, 0.1, 0.1, start, end, 2e-12)


def test_garbled_window_fails():
    with pytest.raises(MeasurementError):
        delivered_current(2e-9, "0.1x", 0.1, 0, 50e-6, 2e-12)


def test_slope_from_held_outputs_is_in_millivolts_per_nanoampere():
    # measured line pair at tt, 125 C, 1.08 V
    slope = slope_mv_per_na([(2.0011, 0.398583), (6.00081, 0.540473)])
    assert slope == pytest.approx(35.475, rel=1e-4)


def test_slope_does_not_depend_on_the_order_of_the_lines():
    readings = [(2.0011, 0.398583), (6.00081, 0.540473)]
    assert slope_mv_per_na(readings) == pytest.approx(slope_mv_per_na(readings[::-1]))


def test_output_falling_with_current_keeps_its_sign():
    assert slope_mv_per_na([(2, 0.54), (6, 0.39)]) == pytest.approx(-37.5)


def test_settled_search_has_no_fault():
    assert bias_faults(0.05, -22.9e-12, (0.27702, 0.60865), (0.27703, 0.60863)) == []


@pytest.mark.parametrize("active, residual, word", [(0.0512, 0, "active bolometer"), (0.05, 268e-12, "dark current"),
                                                    (0.05, -268e-12, "dark current")])
def test_unsettled_search_is_reported(active, residual, word):
    faults = bias_faults(active, residual, (0.27702, 0.60865), (0.27702, 0.60865))
    assert len(faults) == 1 and word in faults[0]


def test_looser_residual_limit_for_a_first_search():
    assert bias_faults(0.05, 268e-12, (0.277, 0.6086), (0.277, 0.6086), residual_limit=1e-9) == []


@pytest.mark.parametrize("pins, searched", [((0.2790, 0.6086), (0.2770, 0.6086)), ((0.2770, 0.6066), (0.2770, 0.6086))])
def test_pins_that_move_far_from_the_search_are_reported(pins, searched):
    faults = bias_faults(0.05, 0, pins, searched)
    assert len(faults) == 1 and "2.00 mV" in faults[0]


def test_pin_faults_leave_the_dark_current_out():
    assert pin_faults(0.05, (0.27702, 0.60865), (0.27703, 0.60863)) == []
    faults = pin_faults(0.0512, (0.2790, 0.6086), (0.2770, 0.6086))
    assert len(faults) == 2 and "active bolometer" in faults[0] and "2.00 mV" in faults[1]


def test_missing_pin_fails():
    with pytest.raises(MeasurementError):
        bias_faults(0.05, 0, (0.277,), (0.277, 0.6086))


def test_window_of_fifty_microseconds_passes():
    assert window_faults(15.02558e-6, 65.02561e-6) == []


@pytest.mark.parametrize("start, end", [(15e-6, 64.5e-6), (64.5e-6, 15e-6)])
def test_wrong_window_is_reported(start, end):
    assert len(window_faults(start, end)) == 1


@pytest.mark.parametrize("outputs", [(0.26, 0.62), (0.62, 0.26), (0.12, 0.40)])
def test_out_beyond_its_range_is_reported(outputs):
    assert len(out_faults(outputs)) == 1


def test_out_inside_its_range_passes():
    assert out_faults([0.262, 0.398]) == []


@pytest.mark.parametrize("measured", [5.9e-9, 6.1e-9, 3e-9, -6e-9])
def test_current_that_missed_s_is_reported(measured):
    assert len(reach_faults(6e-9, measured, 0.005)) == 1


def test_current_that_reached_s_passes():
    assert reach_faults(6e-9, 6.0008e-9, 0.005) == []


def test_dark_drift_cancels_in_the_slope():
    drift = [0.0, -0.00104]
    held = [0.4 + 2 * 0.0375 + drift[0], 0.4 + 8 * 0.0375 + drift[1]]
    dark = [0.4 + drift[0], 0.4 + drift[1]]
    readings = list(zip([2.0, 8.0], dark_referenced(held, dark)))
    assert slope_mv_per_na(readings) == pytest.approx(37.5)


def test_dark_reference_is_subtracted_not_added():
    assert dark_referenced([0.5, 0.7], [0.1, 0.3]) == pytest.approx([0.4, 0.4])
    assert dark_referenced([0.1, 0.3], [0.5, 0.7]) == pytest.approx([-0.4, -0.4])


@pytest.mark.parametrize("dark", [[0.1], [0.1, "nan"], [0.1, 0.2, 0.3]])
def test_dark_run_that_does_not_match_fails(dark):
    with pytest.raises(MeasurementError):
        dark_referenced([0.5, 0.7], dark)


def test_output_resistance_from_two_levels():
    assert output_resistance_mohm(0.01, 1e-12, 21e-12) == pytest.approx(500)
    assert output_resistance_mohm(0.01, 21e-12, 1e-12) == pytest.approx(500)


@pytest.mark.parametrize("step, base, stepped", [(0.0, 1e-12, 2e-12), (0.01, 1e-12, 1e-12), (0.01, "nan", 1e-12)])
def test_output_resistance_that_cannot_be_read_fails(step, base, stepped):
    with pytest.raises(MeasurementError):
        output_resistance_mohm(step, base, stepped)
