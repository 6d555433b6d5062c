import math

import numpy
import pytest

from throic import MeasurementError
from throic.loop import loop_gain, main, phase_margin, report, state_margin

FREQUENCY = numpy.logspace(3, 9, 241)


def injections(y11, y12, y21, y22):
    """Both runs of a break whose two sides have the given admittance matrix."""
    # series run: 1 V from the return side to the drive side, no net current
    drive = (y12 + y22) / (y11 + y12 + y21 + y22)
    ret = drive - 1
    series = (drive, ret, -(y11 * drive + y12 * ret))
    # shunt run: 1 A into the joined sides
    joined = 1 / (y11 + y12 + y21 + y22)
    shunt = (joined, joined, -(y11 + y12) * joined)
    return series, shunt


def two_pole(gain, first, second, frequency=FREQUENCY):
    s = 2j * numpy.pi * frequency
    return gain / ((1 + s / (2 * numpy.pi * first)) * (1 + s / (2 * numpy.pi * second)))


def expected_margin(gain, first, second):
    # |T| = 1 gives a quadratic in f squared
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return unity, 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))


def loaded_runs(loop, load=1e-6):
    # equal admittance on both sides, so a method that drops either loading reads twice the gain
    y11 = y22 = numpy.full(len(loop), load, dtype=complex)
    return injections(y11, numpy.zeros(len(loop)), 2 * load * loop, y22)


def test_two_pole_loop_reads_known_margin():
    loop = two_pole(1e4, 100, 1e6)
    frequency, margin = phase_margin(FREQUENCY, loop_gain(*loaded_runs(loop)))
    unity, known = expected_margin(1e4, 100, 1e6)
    assert frequency == pytest.approx(unity, rel=0.01)
    assert margin == pytest.approx(known, abs=0.5)
    assert known == pytest.approx(51.8, abs=0.5)


def test_loading_of_both_sides_is_kept():
    loop = two_pole(1e4, 100, 1e6)
    assert loop_gain(*loaded_runs(loop)) == pytest.approx(loop, rel=1e-9)


def test_closed_loop_poles_are_zeros_of_one_plus_loop_gain():
    generator = numpy.random.default_rng(7)
    y11, y12, y21, y22 = (generator.normal(size=5) + 1j * generator.normal(size=5) for _ in range(4))
    gain = loop_gain(*injections(y11, y12, y21, y22))
    assert (1 + gain) * (y11 + 2 * y12 + y22) == pytest.approx(y11 + y12 + y21 + y22, rel=1e-9)
    assert gain == pytest.approx((y21 - y12) / (y11 + 2 * y12 + y22), rel=1e-9)


def test_positive_feedback_fails():
    with pytest.raises(MeasurementError, match="negative feedback"):
        phase_margin(FREQUENCY, -two_pole(1e4, 100, 1e6))


@pytest.mark.parametrize("loop", [two_pole(0.5, 100, 1e6), two_pole(1e4, 1e8, 1e9)])
def test_loop_without_a_crossing_fails(loop):
    with pytest.raises(MeasurementError):
        phase_margin(FREQUENCY, loop)


def test_worst_of_several_crossings_and_last_frequency():
    # unity at 4.6 kHz and 316 kHz on the way down, 31.6 kHz on the way up
    decades = numpy.log10(FREQUENCY) - 3
    magnitude = numpy.interp(decades, [0, 1, 2, 3, 6], [1, -0.5, 0.5, -0.5, -3])
    phase = numpy.interp(decades, [0, 1, 1.5, 2, 3, 6], [-10, -220, -60, -80, -120, -260])
    gain = 10 ** magnitude * numpy.exp(1j * numpy.radians(phase))
    frequency, margin = phase_margin(FREQUENCY, gain)
    assert frequency == pytest.approx(10 ** 5.5, rel=0.01)
    assert margin == pytest.approx(30, abs=0.5)


def test_worst_state_is_printed_in_either_order(capsys):
    groups = {"pm_deg": ["a", "b"]}
    for states in ({"a": (1e6, 62.0), "b": (2e6, 55.0)}, {"b": (2e6, 55.0), "a": (1e6, 62.0)}):
        assert report(states, groups)
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["pm_deg"]) == 55.0
        assert float(printed["ugf_a_hz"]) == 1e6


def test_group_with_a_failed_state_prints_no_figure(capsys):
    states = {"a": (1e6, 62.0), "b": MeasurementError("no data"), "c": (1e6, 70.0)}
    assert not report(states, {"pm_deg": ["a", "b"], "pm_clamp_deg": ["c"]})
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert "pm_deg" not in printed
    assert float(printed["pm_clamp_deg"]) == 70.0


def write_run(path, run, frequency=FREQUENCY):
    columns = [frequency]
    for values in run:
        columns += [numpy.real(values), numpy.imag(values)]
    path.write_text("\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)))


def test_command_reads_both_runs(tmp_path, capsys):
    series, shunt = loaded_runs(two_pole(1e4, 100, 1e6))
    write_run(tmp_path / "series.txt", series)
    write_run(tmp_path / "shunt.txt", shunt)
    main([str(tmp_path / "series.txt"), str(tmp_path / "shunt.txt")])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pm_deg"]) == pytest.approx(expected_margin(1e4, 100, 1e6)[1], abs=0.5)


def test_runs_on_different_grids_fail(tmp_path):
    series, shunt = loaded_runs(two_pole(1e4, 100, 1e6))
    write_run(tmp_path / "series.txt", series)
    write_run(tmp_path / "shunt.txt", shunt, frequency=FREQUENCY * 1.01)
    with pytest.raises(MeasurementError):
        state_margin(tmp_path / "series.txt", tmp_path / "shunt.txt")


def test_garbled_run_fails(tmp_path):
    series, shunt = loaded_runs(two_pole(1e4, 100, 1e6))
    write_run(tmp_path / "series.txt", series)
    (tmp_path / "shunt.txt").write_text("1e3 0.1 0.2 0.3\n")
    with pytest.raises(MeasurementError):
        state_margin(tmp_path / "series.txt", tmp_path / "shunt.txt")


def test_command_fails_on_a_missing_run(tmp_path):
    series, _ = loaded_runs(two_pole(1e4, 100, 1e6))
    write_run(tmp_path / "series.txt", series)
    with pytest.raises(SystemExit) as stop:
        main([str(tmp_path / "series.txt"), str(tmp_path / "absent.txt")])
    assert stop.value.code not in (0, None)
