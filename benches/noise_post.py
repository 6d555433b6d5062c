import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from throic import MeasurementError
from throic.figures import figures
from throic.noise import (RECORDED_STARTS_HZ, START_HZ, integration_capacitance, integrator_density,
                          readout_electrons, report)
from throic.series import read_columns

CLAMP_F = 1.3e-12
HOLD_F = 1.0e-12

# a probe that misses S reads the wrong capacitance (48 pF through CAL), so the
# bench stops outside what the bank gives at code 16 over the cap corners
CINT_RANGE_F = (1.0e-12, 1.7e-12)


def sampled_terms(cint):
    """kT/C terms as (sampled capacitance, charge gain to the input).

    PRST leaves its noise on Cint. CLAMP samples X, which sees CC in series
    with Cint, and the loop then moves that error onto Cint. SH samples C_H,
    referred to the input through Cint.
    """
    clamp = CLAMP_F * cint / (CLAMP_F + cint)
    return [(cint, 1.0), (clamp, cint / clamp), (HOLD_F, cint / HOLD_F)]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        temperature = figures((folder / "run.log").read_text())["die_temperature_c"]
        probe_frequency, transimpedance = read_columns(folder / "noise_transimpedance.txt", 2)
        frequency, density = read_columns(folder / "noise_spectrum.txt", 2)
        if probe_frequency != frequency:
            raise MeasurementError("the transimpedance and the noise are not on one frequency grid")
        cint = integration_capacitance(frequency, transimpedance)
        if not CINT_RANGE_F[0] <= cint <= CINT_RANGE_F[1]:
            raise MeasurementError(f"integration capacitance {cint:.4g} F, the probe did not reach S")
        density = integrator_density(frequency, density, transimpedance, cint)
        total, parts = readout_electrons(frequency, density, cint, temperature, sampled_terms(cint), start=START_HZ)
        others = [(start, readout_electrons(frequency, density, cint, temperature, sampled_terms(cint),
                                            start=start)[0]) for start in RECORDED_STARTS_HZ]
    except (OSError, KeyError, MeasurementError) as error:
        sys.exit(f"noise: {error}")
    print(f"cint_pf = {cint * 1e12:.5g}")
    report(total, parts, START_HZ, others)


if __name__ == "__main__":
    main()
