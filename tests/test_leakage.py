"""Input leakage from a dark and a signal line of OUT, compared in pA.
"""
import pytest

from throic import MeasurementError
from throic.leakage import input_leakage, main, resampled

CINT = 1.3e-12
LINE = 64e-6
DARK = (20e-6, 58e-6)
SIGNAL = (LINE + 20e-6, LINE + 58e-6)


def wave(dark_current, signal_current, step=0.0, crowd=400):
    """Two lines that ramp from 0.18 V, each with a step 59 us into the line, where the points crowd."""
    times = []
    for line in range(2):
        begin = line * LINE
        times += [begin + 1e-6 * index for index in range(64)]
        times += [begin + 58.5e-6 + 1e-6 * index / crowd for index in range(1, crowd)]
    times = sorted(set(times))
    outputs = []
    for time in times:
        line, within = divmod(time, LINE)
        current = signal_current if line else dark_current
        outputs.append(0.18 + current / CINT * within + (step if within >= 59e-6 else 0.0))
    return times, outputs


def test_leakage_out_of_the_summing_node_is_positive():
    leakage, capacitance = input_leakage(*wave(15e-12, 1e-9 + 15e-12), DARK, SIGNAL, 1e-9)
    assert leakage * 1e12 == pytest.approx(15)
    assert capacitance * 1e12 == pytest.approx(1.3)


def test_leakage_into_the_summing_node_is_negative():
    leakage, _ = input_leakage(*wave(-45e-12, 1e-9 - 45e-12), DARK, SIGNAL, 1e-9)
    assert leakage * 1e12 == pytest.approx(-45)


def test_step_after_the_window_leaves_the_slope():
    leakage, capacitance = input_leakage(*wave(34e-12, 1e-9 + 34e-12, step=-0.02), DARK, SIGNAL, 1e-9)
    assert leakage * 1e12 == pytest.approx(34, rel=1e-3)
    assert capacitance * 1e12 == pytest.approx(1.3, rel=1e-3)


def test_grid_weighs_crowded_points_by_their_span():
    times = sorted([1e-6 * index for index in range(42)] + [40e-6 + 1e-6 * index / 1000 for index in range(1, 1000)])
    outputs = [2.0 * time / 1e-6 + (0.5 if time > 40e-6 else 0.0) for time in times]
    grid, values = resampled(times, outputs, 0.0, times[-1], step=1e-6)
    assert len(grid) == 42
    assert values[10] == pytest.approx(20.0)
    assert values[41] == pytest.approx(82.5)


def test_command_prints_magnitude_and_sign(tmp_path, capsys):
    times, outputs = wave(-45e-12, 1e-9 - 45e-12, step=0.01)
    (tmp_path / "wave").write_text("\n".join(f"{t:.12e} {v:.12e}" for t, v in zip(times, outputs)))
    main([str(tmp_path / "wave"), "--dark", *map(str, DARK), "--signal", *map(str, SIGNAL), "--current", "1e-9"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dark_pa"]) == pytest.approx(45, rel=1e-3)
    assert printed["leak_sign"] == "-1"
    assert float(printed["cint_pf"]) == pytest.approx(1.3, rel=1e-3)


def test_swapped_lines_fail():
    with pytest.raises(MeasurementError):
        input_leakage(*wave(1e-9, 0), DARK, SIGNAL, 1e-9)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "wave").write_text("0 0.18\n1e-6 nonsense\n")
    with pytest.raises(SystemExit):
        main([str(tmp_path / "wave"), "--dark", *map(str, DARK), "--signal", *map(str, SIGNAL), "--current", "1e-9"])


@pytest.mark.parametrize("times, outputs, dark, signal, current", [
    (*wave(0, 1e-9), DARK, SIGNAL, 0),
    ([], [], DARK, SIGNAL, 1e-9),
    (*wave(0, 0), DARK, SIGNAL, 1e-9),
    (*wave(0, 1e-9), DARK, (LINE + 20e-6, 3 * LINE), 1e-9),
    (*wave(0, 1e-9), (58e-6, 20e-6), SIGNAL, 1e-9),
    (*wave(0, 1e-9), (20e-6, 20.1e-6), SIGNAL, 1e-9),
    ([0, 2e-6, 1e-6] + [1e-6 * index for index in range(3, 130)], [0.18] * 130, DARK, SIGNAL, 1e-9),
])
def test_bad_input_fails(times, outputs, dark, signal, current):
    with pytest.raises(MeasurementError):
        input_leakage(times, outputs, dark, signal, current)
