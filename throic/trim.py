import argparse
import re
import sys

from throic import MeasurementError
from throic.series import checked

TARGET_MV_PER_NA = 37.5
NOMINAL_CODE = 16
CODES = range(32)
AREA_F_PER_UM2 = 1.5e-15
PERIMETER_F_PER_UM = 40e-18
UNIT = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class TrimRangeError(MeasurementError):
    def __init__(self, ideal):
        super().__init__(f"the slope needs code {ideal:.1f}, outside 0 to 31")
        self.ideal = ideal


def drawn_capacitance(width_um, length_um):
    return AREA_F_PER_UM2 * width_um * length_um + PERIMETER_F_PER_UM * 2 * (width_um + length_um)


def quantity(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([munpf]?)", text)
    if not match:
        raise MeasurementError(f"cannot read the size {text!r}")
    return float(match.group(1)) * UNIT[match.group(2)]


def micrometres(text):
    return quantity(text) / 1e-6


def bank_from_netlist(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    capacitors = []
    switches = []
    for line in text.splitlines():
        fields = line.upper().split()
        if len(fields) < 4 or fields[0][0] != "X":
            continue
        values = dict(field.split("=", 1) for field in line.split() if "=" in field)
        if fields[3] == "CAP_CMIM":
            if "w" not in values or "l" not in values:
                raise MeasurementError(f"{path}: {fields[0]} has no size")
            copies = quantity(values.get("m", "1"))
            farads = drawn_capacitance(micrometres(values["w"]), micrometres(values["l"]))
            capacitors.append((frozenset(fields[1:3]), copies * farads))
        elif len(fields) > 5 and fields[5].startswith("SG13_LV_"):
            switches.append((fields[2], {fields[1], fields[3]}))
    base = sum(farads for nets, farads in capacitors if nets == {"S", "P"})
    if base <= 0:
        raise MeasurementError(f"{path}: no capacitor between S and P")
    bits = []
    for bit in range(5):
        plates = {net for gate, channel in switches if gate == f"TRIM{bit}" and "P" in channel
                  for net in channel - {"P"}}
        if len(plates) != 1:
            raise MeasurementError(f"{path}: TRIM{bit} switches {len(plates)} plates onto P, not one")
        plate = plates.pop()
        total = sum(farads for nets, farads in capacitors if nets == {"S", plate})
        if total <= 0:
            raise MeasurementError(f"{path}: no capacitor on bit {bit} (plate {plate.lower()})")
        bits.append(total)
    return code_table(base, bits)


def code_table(base, bits):
    base = checked([base], "base capacitance")[0]
    bits = checked(bits, "trim capacitances", count=5)
    if base <= 0 or any(bit <= 0 for bit in bits):
        raise MeasurementError("capacitances must be positive")
    return [base + sum(bits[bit] for bit in range(5) if code >> bit & 1) for code in CODES]


def slope_mv_per_na(readings):
    if len(readings) != 2:
        raise MeasurementError(f"{len(readings)} readings where two were expected")
    (current_a, output_a), (current_b, output_b) = (checked(pair, "reading", count=2) for pair in readings)
    if current_a == current_b:
        raise MeasurementError("the two currents are equal, so no slope can be fitted")
    return 1000 * (output_b - output_a) / (current_b - current_a)


def pick_code(readings, table, measured_code=NOMINAL_CODE, target=TARGET_MV_PER_NA):
    slope = slope_mv_per_na(readings)
    if slope <= 0:
        raise MeasurementError(f"the slope {slope:.4g} mV/nA is not positive")
    needed = table[measured_code] * slope / target
    best = min(CODES, key=lambda code: abs(table[code] - needed))
    step = (table[-1] - table[0]) / (len(table) - 1)
    ideal = (needed - table[0]) / step
    if needed < table[0] - step / 2 or needed > table[-1] + step / 2:
        raise TrimRangeError(ideal)
    return best, slope, slope * table[measured_code] / table[best]


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim code from two held outputs at code 16, 27 C")
    parser.add_argument("--bank", required=True, help="netlist of the capacitor bank")
    parser.add_argument("--reading", nargs=2, action="append", default=[], metavar=("NA", "V"),
                        help="input current in nA and held output in V")
    args = parser.parse_args(argv)
    try:
        code, slope, expected = pick_code(args.reading, bank_from_netlist(args.bank))
    except MeasurementError as error:
        sys.exit(f"trim: {error}")
    print(f"trim_slope_mv_per_na = {slope:.5g}")
    print(f"trim_code = {code}")
    print(f"trim_expected_mv_per_na = {expected:.5g}")


if __name__ == "__main__":
    main()
