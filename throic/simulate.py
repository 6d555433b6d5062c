import os
import pathlib
import re
import subprocess
import tomllib

from throic import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def kit():
    path = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not path.is_dir():
        raise MeasurementError(f"no ihp-sg13g2 kit under {path.parent}")
    return path


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {kit()}/libs.tech/ngspice/osdi/{name}.osdi" for name in KIT_OSDI]
    lines += [f"osdi {path}" for path in sorted((ROOT / "build/osdi").glob("*.osdi"))]
    return "\n".join(lines) + "\n"


def corners():
    limits = tomllib.loads((ROOT / "signoff/throic.limits.toml").read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def corner_header(corner, temp=None, vdd=None):
    models = kit() / "libs.tech/ngspice/models"
    lines = [
        f"* {corner['name']}",
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}",
        f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        f".temp {corner['temp'] if temp is None else temp}",
        f".param vdd={corner['vdd'] if vdd is None else vdd}",
    ]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def expand(text):
    return text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", str(kit().parent))


def run(folder, deck):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise MeasurementError(f"ngspice failed in {folder}, see run.log")
    return figures(result.stdout)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found
