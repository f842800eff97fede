import importlib.util
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
MODEL = Path(__file__).parent / "cases" / "model"


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sweep = load("design/lsb_itrim.py", "lsb_itrim")
plot_sweep = load("doc/plot_lsb_itrim.py", "plot_lsb_itrim")
plot_dnl = load("doc/plot_dnl.py", "plot_dnl")

GOOD_LOG = "lsb_ps = 62.4100\nitrim_ua = 16.0000\nstop_ns = 5\n# cpu seconds: 31.2\n"
FAILED_LOG = "# failed: ph0 rose 0 times in 5 ns, the ring does not oscillate\n# cpu seconds: 29.0\n"


def square(period, delay=0.3e-9, stop=5e-9, step=1e-12, vdd=1.2):
    time = np.arange(0, stop, step)
    phase = ((time - delay) % period) / period
    value = np.where((time > delay) & (phase < 0.5), vdd, 0.0)
    return {"time": time, "ph0": value, "en": np.full_like(time, vdd)}


# Currents

def test_currents_span_the_pin_range_log_evenly():
    currents = sweep.currents_ua()
    assert len(currents) == 7
    assert currents[0] == pytest.approx(3.2)
    assert currents[3] == pytest.approx(16.0)
    assert currents[-1] == pytest.approx(80.0)
    ratios = [high / low for low, high in zip(currents, currents[1:])]
    assert ratios == pytest.approx([25 ** (1 / 6)] * 6)


@pytest.mark.parametrize("text, expected", [("5.472u", 5.472), ("80u", 80.0), ("16e-6", 16.0),
                                            ("3200n", 3.2), ("0.0164m", 16.4), ("2.5uA", 2.5)])
def test_parse_current(text, expected):
    assert sweep.parse_current(text) == pytest.approx(expected)


@pytest.mark.parametrize("text", ["", "u", "16x", "1.2.3u", "-4u", "0u", "sixteen"])
def test_parse_current_rejects_garbage(text):
    with pytest.raises(sweep.SweepError):
        sweep.parse_current(text)


# Bench measurement

def test_longer_stop_leaves_periods_after_settling():
    # a 1.6 ns ph0 period: 2 ns settling and five periods give 10 ns
    assert sweep.longer_stop(square(1.6e-9), 5.0) == pytest.approx(10.0)
    assert sweep.longer_stop(square(0.8e-9), 5.0) == pytest.approx(6.0)


def test_longer_stop_of_a_stuck_ring_raises():
    waves = square(1e-9)
    waves["ph0"] = np.zeros_like(waves["time"])
    with pytest.raises(sweep.ring.MeasurementError, match="does not oscillate"):
        sweep.longer_stop(waves, 5.0)


def test_longer_stop_has_a_cap():
    waves = square(8e-9, stop=20e-9)
    with pytest.raises(sweep.ring.MeasurementError, match="more than"):
        sweep.longer_stop(waves, 5.0)


def test_settled_swing():
    assert sweep.settled_swing(square(0.5e-9)) == pytest.approx(1.2)
    waves = square(0.5e-9)
    waves["ph0"] = 0.6 + 0.1 * (waves["ph0"] > 0.6)
    assert sweep.settled_swing(waves) == pytest.approx(0.1)


# Logs

def test_read_good_log():
    figures, failure, cpu = sweep.read_log(GOOD_LOG)
    assert figures == {"lsb_ps": 62.41, "itrim_ua": 16.0, "stop_ns": 5.0}
    assert failure == ""
    assert cpu == pytest.approx(31.2)


def test_read_failed_log():
    figures, failure, cpu = sweep.read_log(FAILED_LOG)
    assert figures == {}
    assert "does not oscillate" in failure
    assert cpu == pytest.approx(29.0)


@pytest.mark.parametrize("text", ["lsb_ps = fast\n", "lsb_ps = nan\n", "lsb_ps = -62.5\n",
                                  "lsb_ps = 62.5\nlsb_ps = 63.1\n"])
def test_read_garbled_log_raises(text):
    with pytest.raises(sweep.SweepError):
        sweep.read_log(text)


