#!/usr/bin/env python3
import argparse
import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODELS = "libs.tech/ngspice/models"
OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]


def corners():
    limits = tomllib.loads((ROOT / "signoff/throic.limits.toml").read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def header(corner, kit):
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    lines = [
        f"* {corner['name']}",
        f".lib {kit}/{MODELS}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {kit}/{MODELS}/cornerRES.lib res_{res}",
        f".lib {kit}/{MODELS}/cornerCAP.lib cap_{cap}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for name, value in corner.get("params", {}).items():
        lines.append(f".param {name}={value}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    args = parser.parse_args()

    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not kit.is_dir():
        sys.exit(f"blocksim: no ihp-sg13g2 kit under {kit.parent}")
    table = corners()
    if args.corner not in table:
        sys.exit(f"blocksim: no corner {args.corner}")

    deck = pathlib.Path(args.deck).resolve()
    run = pathlib.Path(args.out or ROOT / "build/blocksim" / deck.stem / args.corner)
    run.mkdir(parents=True, exist_ok=True)
    init = [f"osdi {kit}/libs.tech/ngspice/osdi/{name}.osdi" for name in OSDI]
    init += [f"osdi {path}" for path in sorted((ROOT / "build/osdi").glob("*.osdi"))]
    init = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + init
    (run / ".spiceinit").write_text("\n".join(init) + "\n")
    text = deck.read_text().replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    (run / "run.sp").write_text(title + "\n" + header(table[args.corner], kit) + body)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
    (run / "run.log").write_text(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        if " = " in line and not line.startswith(("Note", "Warning")):
            print(f"{args.corner}: {line.strip()}")
    if result.returncode != 0 or "error" in result.stderr.lower():
        sys.exit(f"blocksim: ngspice failed, see {run}/run.log")


if __name__ == "__main__":
    main()
