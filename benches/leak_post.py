import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from throic import MeasurementError
from throic.leakage import input_leakage, report
from throic.series import read_columns
from throic.timing import line_timing

WINDOW = (19e-6, 63e-6)
DARK_LINE = 3
SIGNAL_LINE = 4
SIGNAL_A = 1e-9


def window(times, outputs, line):
    timing = line_timing()
    start = timing["first"] + line * timing["line"] + WINDOW[0]
    stop = timing["first"] + line * timing["line"] + WINDOW[1]
    picked = [(t, v) for t, v in zip(times, outputs) if start <= t <= stop]
    return [t for t, _ in picked], [v for _, v in picked]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        times, outputs = read_columns(folder / "leak_out.txt", 2)
        leakage, capacitance = input_leakage(window(times, outputs, DARK_LINE), window(times, outputs, SIGNAL_LINE), SIGNAL_A)
    except MeasurementError as error:
        sys.exit(f"leak: {error}")
    report(leakage, capacitance)


if __name__ == "__main__":
    main()
