import pytest

from throic import MeasurementError
from throic.timing import line_timing


def test_line_timing_reads_the_shared_include():
    timing = line_timing()
    assert timing["line"] * 1e6 == pytest.approx(64)
    assert timing["window"] * 1e6 == pytest.approx(50)
    assert (timing["start"] + timing["window"]) * 1e6 == pytest.approx(64)


def test_line_timing_reads_units(tmp_path):
    include = tmp_path / "timing.sp"
    include.write_text(".param clock=100n first=1u line=64u read=2u\n.param start=14u window=50u\n")
    timing = line_timing(include)
    assert timing["clock"] * 1e9 == pytest.approx(100)
    assert timing["read"] * 1e6 == pytest.approx(2)


def test_line_timing_fails_on_a_missing_value_or_file(tmp_path):
    include = tmp_path / "timing.sp"
    include.write_text(".param clock=100n first=1u line=64u read=2u\n")
    with pytest.raises(MeasurementError, match="start"):
        line_timing(include)
    with pytest.raises(MeasurementError):
        line_timing(tmp_path / "absent.sp")
