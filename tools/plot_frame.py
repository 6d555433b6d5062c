#!/usr/bin/env python3
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import matplotlib
import numpy

matplotlib.use("Agg")
from matplotlib import pyplot

from throic.timing import line_timing


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_frame.py WAVEFORM PNG")
    data = numpy.loadtxt(sys.argv[1])
    time = data[:, 0] * 1e6
    figure, axes = pyplot.subplots(figsize=(6, 3), dpi=100)
    axes.plot(time, data[:, 1], label="OUT")
    axes.plot(time, data[:, 3], label="AOUT")
    timing = line_timing()
    lines = int((data[-1, 0] - timing["first"] - timing["read"]) / timing["line"])
    for line in range(1, lines + 1):
        read = (timing["first"] + line * timing["line"] + timing["read"]) * 1e6
        held = numpy.interp(read, time, data[:, 3])
        axes.plot(read, held, "k.")
        print(f"line {line}: held AOUT {held:.4f} V")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.legend()
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
