import pytest

from throic import MeasurementError
from throic.start import crossings, first_line, mismatch_shift, point_faults, shift_line, start_error_mv


def test_first_line_after_a_1_ms_ramp():
    assert first_line(1e-3, 1e-6, 64e-6) == 17


def test_first_line_when_the_ramp_ends_before_the_first_hold():
    assert first_line(0.5e-6, 1e-6, 64e-6) == 1


@pytest.mark.parametrize("values", [(1e-3, 1e-6, 0), (1e-3, "x", 64e-6), (float("nan"), 1e-6, 64e-6)])
def test_first_line_needs_a_readable_timing(values):
    with pytest.raises(MeasurementError):
        first_line(*values)


def test_start_error_takes_the_larger_line_in_mv():
    assert start_error_mv([0.5210, 0.8200], [0.5200, 0.8198]) == pytest.approx(1.0)
    assert start_error_mv([0.5202, 0.8230], [0.5200, 0.8200]) == pytest.approx(3.0)


def test_start_error_is_unsigned():
    assert start_error_mv([0.5180, 0.8200], [0.5200, 0.8200]) == pytest.approx(2.0)
    assert start_error_mv([0.5200, 0.8200], [0.5180, 0.8200]) == pytest.approx(2.0)


@pytest.mark.parametrize("first, settled", [([0.52], [0.52, 0.82]), ([0.52, "x"], [0.52, 0.82]),
                                            ([0.52, 0.82], [0.52, float("inf")])])
def test_start_error_needs_both_lines_of_both_pairs(first, settled):
    with pytest.raises(MeasurementError):
        start_error_mv(first, settled)


def test_one_crossing_is_interpolated():
    levels = [0.0, 0.1, 0.2, 0.3]
    outputs = [0.14, 0.17, 0.19, 0.20]
    assert crossings(levels, outputs) == pytest.approx([0.1 + 0.07 / 0.08 * 0.1])


def test_two_crossings_are_both_found():
    levels = [0.0, 0.1, 0.2, 0.3, 0.4]
    outputs = [0.05, 0.08, 0.25, 0.32, 0.35]
    found = crossings(levels, outputs)
    assert len(found) == 3
    assert found[0] == pytest.approx(0.05 / 0.07 * 0.1)
    assert found[2] == pytest.approx(0.3 + 0.02 / 0.07 * 0.1)


def test_a_loop_with_no_start_up_sits_at_zero():
    assert crossings([0.0, 0.1, 0.2], [0.0, 0.15, 0.18]) == pytest.approx([0.0, 0.1 + 0.05 / 0.07 * 0.1])


@pytest.mark.parametrize("levels, outputs", [([0.0], [0.1]), ([0.0, 0.1], [0.1]), ([0.1, 0.0], [0.2, 0.1]),
                                             ([0.0, 0.1], [0.1, "x"])])
def test_crossings_need_a_rising_readable_sweep(levels, outputs):
    with pytest.raises(MeasurementError):
        crossings(levels, outputs)


def test_intended_point_is_the_highest_in_either_order():
    assert point_faults([0.145, 0.223], 0.222) == []
    assert point_faults([0.223, 0.145], 0.222) == []
    assert len(point_faults([0.145, 0.223], 0.146)) == 1
    assert len(point_faults([0.223, 0.145], 0.146)) == 1


def test_a_missing_point_fails():
    with pytest.raises(MeasurementError):
        point_faults([], 0.2)


def test_weak_nmos_of_8_by_8_um_at_4_5_sigma():
    threshold, factor, width, length = mismatch_shift("sg13_lv_nmos", 8e-6, 8e-6, 1, 4.5, -1)
    assert threshold == pytest.approx(4.5 * 0.0039 / 8)
    assert factor == pytest.approx(1 - 4.5 * 0.005 / 8)
    assert width == pytest.approx(8e-6 - 18e-9)
    assert length == pytest.approx(8e-6 + 9e-9)


def test_strong_pmos_moves_the_other_way():
    threshold, factor, width, length = mismatch_shift("sg13_lv_pmos", 1e-6, 60e-6, 1, 4.5, 1)
    assert threshold == pytest.approx(-4.5 * 0.0022 / 60 ** 0.5)
    assert factor == pytest.approx(1 + 4.5 * 0.0033 / 60 ** 0.5)
    assert width > 1e-6
    assert length < 60e-6


def test_repeated_fingers_count_in_the_area():
    single = mismatch_shift("sg13_lv_nmos", 8e-6, 8e-6, 1, 1, -1)[0]
    doubled = mismatch_shift("sg13_lv_nmos", 8e-6, 8e-6, 4, 1, -1)[0]
    assert doubled == pytest.approx(single / 2)


@pytest.mark.parametrize("model, width, direction", [("nokit_nmos", 8e-6, 1), ("sg13_lv_nmos", 0, 1),
                                                     ("sg13_lv_nmos", 8e-6, 0)])
def test_a_shift_needs_a_known_device_and_direction(model, width, direction):
    with pytest.raises(MeasurementError):
        mismatch_shift(model, width, 8e-6, 1, 4.5, direction)


def test_a_netlist_line_moves_onto_the_shifted_model():
    line = "XMratio PB NB res1 VSS sg13_lv_nmos w=64u l=8u ng=8 m=1 as=14.56p ad=12.16p ps=83.64u pd=67.04u"
    shifted = shift_line(line, 4.5, -1).split()
    assert shifted[:6] == ["XMratio", "PB", "NB", "res1", "VSS", "sg13_lv_nmos_shifted"]
    values = dict(field.split("=") for field in shifted[6:])
    assert float(values["shift"]) == pytest.approx(4.5 * 0.0039 / 512 ** 0.5, rel=1e-5)
    assert float(values["w"]) == pytest.approx(64e-6 - 18e-9, rel=1e-5)
    assert values["ng"] == "8"
    assert values["as"] == "14.56p"


@pytest.mark.parametrize("line", ["XRcore1 res1 res2 VSS rppd w=0.5e-6 l=150e-6 m=1 b=0",
                                  "XMratio PB NB res1 VSS sg13_lv_nmos l=8u ng=8",
                                  "XMratio PB NB res1 VSS sg13_lv_nmos w=64x l=8u"])
def test_a_line_that_is_not_a_sized_mos_fails(line):
    with pytest.raises(MeasurementError):
        shift_line(line, 4.5, -1)
