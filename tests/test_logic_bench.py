import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


def read(name):
    return (CASES / name).read_text()


def test_counts_read_from_passing_log():
    text = read("sweep_pass.log")
    assert logic_bench.count_figure(text, "failures") == 0
    assert logic_bench.count_figure(text, "conversions") == 10380


def test_failure_count_is_not_taken_from_mismatch_lines():
    assert logic_bench.count_figure(read("sweep_fail.log"), "failures") == 132


def test_missing_count_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.count_figure(read("sweep_truncated.log"), "failures")


def test_garbled_count_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.count_figure(read("reset_garbled.log"), "reset_unknowns")


def test_repeated_count_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.count_figure("failures = 0\nfailures = 3\n", "failures")


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setattr(logic_bench.shutil, "which", lambda name: None)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.tool("iverilog")


def test_capture_arguments():
    arguments = logic_bench.capture_arguments(ROOT / "tests" / "cases" / "flow" / "capture_tree_good.csv")
    assert arguments[0] == "+capture_cases=8"
    assert {"+capture0_dp=174.5", "+capture0_dc=360.0", "+capture0_0=10.0", "+capture0_1=-20.0",
            "+capture0_2=40.0"} <= set(arguments)
    # fast, sample0 high against the others low
    assert {"+capture6_dc=120.0", "+capture6_0=6.0", "+capture6_1=-8.0",
            "+capture6_2=16.0"} <= set(arguments)
