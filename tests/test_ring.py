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
    assert "iit vdda itrim 30u" in deck
    assert "tdc_comparator.spice" in deck and "tdc_bias.spice" in deck
    assert names[:3] == ["en", "en_b", "ph0"] and names[-1] == "iring"


def test_ring_deck_takes_loads_from_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a\n.ends\n" for cell in
                               ["tdc_ring", "tdc_bias", "tdc_comparator", "tdc_prescaler"]))
    deck, _ = ring.ring_deck("header.spice", netlist, 30.0)
    assert "analog" not in deck.replace(str(netlist), "")
    assert ".ic v(xring.b0)={vdd}" in deck and "v(xring.a0)=0" in deck


# First edge by parts

def start_waves(enable=200e-12, leave=240e-12, half=290e-12, phase=380e-12, fall=350e-12,
                vdd=1.2, step=1e-12, stop=1e-9):
    time = np.arange(0, stop, step)

    def ramp(t0, t1, rising=True):
        value = np.clip((time - t0) / (t1 - t0), 0, 1) * vdd
        return value if rising else vdd - value

    # a0 rises linearly so that it leaves 10% at leave and reaches 50% at half
    slope = 0.4 * vdd / (half - leave)
    a0 = np.clip((time - leave) * slope + 0.1 * vdd, 0, vdd)
    a0[time < leave - 0.1 * vdd / slope] = 0
    waves = {"time": time, "en": ramp(enable - 25e-12, enable + 25e-12), "a0": a0,
             "ph4": ramp(phase - 10e-12, phase + 10e-12), "ph0": ramp(fall - 10e-12, fall + 10e-12, False)}
    return waves


def test_first_edge_parts_known_answer():
    waves = start_waves()
    start = ring.enable_time(waves)
    parts = ring.first_edge_parts(waves, start)
    assert start == pytest.approx(200e-12, abs=1e-13)
    assert parts["enable"] == pytest.approx(40e-12, abs=1e-12)
    assert parts["stage"] == pytest.approx(50e-12, abs=1e-12)
    assert parts["buffer"] == pytest.approx(90e-12, abs=1e-12)
    assert parts["ph0_fall"] == pytest.approx(350e-12, abs=1e-12)
    assert parts["enable"] + parts["stage"] + parts["buffer"] == pytest.approx(180e-12, abs=1e-12)


def test_first_edge_parts_rejects_phase_before_stage():
    waves = start_waves(phase=270e-12)
    with pytest.raises(ring.MeasurementError):
        ring.first_edge_parts(waves, ring.enable_time(waves))


def test_enable_time_rejects_two_edges():
    waves = start_waves()
    late = (waves["time"] > 600e-12) & (waves["time"] < 700e-12)
    waves["en"] = np.where(late, 0.0, waves["en"])
    with pytest.raises(ring.MeasurementError):
        ring.enable_time(waves)


def test_rest_current_known_answer():
    time = np.linspace(0, 3e-9, 301)
    current = np.where(time > 2e-9, -0.5e-6, -5e-3)
    assert ring.rest_current({"time": time, "iring": current}, 2e-9) == pytest.approx(0.5e-6, rel=1e-6)
    with pytest.raises(ring.MeasurementError):
        ring.rest_current({"time": time, "iring": current}, 3e-9)
