import argparse
import sys

from throic import MeasurementError
from throic.series import checked, least_squares, read_columns

FULL_SCALE_V = 0.3


def inl_percent(currents, outputs, full_scale=FULL_SCALE_V):
    currents = checked(currents, "currents", least=3)
    outputs = checked(outputs, "outputs", count=len(currents))
    if full_scale <= 0:
        raise MeasurementError("full scale must be positive")
    slope, offset = least_squares(currents, outputs)
    worst = max(abs(out - (slope * current + offset)) for current, out in zip(currents, outputs))
    return 100 * worst / full_scale, slope


def main(argv=None):
    parser = argparse.ArgumentParser(description="INL of held outputs against input current")
    parser.add_argument("table", help="two columns: current in nA, held output in V")
    args = parser.parse_args(argv)
    try:
        currents, outputs = read_columns(args.table, 2)
        inl, slope = inl_percent(currents, outputs)
    except MeasurementError as error:
        sys.exit(f"inl: {error}")
    print(f"inl_pct = {inl:.5g}")
    print(f"inl_slope_mv_per_na = {1000 * slope:.5g}")


if __name__ == "__main__":
    main()
