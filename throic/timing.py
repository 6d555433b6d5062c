import pathlib
import re

from throic import MeasurementError

TIMING = pathlib.Path(__file__).resolve().parent.parent / "benches/parts/timing.sp"
UNIT = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def line_timing(path=TIMING):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    values = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, number, unit in re.findall(r"(\w+)\s*=\s*([0-9.]+(?:e-?\d+)?)([munp]?)\b", line):
                values[name] = float(number) * UNIT[unit]
    missing = [name for name in ("clock", "first", "line", "read", "start", "window") if name not in values]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return values
