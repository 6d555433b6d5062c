import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))

from crossings import derived, judge, parse  # noqa: E402
from throic import MeasurementError  # noqa: E402


def test_figures_of_a_run_are_read():
    text = "opamp_ac ff_wcs: a0_db=71.5, ugf_hz=1.4e+06, pm_int_deg=88\nNot a sign-off.\n"
    assert parse(text, "opamp_ac", "ff_wcs") == {"a0_db": 71.5, "ugf_hz": 1.4e6, "pm_int_deg": 88.0}


@pytest.mark.parametrize("text", [
    "opamp_ac ss_bcs: a0_db=71.5\n",
    "opamp_ac ff_wcs: run failed; see build/x/run.log\n",
    "opamp_ac ff_wcs: nothing here\n",
    "",
])
def test_run_without_its_figures_fails(text):
    with pytest.raises(MeasurementError):
        parse(text, "opamp_ac", "ff_wcs")


def test_least_bound_takes_the_lowest_in_either_order():
    assert judge({"rout_mi_1": 300.0, "rout_mi_2": 200.0}, "rout_mi*", 250, None) == (200.0, False)
    assert judge({"rout_mi_1": 200.0, "rout_mi_2": 300.0}, "rout_mi*", 250, None) == (200.0, False)


def test_most_bound_takes_the_highest_in_either_order():
    assert judge({"a": 0.3, "b": 0.5}, "*", None, 0.4) == (0.5, False)
    assert judge({"a": 0.5, "b": 0.3}, "*", None, 0.4) == (0.5, False)


def test_range_takes_the_value_furthest_outside():
    assert judge({"a": 0.9e6, "b": 2.05e6}, "*", 1e6, 2e6) == (0.9e6, False)
    assert judge({"a": 2.05e6, "b": 0.9e6}, "*", 1e6, 2e6) == (0.9e6, False)
    assert judge({"a": 1.5e6}, "*", 1e6, 2e6) == (1.5e6, True)


def test_missing_figure_does_not_pass():
    assert judge({"a0_db": 71.0}, "ugf_hz", 1e6, 2e6) == (None, False)


def test_bank_steps_in_percent_of_code_16():
    codes = {f"c_fF_{code}": 1092.0 + 13.0 * code for code in range(32)}
    codes["c_fF_8"] = 1092.0 + 13.0 * 8 + 6.5
    found = derived("cbank_codes", codes)
    assert found["step_max_pct"] == pytest.approx(100 * 19.5 / 1300)
    assert found["step_min_pct"] == pytest.approx(100 * 6.5 / 1300)


def test_bank_with_a_missing_code_fails():
    with pytest.raises(MeasurementError):
        derived("cbank_codes", {f"c_fF_{code}": 1.0 for code in range(31)})


def test_follower_settling_is_judged_by_its_size():
    assert derived("shf_track", {"settle_1us_mv": -0.3})["settle_1us_abs_mv"] == pytest.approx(0.3)
    with pytest.raises(MeasurementError):
        derived("shf_track", {})
