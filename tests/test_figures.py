import pytest

from throic.figures import figures


def test_reads_printed_figures():
    text = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "held_v = 0.2875\n"
            "a0_015              =  6.216800e+01\n"
            "vsg_max             =  2.826200e-01 at=  1.500000e-01\n")
    assert figures(text) == {"held_v": pytest.approx(0.2875), "a0_015": pytest.approx(62.168)}


def test_garbled_lines_are_not_figures():
    text = "held_v = 0.2l\nheld_v = 1.2.3\nheld_v = \nheld_v = nan\n"
    assert figures(text) == {}
