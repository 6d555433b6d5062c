import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from throic import MeasurementError
from throic.series import read_columns
from throic.supply import BAND_HZ, input_referred


def referred(folder, suffix):
    frequency, per_volt = read_columns(folder / f"supply_per_volt{suffix}.txt", 2)
    probe_frequency, per_ampere = read_columns(folder / f"supply_per_ampere{suffix}.txt", 2)
    if probe_frequency != frequency:
        raise MeasurementError("the two sweeps are not on one frequency grid")
    return input_referred(frequency, per_volt, per_ampere)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        worst, at = referred(folder, "")
        held, held_at = referred(folder, "_aout")
    except MeasurementError as error:
        sys.exit(f"supply: {error}")
    print(f"worst of VDD referred to S from {BAND_HZ[0]:g} to {BAND_HZ[1]:g} Hz, read at OUT and at AOUT")
    print(f"na_per_v = {worst * 1e9:.5g}")
    print(f"worst_hz = {at:.5g}")
    # AOUT adds the follower's own feedthrough of VDD, an output error that does not pass through S
    print(f"aout_na_per_v = {held * 1e9:.5g}")
    print(f"aout_worst_hz = {held_at:.5g}")


if __name__ == "__main__":
    main()
