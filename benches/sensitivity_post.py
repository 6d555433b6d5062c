import os
import pathlib
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from throic import MeasurementError
from throic.figures import figures
from throic.sensitivity import (NOISE_SHARE, agreement_faults, band_rms, current_transfer, noise_limit,
                                slope_na_per_mv)
from throic.series import read_columns

ROOT = pathlib.Path(__file__).resolve().parent.parent
PINS = {"vgi": "vgi_set", "vgs": "vgs_set", "vdet": "vdetector"}


def budget_e():
    """The readout noise that the pins share: the noise row's limit."""
    rows = tomllib.loads((ROOT / "signoff/throic.limits.toml").read_text())["spec"]
    found = [row["max"] for row in rows if row["name"] == "noise"]
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} noise rows with a limit, one expected")
    return found[0]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = figures((folder / "run.log").read_text())
        budget = budget_e()
        frequency, probe = read_columns(folder / "transfer_probe.txt", 2)
        results = {}
        faults = []
        for name, source in PINS.items():
            missing = [key for key in (f"{source}_up_a", f"{source}_down_a", "step_v") if key not in found]
            if missing:
                raise MeasurementError(f"run.log has no {', '.join(missing)}")
            slope = slope_na_per_mv(found[f"{source}_up_a"], found[f"{source}_down_a"], found["step_v"])
            pin_frequency, out = read_columns(folder / f"transfer_{source}.txt", 2)
            if pin_frequency != frequency:
                raise MeasurementError(f"{source} and the probe are not on one frequency grid")
            transfer = current_transfer(frequency, out, probe)
            faults += agreement_faults(name.upper(), frequency, transfer, slope)
            density = noise_limit(frequency, transfer, budget)
            results[name] = slope, density
        if faults:
            raise MeasurementError("; ".join(faults))
    except (MeasurementError, OSError) as error:
        sys.exit(f"sensitivity: {error}")
    print(f"noise_budget_e = {budget:g}")
    print(f"noise_share = {NOISE_SHARE:g}")
    for name, (slope, density) in results.items():
        print(f"{name}_na_per_mv = {slope:.5g}")
        print(f"{name}_noise_nv_per_rthz = {1e9 * density:.4g}")
        print(f"{name}_noise_uv = {1e6 * band_rms(density):.4g}")


if __name__ == "__main__":
    main()
