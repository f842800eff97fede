import math

import numpy as np
import pytest

from homingtimer import ring

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def square(period, delay, stop=5e-9, step=1e-12, vdd=1.2):
    time = np.arange(0, stop, step)
    phase = ((time - delay) % period) / period
    value = np.where((time > delay) & (phase < 0.5), vdd, 0.0)
    return time, value


def test_crossings_sine():
    time = np.linspace(0, 2e-9, 2001)
    value = np.sin(2 * np.pi * time / 500e-12)
    rising = ring.crossings(time, value, 0.0)
    falling = ring.crossings(time, value, 0.0, rising=False)
    assert np.allclose(rising, [500e-12, 1000e-12, 1500e-12], atol=1e-14)
    assert np.allclose(falling, [250e-12, 750e-12, 1250e-12, 1750e-12], atol=1e-14)


def test_crossings_interpolates_level():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 0.0, 1.0])
    assert ring.crossings(time, value, 0.25)[0] == pytest.approx(1.25)


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0], [0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
    ([0.0], [0.0]),
])
def test_crossings_rejects_bad_waveform(time, value):
    with pytest.raises(ring.MeasurementError):
        ring.crossings(time, value, 0.5)


def test_mean_period_and_lsb():
    time, value = square(500e-12, 0.3e-9)
    edges = ring.crossings(time, value, 0.6)
    assert ring.mean_period(edges, 2e-9) == pytest.approx(500e-12, rel=1e-6)
    assert ring.lsb_from_waves({"time": time, "ph0": value}) == pytest.approx(62.5, rel=1e-5)


def test_mean_period_needs_edges():
    with pytest.raises(ring.MeasurementError):
        ring.mean_period([1e-9, 2e-9, 3e-9], 2.5e-9)


def test_third_cycle_error_sign_and_index():
    edges = [0.0, 520.0, 1030.0, 1540.0, 2040.0, 2540.0]
    assert ring.third_cycle_error(edges, 500.0) == pytest.approx(2.0)
    assert ring.third_cycle_error([0.0, 500.0, 1000.0, 1490.0], 500.0) == pytest.approx(2.0)
    with pytest.raises(ring.MeasurementError):
        ring.third_cycle_error([0.0, 500.0, 1000.0], 500.0)


def test_first_edges_and_order():
    waves = {"time": None}
    delays = {4: 0, 5: 1, 6: 2, 7: 3, 0: 4, 1: 5, 2: 6, 3: 7}
    for k, slot in delays.items():
        time, value = square(500e-12, 0.3e-9 + slot * 62.5e-12)
        waves["time"] = time
        waves[f"ph{k}"] = value
    first = ring.first_edges(waves, 0.2e-9)
    assert first["ph4"] == pytest.approx(0.3e-9, abs=1e-12)
    assert first["ph3"] - first["ph4"] == pytest.approx(7 * 62.5e-12, abs=1e-12)
    ring.check_order(first)
    swapped = dict(first)
    swapped["ph4"], swapped["ph0"] = first["ph0"], first["ph4"]
    with pytest.raises(ring.MeasurementError):
        ring.check_order(swapped)


def test_read_waves_case():
    waves = ring.read_waves(CASES / "ring_sine.txt", ["ph4"])
    edges = ring.crossings(waves["time"], waves["ph4"], 0.6)
    assert np.allclose(np.diff(edges), 500e-12, rtol=1e-4)


def test_read_waves_missing_and_garbled():
    with pytest.raises(ring.MeasurementError):
        ring.read_waves(CASES / "no_such_file.txt", ["ph4"])
    with pytest.raises(ring.MeasurementError):
        ring.read_waves(CASES / "ring_garbled.txt", ["ph4"])
    with pytest.raises(ring.MeasurementError):
        ring.read_waves(CASES / "ring_sine.txt", ["ph4", "ph5"])


def stage_model(current):
    return 20.0 + 1500.0 / current ** 0.9


def test_search_reaches_tenth_of_percent():
    calls = []

    def function(x):
        calls.append(x)
        return stage_model(x)

    x, value = ring.search(function, 15.0, 60.0, 30.0, 62.5, 0.001, 8)
    assert abs(value / 62.5 - 1) < 0.001
    expected = (1500.0 / 42.5) ** (1 / 0.9)
    assert x == pytest.approx(expected, rel=0.003)
    assert len(calls) <= 8


@pytest.mark.parametrize("target, end", [(30.0, 60.0), (200.0, 15.0)])
def test_search_out_of_range_stops_at_end(target, end):
    x, value = ring.search(stage_model, 15.0, 60.0, 30.0, target, 0.001, 8)
    assert x == pytest.approx(end)
    assert value == pytest.approx(stage_model(end))


def test_search_picks_closest_in_either_order():
    values = iter([70.0, 62.0])
    x, value = ring.search(lambda _: next(values), 15.0, 60.0, 30.0, 62.5, 0.0001, 2)
    assert value == 62.0
    values = iter([62.0, 70.0])
    x, value = ring.search(lambda _: next(values), 15.0, 60.0, 30.0, 62.5, 0.0001, 2)
    assert value == 62.0 and x == pytest.approx(30.0)


@pytest.mark.parametrize("bad", [float("nan"), None, -1.0, 0.0])
def test_search_rejects_bad_value(bad):
    with pytest.raises(ring.MeasurementError):
        ring.search(lambda _: bad, 15.0, 60.0, 30.0, 62.5, 0.001, 8)


def test_ring_deck_rejects_bad_current(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tdc_ring a\n.ends\n")
    with pytest.raises(ring.MeasurementError):
        ring.ring_deck("header.spice", netlist, 0.0)
    deck, names = ring.ring_deck("header.spice", netlist, 30.0)
    assert "iit vdda itrim 30u" in deck and "cparasitic c=4f" in deck
    assert names[:2] == ["en", "ph0"]