SIGNOFF = """\
lsb_itrim tt itrim=16u: lsb_ps=62.41, itrim_ua=16, stop_ns=5
lsb_itrim ss_cold itrim=3.2u: the command exited with 1; see build/lsb_itrim/run/spec/x/command.log
"""


def test_signoff_verdict():
    assert sweep.signoff_verdict(SIGNOFF, "tt", "16u") is None
    assert sweep.signoff_verdict(SIGNOFF, "ss_cold", "3.2u") == "the command exited with 1"
    assert sweep.signoff_verdict(SIGNOFF, "tt", "3.2u") == "signoff printed no result for this run"


def place(root, corner, current, text):
    folder = root / "spec" / "lsb_itrim" / f"{corner}_itrim_{current}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_collect_good_failed_and_missing(tmp_path):
    place(tmp_path, "tt", "16u", GOOD_LOG)
    place(tmp_path, "ss_cold", "3.2u", FAILED_LOG)
    good = sweep.collect(tmp_path, SIGNOFF, "tt", 16.0)
    assert good.ok and good.lsb_ps == pytest.approx(62.41) and good.stop_ns == 5
    failed = sweep.collect(tmp_path, SIGNOFF, "ss_cold", 3.2)
    assert not failed.ok and "does not oscillate" in failed.reason
    assert math.isnan(failed.lsb_ps)
    missing = sweep.collect(tmp_path, SIGNOFF, "ff_hot", 80.0)
    assert not missing.ok and missing.reason == "signoff printed no result for this run"


def test_collect_catches_a_run_at_another_current(tmp_path):
    place(tmp_path, "tt", "16u", GOOD_LOG.replace("16.0000", "8.0000"))
    output = SIGNOFF.replace("itrim_ua=16", "itrim_ua=8")
    point = sweep.collect(tmp_path, output, "tt", 16.0)
    assert not point.ok and "not 16 uA" in point.reason


def test_collect_catches_a_missing_figure(tmp_path):
    place(tmp_path, "tt", "16u", "itrim_ua = 16.0000\nstop_ns = 5\n")
    point = sweep.collect(tmp_path, SIGNOFF, "tt", 16.0)
    assert not point.ok and "printed no lsb_ps" in point.reason


# Table

def points():
    rows = [("tt", 3.2, 114.4), ("tt", 16.0, 58.0), ("tt", 80.0, 30.1), ("ss_cold", 80.0, 40.2)]
    made = [sweep.Point(corner, itrim, lsb, 5.0, 30.0) for corner, itrim, lsb in rows]
    made.append(sweep.Point("ss_cold", 3.2, cpu_s=28.0, reason="ph0 rose 1 times in 5 ns, stuck"))
    return made


def test_table_round_trip(tmp_path):
    path = tmp_path / "lsb_itrim.csv"
    sweep.write_table(points(), path)
    read, banner = sweep.read_table(path)
    assert banner.startswith("# generated by design/lsb_itrim.py") and "extracted" in banner
    assert [(p.corner, p.itrim_ua, p.ok) for p in read] == [(p.corner, p.itrim_ua, p.ok) for p in points()]
    assert read[1].lsb_ps == pytest.approx(58.0)
    assert read[-1].reason == "ph0 rose 1 times in 5 ns, stuck" and math.isnan(read[-1].lsb_ps)


@pytest.mark.parametrize("old, new", [
    ("tt,16,58.000", "tt,16,fifty"),
    ("tt,16,58.000,ok,5,30.0,", "tt,16,58.000,ok,5,30.0"),
    ("tt,16,58.000,ok", "tt,16,,ok"),
    ("tt,16,58.000,ok", "tt,16,58.000,done"),
    (',failed,,28.0,"ph0 rose 1 times in 5 ns, stuck"', ",failed,,28.0,"),
    ("ss_cold,3.2,,failed", "ss_cold,3.2,40,failed"),
    ("corner,itrim_ua", "corner,itrim"),
    ("# generated", "# made"),
])
def test_garbled_table_raises(tmp_path, old, new):
    path = tmp_path / "lsb_itrim.csv"
    sweep.write_table(points(), path)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(sweep.SweepError):
        sweep.read_table(path)


