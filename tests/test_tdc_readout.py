"""The readout of a tdc conversion: RCLK phased to the STOP, and the transient's end."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("tdc_bench", ROOT / "benches" / "tdc.py")
tdc_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tdc_bench)


def edges(text):
    """Rise and fall times (start of each ramp) of a clock PWL, from its points."""
    values = [float(word) for word in text.split()]
    points = list(zip(values[::2], values[1::2]))
    rises, falls = [], []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v1 > v0:
            rises.append(t0)
        elif v1 < v0:
            falls.append(t0)
    return points, rises, falls


@pytest.mark.parametrize("stop_ns, end_ns", [
    (3.0, 18.5),      # first rise at 6 ns, load at 18, read 0.5 ns later
    (3.2656, 18.7656),
    (20.5, 36.0),     # the stop after the range
])
def test_known_ends(stop_ns, end_ns):
    assert tdc_bench.readout_end(stop_ns * 1e-9) == pytest.approx(end_ns * 1e-9, abs=1e-15)


@pytest.mark.parametrize("stop_ns", [3.0, 3.03, 7.9, 11.0, 19.0])
def test_clock_rises_after_done_bound(stop_ns):
    stop = stop_ns * 1e-9
    period = tdc_bench.RCLK_PERIOD
    end = tdc_bench.readout_end(stop)
    points, rises, falls = edges(tdc_bench.clock_pwl(period, tdc_bench.first_readout(stop), end, 1.2))
    assert points[0] == (0.0, 0.0)
    assert all(b[0] > a[0] for a, b in zip(points, points[1:]))
    first = stop + tdc_bench.DONE_BY
    after = [rise for rise in rises if rise >= stop]
    # the first rise after STOP is the done bound, and the load edge ends the run
    assert after[0] == pytest.approx(first, abs=1e-15)
    assert tdc_bench.LOAD_EDGE == 4
    assert after[3] == pytest.approx(first + 3 * period, abs=1e-15)
    assert end - after[tdc_bench.LOAD_EDGE - 1] == pytest.approx(tdc_bench.READ_AFTER, abs=1e-15)
    # 250 MHz, half high: no edge swapped
    assert all(b - a == pytest.approx(period, abs=1e-15) for a, b in zip(rises, rises[1:]))
    assert all(f - r == pytest.approx(period / 2, abs=1e-15) for r, f in zip(rises, falls))


def test_clock_rise_near_zero_moves_a_period():
    period = tdc_bench.RCLK_PERIOD
    _, rises, _ = edges(tdc_bench.clock_pwl(period, 2 * period + 0.05e-9, 3 * period, 1.2))
    assert rises[0] == pytest.approx(period + 0.05e-9, abs=1e-15)
    _, rises, _ = edges(tdc_bench.clock_pwl(period, 2 * period + 0.3e-9, 3 * period, 1.2))
    assert rises[0] == pytest.approx(0.3e-9, abs=1e-15)
