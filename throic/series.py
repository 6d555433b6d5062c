import math

from throic import MeasurementError


def checked(values, name, count=None, least=1):
    try:
        numbers = [float(value) for value in values]
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name}: not a number ({error})") from None
    if any(not math.isfinite(number) for number in numbers):
        raise MeasurementError(f"{name}: holds a value that is not finite")
    if count is not None and len(numbers) != count:
        raise MeasurementError(f"{name}: {len(numbers)} values where {count} were expected")
    if len(numbers) < least:
        raise MeasurementError(f"{name}: {len(numbers)} values, at least {least} needed")
    return numbers


def read_columns(path, columns):
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith(("#", "*")):
            continue
        fields = line.split()
        if len(fields) != columns:
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields where {columns} were expected")
        rows.append(checked(fields, f"{path}:{number}"))
    if not rows:
        raise MeasurementError(f"{path}: no data")
    return [list(column) for column in zip(*rows)]


def least_squares(x, y):
    count = len(x)
    mean_x = sum(x) / count
    mean_y = sum(y) / count
    spread = sum((value - mean_x) ** 2 for value in x)
    if spread == 0:
        raise MeasurementError("a line needs at least two distinct abscissae")
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / spread
    return slope, mean_y - slope * mean_x
