import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from throic import MeasurementError
from throic.loop import report, state_margin

GROUPS = {
    "pm_deg": ["integrating_code0", "integrating_code31"],
    "pm_clamp_deg": ["clamp_code0", "clamp_code31"],
}


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    states = {}
    for members in GROUPS.values():
        for name in members:
            try:
                states[name] = state_margin(folder / f"loop_{name}_series.txt", folder / f"loop_{name}_shunt.txt")
            except MeasurementError as error:
                states[name] = error
    if not report(states, GROUPS):
        sys.exit(1)


if __name__ == "__main__":
    main()
