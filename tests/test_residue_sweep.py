import importlib.util
import math
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "residue"


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sweep = load("design/residue_sweep.py", "residue_sweep")
plot = load("doc/plot_residue.py", "plot_residue")


# Statistics

def test_sigma_is_the_sample_deviation():
    values = [2, 4, 4, 4, 5, 5, 7, 9]
    assert sweep.mean(values) == pytest.approx(5.0)
    assert sweep.sigma(values) == pytest.approx(math.sqrt(32 / 7), rel=1e-9)


def test_sigma_of_a_shifted_set_is_unchanged():
    values = [-37.1, -36.2, -38.9, -35.0]
    shifted = [value + 40 for value in values]
    assert sweep.sigma(values) == pytest.approx(sweep.sigma(shifted))
    assert sweep.sigma(values) == pytest.approx(math.sqrt(2.7), rel=1e-9)


@pytest.mark.parametrize("values", [[], [1.0]])
def test_sigma_needs_two_values(values):
    with pytest.raises(sweep.ResultError):
        sweep.sigma(values)


def test_summary_of_known_runs():
    runs = [{"residue_ps": r, "offset_ps": o} for r, o in [(-30, -28), (-32, -29), (-34, -33)]]
    summary = sweep.summarize(runs)
    assert summary["residue_mean_ps"] == pytest.approx(-32)
    assert summary["residue_sigma_ps"] == pytest.approx(2)
    assert summary["offset_mean_ps"] == pytest.approx(-30)
    assert summary["offset_sigma_ps"] == pytest.approx(math.sqrt(7))


def test_a_failed_run_voids_the_summary():
    runs = [{"residue_ps": -30, "offset_ps": -28}, None, {"residue_ps": -34, "offset_ps": -33}]
    assert sweep.summarize(runs) is None


# Run logs

def test_read_run():
    figures = sweep.read_run(CASES / "run_good.log")
    assert figures == {"residue_ps": -36.8822, "offset_ps": -35.265, "offset_swapped_ps": -38.4995}


@pytest.mark.parametrize("name", ["run_failed.log", "run_garbled.log", "run_nan.log"])
def test_bad_run_raises(name):
    with pytest.raises(sweep.ResultError):
        sweep.read_run(CASES / name)


def test_missing_run_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        sweep.read_run(tmp_path / "run.log")


def test_collect_marks_missing_and_failed_seeds(tmp_path):
    runs = tmp_path / "spec" / "comp_residue"
    for seed, case in [(1, "run_good.log"), (2, "run_failed.log"), (4, "run_good.log")]:
        folder = runs / f"tt_sample_{seed}"
        folder.mkdir(parents=True)
        shutil.copy(CASES / case, folder / "run.log")
    values, failed = sweep.collect(tmp_path, "tt", 4)
    assert failed == [2, 3]
    assert values[1] is None and values[2] is None
    assert values[0]["residue_ps"] == pytest.approx(-36.8822)


# Comparator copies

def test_scaled_comparator():
    text = (ROOT / "analog" / "tdc_comparator.spice").read_text()
    input_width = sweep.device_width(text, "XM1")
    proportion = sweep.device_width(text, "XM5") / sweep.device_width(text, "XM3")
    copy = sweep.scaled_comparator(text, 0.75)
    for device in ("XM3", "XM4"):
        assert sweep.device_width(copy, device) == pytest.approx(0.75 * input_width)
    for device in ("XM5", "XM6"):
        assert sweep.device_width(copy, device) == pytest.approx(0.75 * input_width * proportion)
    untouched = [line for line in text.splitlines() if line.split()[:1] not in
                 (["XM3"], ["XM4"], ["XM5"], ["XM6"])]
    assert [line for line in copy.splitlines() if line in untouched] == untouched
    assert sum(line.startswith(".subckt tdc_comparator ") for line in copy.splitlines()) == 1


def test_comparator_without_a_device_raises():
    with pytest.raises(sweep.ResultError):
        sweep.scaled_comparator("* empty\n.subckt x a b\n.ends\n", 0.5)


# Sweep table

def test_read_table():
    corners = plot.read(CASES / "sweep_good.csv")
    assert list(corners) == ["tt", "ss_cold"]
    ratio, samples, values = corners["tt"][1]
    assert (ratio, samples) == (1.0, 10)
    assert values["residue_sigma_ps"] == pytest.approx(0.9)
    failed = corners["ss_cold"][0][2]
    assert all(math.isnan(value) for value in failed.values())


@pytest.mark.parametrize("name", ["sweep_garbled.csv", "sweep_silent_gap.csv", "run_good.log"])
def test_bad_table_raises(name):
    with pytest.raises(ValueError):
        plot.read(CASES / name)


def test_missing_table_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        plot.read(tmp_path / "residue_sweep.csv")
