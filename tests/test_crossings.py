import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "crossings"

spec = importlib.util.spec_from_file_location("crossings", ROOT / "design" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def place(root, bench, folder, case, name):
    run = root / "spec" / bench / folder
    run.mkdir(parents=True)
    shutil.copy(CASES / case, run / name)


# Logs

def test_read_command_log():
    text = (CASES / "lsb_trim_good.log").read_text()
    figures = crossings.read_figures(text, crossings.FIGURES["lsb_trim"])
    assert figures == {"lsb_ps": 62.4686, "itrim_ua": 21.0315, "itrim_ratio": 0.6572}


def test_read_deck_log_skips_measure_lines():
    text = (CASES / "edge_gate_good.log").read_text()
    figures = crossings.read_figures(text, crossings.FIGURES["edge_gate"])
    assert figures["x1_ps"] == pytest.approx(85.9572)
    assert figures["t1_ps"] == pytest.approx(211.38)
    assert set(figures) == set(crossings.FIGURES["edge_gate"])


def test_missing_figure_is_left_out():
    text = (CASES / "ring_start_missing.log").read_text()
    figures = crossings.read_figures(text, crossings.FIGURES["ring_start"])
    assert "period_error_pct" not in figures
    assert figures["first_edge_ps"] == pytest.approx(187.204)


@pytest.mark.parametrize("case", ["prescaler_garbled.log", "prescaler_empty.log",
                                  "prescaler_nan.log", "prescaler_twice.log"])
def test_bad_figure_raises(case):
    with pytest.raises(crossings.FigureError):
        crossings.read_figures((CASES / case).read_text(), crossings.FIGURES["prescaler"])


# signoff's result lines

def test_signoff_verdict():
    output = (CASES / "signoff.log").read_text()
    assert crossings.signoff_verdict(output, "lsb_trim", "sf") is None
    assert crossings.signoff_verdict(output, "edge_gate", "sf") is None
    assert "exited with 1" in crossings.signoff_verdict(output, "ring_start", "sf")
    assert crossings.signoff_verdict(output, "lsb_trim", "fs") == "signoff printed no result for this run"


# Runs

def test_failed_run_keeps_its_figures(tmp_path):
    place(tmp_path, "ring_start", "sf", "ring_start_missing.log", "command.log")
    output = (CASES / "signoff.log").read_text()
    run = crossings.collect(tmp_path, output, "ring_start", "sf", "signoff sim")
    assert "exited with 1" in run.failure and "period_error_pct" in run.failure
    assert run.figures["rest_current_ua"] == pytest.approx(0.0121)

    rows = {row["figure"]: row for row in crossings.table_rows([run], crossings.read_limits())}
    assert rows["period_error_pct"]["value"] == "failed"
    assert rows["period_error_pct"]["verdict"] == "failed"
    assert rows["first_edge_ps"]["value"] == "187.2"
    assert rows["first_edge_ps"]["verdict"] == "met"
    assert rows["first_edge_ps"]["run"] == "failed"


def test_edge_gate_log_under_its_trim_folder(tmp_path):
    place(tmp_path, "edge_gate", "sf_itrim_21.0315u", "edge_gate_good.log", "run.log")
    output = (CASES / "signoff.log").read_text()
    run = crossings.collect(tmp_path, output, "edge_gate", "sf", "signoff sim")
    assert run.failure == ""
    assert run.figures["x1_ps"] == pytest.approx(85.9572)


def test_garbled_log_fails_the_run(tmp_path):
    place(tmp_path, "prescaler", "sf", "prescaler_garbled.log", "run.log")
    run = crossings.collect(tmp_path, "prescaler sf: d_p_ps=119.6, divide_ok=1", "prescaler", "sf", "")
    assert "d_p_ps" in run.failure
    assert run.figures == {}


def test_missing_log_fails_the_run(tmp_path):
    run = crossings.collect(tmp_path, "", "tdc", "ss_split_high_logic", "")
    assert run.failure and run.figures == {}


# Limits

def test_limits_from_the_specification():
    limits = crossings.read_limits()
    assert limits[("lsb_trim", "lsb_ps")][:2] == (61.25, 63.75)
    assert limits[("tdc", "code_error_lsb")][:2] == (None, 1)
    assert ("comp_residue", "residue_ps") not in limits
    assert ("tdc", "power_mw") not in limits
    assert crossings.judge(95.67, limits[("lsb_trim", "lsb_ps")]) == pytest.approx(31.92)
    assert crossings.judge(60.0, limits[("lsb_trim", "lsb_ps")]) == pytest.approx(1.25)
    assert crossings.judge(62.5, limits[("lsb_trim", "lsb_ps")]) == 0
