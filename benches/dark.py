import os
import pathlib
import re
import sys

from column_runs import ROOT, environment, leaf_includes, simulate
from throic import MeasurementError

CODE = 16
START_PINS = (0.4, 0.75)

# The bias search reads the net current into S in the integrating state from a bench-only DC path to VS. The held
# deck has none, because in reset that path would take part of the current that VS carries.
SEARCH_PATHS = """lpath_s xcol.s vs 1e15
lpath_x xcol.out xcol.x 1e15"""

# The column held in reset with the pair connected, so that RST holds S at VS and the VS pin carries the net
# current into S. The pair's thermal node is held at the die.
STATIC = """throic dark offset bench, {title}
.include {header}
.param vdet={{vdd}}
.include {netlist}
{leaves}
.include {root}/spice/throic_column.sp
.param code={code} hold=0 quiet=1 vgi_start={vgi:.6f} vgs_start={vgs:.6f}
.include {root}/benches/parts/pins.sp
rcal_idle cal_source vs_source 10k
vphase_rst rst_source 0 {{vdd}}
vphase_rstd rstd_source 0 0
vphase_clamp clamp_source 0 {{vdd}}
vphase_intg intg_source 0 0
vphase_sh sh_source 0 {{vdd}}
.include {root}/benches/parts/static_bench.sp
{paths}
.include {root}/benches/parts/{pair}
{control}
.end
"""

HELD = """.control
op
let dark = i(vs_source)
let vgi_level = v(vgi)
let vgs_level = v(vgs)
let active = v(bola)
print dark vgi_level vgs_level active
.endc"""


def nominal_header(header, folder):
    """The corner's header with every mismatch library replaced by its nominal section."""
    text = pathlib.Path(header).read_text()
    nominal, count = re.subn(r"^(\.lib\s+\S+\s+\S+?)_mismatch\s*$", r"\1", text, flags=re.MULTILINE)
    path = pathlib.Path(folder) / "nominal_header.spice"
    path.write_text(nominal)
    return path, count


def static_deck(title, header, pins, pair, control, paths=""):
    netlist = os.environ["SIGNOFF_NETLIST"]
    return STATIC.format(title=title, header=header, netlist=netlist, leaves="\n".join(leaf_includes(netlist)),
                         root=ROOT, code=CODE, vgi=pins[0], vgs=pins[1], pair=pair, control=control, paths=paths)


def nominal_null(folder):
    """VGI and VGS that the bias search finds on the column without mismatch."""
    header, _ = nominal_header(os.environ["SIGNOFF_HEADER"], folder)
    text = static_deck("nominal null", header, START_PINS, "bias_search.sp", "", SEARCH_PATHS)
    found = simulate("null", text, ["bias_vgi_v", "bias_vgs_v", "bias_residual_pa"], "dark")
    return found["bias_vgi_v"], found["bias_vgs_v"]


def main():
    environment("dark")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        pins = nominal_null(folder)
        found = simulate("held", static_deck("pins held at the nominal null", os.environ["SIGNOFF_HEADER"], pins,
                                             "model_pair.sp", HELD),
                         ["dark", "vgi_level", "vgs_level", "active"], "dark")
    except MeasurementError as error:
        sys.exit(f"dark: {error}")
    print(f"dark_na = {1e9 * found['dark']:.6g}")
    print(f"active_bolometer_mv = {1000 * found['active']:.5g}")
    print(f"vgi_v = {pins[0]:.6g}")
    print(f"vgs_v = {pins[1]:.6g}")


if __name__ == "__main__":
    main()
