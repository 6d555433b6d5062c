import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from throic import MeasurementError
from throic.noise import readout_electrons, report
from throic.series import read_columns
from throic.simulate import figures

# kT/C terms as (sampled capacitance, charge gain to the input): PRST on Cint,
# CLAMP on CC, SH on C_H referred through Cint.
CLAMP_F = 1.3e-12
HOLD_F = 1.0e-12


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        printed = figures((folder / "run.log").read_text())
        cint, temperature = printed["cint_f"], printed["die_temperature_c"]
        frequency, density = read_columns(folder / "noise_spectrum.txt", 2)
        sampled = [(cint, 1.0), (CLAMP_F, 1.0), (HOLD_F, cint / HOLD_F)]
        total, parts = readout_electrons(frequency, density, cint, temperature, sampled)
    except (OSError, KeyError, MeasurementError) as error:
        sys.exit(f"noise: {error}")
    report(total, parts)


if __name__ == "__main__":
    main()
