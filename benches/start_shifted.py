import os
import pathlib
import re
import sys

from column_runs import environment
from start import measure, report
from throic import MeasurementError
from throic.start import shift_line, size

SIGMAS = 4.5
# +1 strengthens a device and -1 weakens it: every shift weakens the start-up leg or the core's gain around
# the loop, which favours a state below the intended one
DIRECTIONS = {
    "xmpb_diode": 1,
    "xmnb_mirror": -1,
    "xmnb_diode": 1,
    "xmratio": -1,
    "xminject": -1,
    "xmdrop": -1,
    "xmpullup": -1,
    "xmpulldown": 1,
}
# One 150 um segment of the core resistor, from 200 draws of res_typ_mismatch. Each segment is lengthened by
# the same number of its own sigmas, which raises the resistor and lowers the intended current.
RESISTOR_SIGMA = 0.0026
RESISTOR_PREFIX = "xrcore"

SHIFTED = """
.subckt {model}_shifted d g s b w=1u l=1u ng=1 m=1 as=0 ad=0 ps=0 pd=0 shift=0 gain=1 trise=0 rfmode=0 pre_layout=1
.include {models}/sg13g2_moslv_parm.lib
N{model} d g s b sg13g2_{kind}_psp w={{w}} l={{l}} nf={{ng}} mult={{m}} as={{as}} ad={{ad}} ps={{ps}} pd={{pd}}
+ dta={{trise}} ngcon=2 delvto={{shift}} factuo={{gain}}
.ends
"""


def models_folder(header):
    """The kit's model folder, from the header's MOS corner library."""
    for line in pathlib.Path(header).read_text().splitlines():
        fields = line.split()
        if fields[:1] == [".lib"] and len(fields) > 2 and fields[1].endswith("cornerMOSlv.lib"):
            if fields[2].endswith("_mismatch"):
                raise MeasurementError("the record shifts its devices by hand and needs a header without mismatch")
            return pathlib.Path(fields[1]).parent
    raise MeasurementError(f"{header} loads no cornerMOSlv.lib")


def shifted_netlist(netlist, header, folder):
    """The netlist with the reference's devices shifted, and the shifted device models after it."""
    lines = pathlib.Path(netlist).read_text().splitlines()
    inside = False
    moved = set()
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        name = fields[0].lower()
        if name == ".subckt" and len(fields) > 1 and fields[1].lower() == "ref":
            inside = True
        elif inside and name == ".ends":
            inside = False
        elif inside and name in DIRECTIONS:
            lines[index] = shift_line(line, SIGMAS, DIRECTIONS[name])
            moved.add(name)
        elif inside and name.startswith(RESISTOR_PREFIX):
            length = re.search(r"\bl=(\S+)", line)
            if not length:
                raise MeasurementError(f"{fields[0]} has no length")
            longer = size(length.group(1)) * (1 + SIGMAS * RESISTOR_SIGMA)
            lines[index] = line[:length.start(1)] + f"{longer:.6g}" + line[length.end(1):]
            moved.add(RESISTOR_PREFIX)
    missing = sorted({*DIRECTIONS, RESISTOR_PREFIX} - moved)
    if missing:
        raise MeasurementError(f"{netlist}: the reference has no {', '.join(missing)}")
    models = models_folder(header)
    lines += [SHIFTED.format(model=f"sg13_lv_{kind}", kind=f"lv_{kind}", models=models) for kind in ("nmos", "pmos")]
    path = pathlib.Path(folder) / "shifted_netlist.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def main():
    environment("start_shifted")
    try:
        netlist = shifted_netlist(os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_DIR"])
        found, points, run, error = measure(netlist)
    except MeasurementError as error:
        sys.exit(f"start_shifted: {error}")
    print(f"shift_sigmas = {SIGMAS:g}")
    report(found, points, run, error)


if __name__ == "__main__":
    main()