def test_missing_table_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        sweep.read_table(tmp_path / "lsb_itrim.csv")


# ITRIM at the target

def power_law(currents, exponent=0.7, lsb_at_16=60.0):
    return [sweep.Point("tt", i, lsb_at_16 * (16.0 / i) ** exponent) for i in currents]


def test_itrim_at_a_falling_power_law():
    # on log axes a power law is a line, so the interpolation is exact
    expected = 16.0 * (60.0 / 62.5) ** (1 / 0.7)
    assert sweep.itrim_at(power_law(sweep.currents_ua())) == pytest.approx(expected, rel=1e-9)


def test_itrim_at_a_rising_curve_and_in_any_order():
    rows = power_law([40.0, 4.0, 10.0], exponent=-1.0, lsb_at_16=100.0)
    assert sweep.itrim_at(rows) == pytest.approx(10.0)
    rows = power_law([4.0, 40.0, 20.0], exponent=-1.0, lsb_at_16=100.0)
    assert sweep.itrim_at(rows) == pytest.approx(10.0)


def test_itrim_at_skips_failed_points():
    rows = power_law([5.0, 10.0, 20.0])
    rows.insert(1, sweep.Point("tt", 12.0, reason="failed"))
    expected = 16.0 * (60.0 / 62.5) ** (1 / 0.7)
    assert sweep.itrim_at(rows) == pytest.approx(expected, rel=1e-9)


def test_itrim_at_out_of_reach_is_none():
    assert sweep.itrim_at(power_law([20.0, 40.0, 80.0])) is None
    assert sweep.itrim_at([]) is None


def test_itrim_at_two_crossings_raises():
    rows = [sweep.Point("tt", i, lsb) for i, lsb in [(4.0, 70.0), (8.0, 60.0), (16.0, 70.0)]]
    with pytest.raises(sweep.SweepError):
        sweep.itrim_at(rows)


def test_sweep_plot_draws_a_small_png(tmp_path):
    table = tmp_path / "lsb_itrim.csv"
    sweep.write_table(points(), table)
    output = tmp_path / "lsb_itrim.png"
    assert plot_sweep.main(str(table), str(output)) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_sweep_plot_of_a_missing_table_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        plot_sweep.main(str(tmp_path / "none.csv"), str(tmp_path / "none.png"))


# DNL and INL plot

def test_read_synthetic_linearity():
    info, dnl, inl = plot_dnl.read_linearity(MODEL / "dnl_synthetic.csv")
    assert info == {"corner": "tt", "seed": "7", "run": "synthetic test input (not a model run)"}
    assert dnl[0] is None and inl[255] is None
    assert dnl[2] == pytest.approx(0.2 + 0.05 * math.cos(math.pi / 16), abs=1e-4)
    assert dnl[6] == pytest.approx(-0.2 + 0.05 * math.cos(3 * math.pi / 16), abs=1e-4)
    assert inl[2] == pytest.approx(dnl[1] + dnl[2], abs=2e-4)


def test_read_synthetic_histogram():
    target_m, info, bins = plot_dnl.read_histogram(MODEL / "histogram_synthetic.csv")
    assert target_m == pytest.approx(1.5)
    assert info["seed"] == "7"
    assert bins[0] == (155, 1) and max(bins, key=lambda item: item[1]) == (161, 965)
    # the middle of code 161 is 10.03125 ns, or 1.503647 m
    assert plot_dnl.peak_error_mm(target_m, bins) == pytest.approx(3.6465, abs=1e-3)


@pytest.mark.parametrize("values, expected", [
    ([None, 0.1, -0.3, 0.2, None], (2, -0.3)),
    ([None, 0.1, 0.3, -0.2, None], (2, 0.3)),
    ([None, -0.2, 0.1, 0.35, None], (3, 0.35)),
    ([None, 0.35, 0.1, -0.2, None], (1, 0.35)),
])
def test_worst_takes_the_largest_magnitude_either_sign(values, expected):
    assert plot_dnl.worst(values) == expected


def linearity_text():
    return (MODEL / "dnl_synthetic.csv").read_text()


