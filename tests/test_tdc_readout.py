"""The end of a tdc conversion's transient: the RCLK rise that loads CODE, one ns later."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("tdc_bench", ROOT / "benches" / "tdc.py")
tdc_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tdc_bench)


@pytest.mark.parametrize("stop_ns, end_ns", [
    (4.0, 23.0),      # done by 7 ns, edges 10, 14, 18, load at 22
    (4.2656, 23.0),
    (7.0, 23.0),      # done by 10 ns, on an edge: that edge is the first
    (7.01, 27.0),     # just after it: one period later
    (8.0, 27.0),
    (20.5, 39.0),     # the stop after the range
])
def test_known_ends(stop_ns, end_ns):
    assert tdc_bench.readout_end(stop_ns * 1e-9) == pytest.approx(end_ns * 1e-9, abs=1e-15)


def test_load_edge_after_done_and_window_bounded():
    period = tdc_bench.RCLK_PERIOD
    for step in range(400):
        stop = 4e-9 + step * 0.05e-9
        end = tdc_bench.readout_end(stop)
        load = end - tdc_bench.READ_AFTER
        first = load - 3 * period
        # the first of the four edges comes at or after done's bound, and less than a period later
        assert stop + tdc_bench.DONE_BY - 1e-15 <= first < stop + tdc_bench.DONE_BY + period
        assert ((first - period / 2) / period) == pytest.approx(round((first - period / 2) / period))


def test_logic_power_read(tmp_path):
    path = tmp_path / "logic_power.csv"
    path.write_text("# generated\ncorner,logic_power_mw\ntypical,2.370\n")
    assert tdc_bench.logic_power(path) == pytest.approx(2.370e-3)


@pytest.mark.parametrize("text", ["corner,logic_power_mw\n", "corner,logic_power_mw\ntypical,lots\n",
                                  "corner,logic_power_mw\nslow,1.0\n", "corner,power\ntypical,1.0\n",
                                  "corner,logic_power_mw\ntypical,-1.0\n"])
def test_logic_power_garbled(tmp_path, text):
    path = tmp_path / "logic_power.csv"
    path.write_text(text)
    with pytest.raises(tdc_bench.spice.SimulationError):
        tdc_bench.logic_power(path)


def test_logic_power_missing(tmp_path):
    with pytest.raises(tdc_bench.spice.SimulationError):
        tdc_bench.logic_power(tmp_path / "none.csv")
