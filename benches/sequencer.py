import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "sequencer"
SEQUENCER = ROOT / "rtl" / "throic_seq.sv"
MODEL = ROOT / "rtl" / "throic_column_model.sv"
RESET_TOP = "throic_seq_reset"
RESET_SUMMARY = "reset test finished"
BENCH_TOP = "throic_seq_bench"
BENCH_SUMMARY = "sequencer bench finished"


class BenchError(Exception):
    pass


def count(log, name, summary, run):
    if not any(line.startswith(summary) for line in log.splitlines()):
        raise BenchError(f"the {run} run ended without its summary line")
    found = [line for line in log.splitlines() if re.match(rf"{name}\s*=", line)]
    if not found:
        raise BenchError(f"the {run} run printed no {name}")
    if len(found) > 1:
        raise BenchError(f"the {run} run printed {name} {len(found)} times")
    match = re.fullmatch(rf"{name}\s*=\s*(\d+)", found[0].strip())
    if not match:
        raise BenchError(f"the {run} run printed {found[0].strip()!r}")
    return int(match[1])


def simulate(folder, run, top, sources):
    image = folder / f"{run.replace(' ', '_')}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    (folder / f"{run.replace(' ', '_')}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode:
        errors = [line for line in (compiled.stdout + compiled.stderr).splitlines() if "error" in line.lower()]
        raise BenchError(f"iverilog could not compile the {run} run: {errors[0] if errors else 'no message'}")
    done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{run.replace(' ', '_')}.log").write_text(log)
    if done.returncode:
        raise BenchError(f"vvp stopped the {run} run with exit status {done.returncode}")
    return log


def reset_test(folder, run, netlists):
    log = simulate(folder, run, RESET_TOP, [BENCHES / f"{RESET_TOP}.sv", *netlists])
    return count(log, "unknown_outputs", RESET_SUMMARY, run)


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    if folder.is_relative_to(ROOT) and not folder.is_relative_to(ROOT / "build"):
        raise BenchError(f"{folder} is in the source tree, outside build/")
    folder.mkdir(parents=True, exist_ok=True)
    for source in (SEQUENCER, MODEL):
        if not source.is_file():
            raise BenchError(f"{source.relative_to(ROOT)} is missing")
    log = simulate(folder, "bench", BENCH_TOP, [BENCHES / f"{BENCH_TOP}.sv", SEQUENCER, MODEL])
    failures = count(log, "failures", BENCH_SUMMARY, "bench")
    unknown_outputs = reset_test(folder, "reset", [SEQUENCER])
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"seq: {error}")
