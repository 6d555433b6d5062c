import argparse
import sys

from throic import MeasurementError
from throic.series import checked, least_squares, read_columns


def ramp_slope(times, outputs, name):
    times = checked(times, f"{name} times", least=3)
    outputs = checked(outputs, f"{name} outputs", count=len(times))
    slope, _ = least_squares(times, outputs)
    return slope


def input_leakage(dark, signal, signal_current):
    """Leakage out of S referred to the input, from a dark ramp and a ramp with a known current.

    Each ramp is (times, outputs) over the same integration window. Current drawn
    out of S makes OUT rise, so a positive result is current out of S. The signal
    line measures the integration capacitance in the same run.
    """
    if signal_current == 0:
        raise MeasurementError("the signal current must not be zero")
    dark_slope = ramp_slope(*dark, "dark")
    signal_slope = ramp_slope(*signal, "signal")
    step = signal_slope - dark_slope
    if step == 0 or (step > 0) != (signal_current > 0):
        raise MeasurementError("the signal line does not ramp away from the dark line in the sense of its current")
    capacitance = signal_current / step
    return dark_slope * capacitance, capacitance


def report(leakage, capacitance):
    print(f"cint_pf = {capacitance * 1e12:.5g}")
    print(f"leak_sign = {1 if leakage >= 0 else -1}")
    print(f"dark_pa = {abs(leakage) * 1e12:.5g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="input-referred leakage from a dark and a signal ramp")
    parser.add_argument("dark", help="two columns: time in s, OUT in V, dark line")
    parser.add_argument("signal", help="two columns: time in s, OUT in V, line with the signal current")
    parser.add_argument("--current", type=float, required=True, help="signal current out of S in A")
    args = parser.parse_args(argv)
    try:
        leakage, capacitance = input_leakage(read_columns(args.dark, 2), read_columns(args.signal, 2), args.current)
    except MeasurementError as error:
        sys.exit(f"leak: {error}")
    report(leakage, capacitance)


if __name__ == "__main__":
    main()
