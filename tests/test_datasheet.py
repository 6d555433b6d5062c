import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent


def netlist_ports():
    text = (ROOT / "spice/throic_column.sp").read_text()
    line = next(line for line in text.splitlines() if line.lower().startswith(".subckt throic_column "))
    return line.split()[2:]


def datasheet_ports():
    text = (ROOT / "doc/datasheet.md").read_text()
    section = text.split("\n## Ports\n", 1)[1].split("\n## ", 1)[0]
    rows = [line for line in section.splitlines() if line.startswith("| ") and not line.startswith("| port ")]
    return [name for row in rows for name in re.split(r",\s*", row.split("|")[1].strip())]


def test_datasheet_names_every_port_of_the_netlist_in_order():
    assert datasheet_ports() == netlist_ports()