def write_linearity(tmp_path, code, row):
    lines = linearity_text().splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith(f"{code},"))
    lines[index] = row
    path = tmp_path / "dnl.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("row", ["100,0.1", "100,0.1,0.2,0.3", "100,x,0.1", "100,nan,0.1",
                                 "100,0.1,inf", "101,0.1,0.1", "100,,0.1", "100,,"])
def test_garbled_linearity_row_raises(tmp_path, row):
    with pytest.raises(plot_dnl.PlotError):
        plot_dnl.read_linearity(write_linearity(tmp_path, 100, row))


@pytest.mark.parametrize("old, new", [
    ("code,dnl_lsb,inl_lsb", "code,dnl_lsb"),
    ("code,dnl_lsb,inl_lsb", "code,inl_lsb,dnl_lsb"),
    ("# corner=tt, seed=7, ", "# corner=tt, "),
    ("# corner=tt, seed=7, run=synthetic test input (not a model run)\n", ""),
])
def test_garbled_linearity_header_raises(tmp_path, old, new):
    text = linearity_text()
    assert old in text
    path = tmp_path / "dnl.csv"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(plot_dnl.PlotError):
        plot_dnl.read_linearity(path)


def test_empty_end_codes_are_allowed(tmp_path):
    _, dnl, _ = plot_dnl.read_linearity(write_linearity(tmp_path, 255, "255,0.05,0.0"))
    assert dnl[255] == pytest.approx(0.05)


def test_linearity_with_a_missing_code_raises(tmp_path):
    lines = [line for line in linearity_text().splitlines() if not line.startswith("255,")]
    path = tmp_path / "dnl.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plot_dnl.PlotError, match="255 codes"):
        plot_dnl.read_linearity(path)


@pytest.mark.parametrize("old, new", [
    ("target=1.5 m", "target=1.5 furlong"),
    ("target=1.5 m, ", ""),
    ("\n161,965", "\n161,965,3"),
    ("\n161,965", "\n161,lots"),
    ("\n161,965", "\n161,-965"),
    ("\n162,647", "\n160,647"),
    ("bin,count", "bin"),
])
def test_garbled_histogram_raises(tmp_path, old, new):
    text = (MODEL / "histogram_synthetic.csv").read_text()
    assert old in text
    path = tmp_path / "histogram.csv"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(plot_dnl.PlotError):
        plot_dnl.read_histogram(path)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(plot_dnl.PlotError, match="missing"):
        plot_dnl.read_linearity(tmp_path / "dnl.csv")
    with pytest.raises(plot_dnl.PlotError, match="missing"):
        plot_dnl.main([str(MODEL / "dnl_synthetic.csv"), str(tmp_path / "histogram.csv"),
                       "-o", str(tmp_path / "dnl.png")])
    assert not (tmp_path / "dnl.png").exists()


def test_dnl_plot_draws_both_layouts(tmp_path):
    shutil.copy(MODEL / "dnl_synthetic.csv", tmp_path)
    for extra, name in (([], "two.png"), ([str(MODEL / "histogram_synthetic.csv")], "three.png")):
        output = tmp_path / name
        assert plot_dnl.main([str(tmp_path / "dnl_synthetic.csv"), *extra, "-o", str(output)]) == 0
        assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("values", [(0.21, 0.35), (0.35, 0.21)])
def test_worst_run_picks_the_largest_dnl(tmp_path, values):
    for index, value in enumerate(values, start=1):
        run = tmp_path / f"tt_sample_{index}"
        run.mkdir()
        (run / "command.log").write_text(f"dnl_lsb = {value}\ninl_lsb = 0.5\n")
    assert plot_dnl.worst_run(tmp_path).name == f"tt_sample_{values.index(0.35) + 1}"


def test_worst_run_fails_without_runs_or_figure(tmp_path):
    with pytest.raises(plot_dnl.PlotError):
        plot_dnl.worst_run(tmp_path)
    run = tmp_path / "tt_sample_1"
    run.mkdir()
    (run / "command.log").write_text("inl_lsb = 0.5\n")
    with pytest.raises(plot_dnl.PlotError):
        plot_dnl.worst_run(tmp_path)
