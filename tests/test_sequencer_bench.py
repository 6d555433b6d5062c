import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
spec = importlib.util.spec_from_file_location("sequencer_bench", ROOT / "benches" / "sequencer.py")
sequencer = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sequencer)


def read(name):
    return (CASES / name).read_text()


def test_failures_are_read_from_a_failing_bench():
    log = read("seq_bench_early_clamp.log")
    assert sequencer.count(log, "failures", sequencer.BENCH_SUMMARY, "bench") == 22


def test_unknown_outputs_are_read_from_a_failing_reset_test():
    log = read("seq_reset_unknown.log")
    assert sequencer.count(log, "unknown_outputs", sequencer.RESET_SUMMARY, "reset") == 11


def test_a_run_cut_short_fails():
    with pytest.raises(sequencer.BenchError, match="summary"):
        sequencer.count(read("seq_bench_cut_short.log"), "failures", sequencer.BENCH_SUMMARY, "bench")


def test_a_missing_count_fails():
    with pytest.raises(sequencer.BenchError, match="no failures"):
        sequencer.count(read("seq_bench_no_count.log"), "failures", sequencer.BENCH_SUMMARY, "bench")


def test_a_garbled_count_fails():
    with pytest.raises(sequencer.BenchError, match="2x2"):
        sequencer.count(read("seq_bench_garbled.log"), "failures", sequencer.BENCH_SUMMARY, "bench")


def test_a_count_printed_twice_fails():
    log = read("seq_reset_unknown.log") + "unknown_outputs = 0\n"
    with pytest.raises(sequencer.BenchError, match="2 times"):
        sequencer.count(log, "unknown_outputs", sequencer.RESET_SUMMARY, "reset")


def test_the_other_run_summary_does_not_serve():
    with pytest.raises(sequencer.BenchError, match="summary"):
        sequencer.count(read("seq_reset_unknown.log"), "unknown_outputs", sequencer.BENCH_SUMMARY, "bench")
