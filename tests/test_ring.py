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
                               ["tdc_ring", "tdc_bias", "tdc_comparator", "tdc_prescaler",
                                "tdc_edge_gate", "sg13g2_buf_4"]))
    deck, _ = ring.ring_deck("header.spice", netlist, 30.0)
    assert "analog" not in deck.replace(str(netlist), "")
    assert "sg13g2_stdcell.spice" not in deck
    assert ".ic v(xring.b0)={vdd}" in deck and "v(xring.a0)=0" in deck


def test_ring_deck_drives_en_through_the_edge_gate(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tdc_ring a\n.ends\n")
    deck, _ = ring.ring_deck("header.spice", netlist, 30.0)
    assert "tdc_edge_gate.spice" in deck and "sg13g2_stdcell.spice" in deck
    gate = [line for line in deck.splitlines() if line.startswith("xgate ")]
    assert len(gate) == 1 and " en en_b " in gate[0]
    assert not any(line.split()[1:2] in (["en"], ["en_b"]) for line in deck.splitlines()
                   if line[:1] in "vr")
    assert "vstart startx 0 pulse(0 {vdd} 4e-10 " in deck
    for k in range(8):
        assert f"xwph{k} ph{k} 0 cparasitic c=4f" in deck
    held, _ = ring.ring_deck("header.spice", netlist, 30.0, enable=False)
    assert "vstart startx 0 pulse(0 {vdd} 1 " in held


def test_load_lines_needs_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tdc_ring a\n.ends\n")
    with pytest.raises(Exception):
        ring.load_lines(netlist)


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


# Bin edges over the range

def drifting_edges(width=62.5e-12, drift=0.0, count=270, start=0.3e-9):
    """Edge n at start + n width + drift n^2 / 2, so bin n is width + drift (n + 1/2)."""
    n = np.arange(count)
    return start + n * width + 0.5 * drift * n ** 2


def test_code_width_known_answer():
    assert ring.code_width(drifting_edges()) == pytest.approx(62.5e-12, rel=1e-9)
    drift = 1e-15
    # mean of bins 4 to 249 is width + drift (4 + 250) / 2
    expected = 62.5e-12 + drift * 127
    assert ring.code_width(drifting_edges(drift=drift)) == pytest.approx(expected, rel=1e-9)


def test_code_width_short_run():
    short = drifting_edges(count=200)
    with pytest.raises(ring.MeasurementError):
        ring.code_width(short)
    assert ring.code_width(short, partial=True) == pytest.approx(62.5e-12, rel=1e-9)
    with pytest.raises(ring.MeasurementError):
        ring.code_width(drifting_edges(count=10), partial=True)
    with pytest.raises(ring.MeasurementError):
        ring.code_width(drifting_edges()[::-1])


@pytest.mark.parametrize("sign", [1, -1])
def test_lag_known_drift_and_sign(sign):
    drift = sign * 2e-16
    times = drifting_edges(drift=drift)
    # edge 32 at 2 ns and edge 256 at 16 ns, lag drift n^2 / 2 over the width
    assert ring.lag(times, 62.5e-12, 2e-9) == pytest.approx(sign * 0.5 * 2e-16 * 32 ** 2 / 62.5e-12)
    assert ring.lag(times, 62.5e-12, 16e-9) == pytest.approx(sign * 0.5 * 2e-16 * 256 ** 2 / 62.5e-12)
    assert sign * ring.lag(times, 62.5e-12, 16e-9) > 0.1


def test_lag_against_a_longer_bin_is_early():
    times = drifting_edges()
    assert ring.lag(times, 62.5e-12 * 1.001, 16e-9) == pytest.approx(-0.001 * 256 / 1.001, rel=1e-6)


def test_lag_past_the_run_fails():
    with pytest.raises(ring.MeasurementError):
        ring.lag(drifting_edges(count=200), 62.5e-12, 16e-9)
    with pytest.raises(ring.MeasurementError):
        ring.lag(drifting_edges(), 0.0, 2e-9)


def periods_with(changes, count=34):
    bins = np.full(8 * count, 62.5e-12)
    for period, ratio in changes.items():
        bins[8 * period:8 * period + 8] *= ratio
    return np.concatenate([[0.0], np.cumsum(bins)])


@pytest.mark.parametrize("changes, expected", [
    ({3: 1.003, 20: 0.995}, (-0.005, 20)),
    ({3: 0.995, 20: 1.003}, (-0.005, 3)),
    ({3: 1.006, 20: 0.997}, (0.006, 3)),
    ({3: 0.997, 20: 1.006}, (0.006, 20)),
])
def test_bin_hold_picks_the_worst_period_either_order(changes, expected):
    deviation, period = ring.bin_hold(periods_with(changes), 62.5e-12, 16e-9)
    assert deviation == pytest.approx(expected[0], rel=1e-6)
    assert period == expected[1]


def test_bin_hold_ignores_periods_past_the_window():
    deviation, _ = ring.bin_hold(periods_with({3: 1.001, 33: 1.05}), 62.5e-12, 16e-9)
    assert deviation == pytest.approx(0.001, rel=1e-6)


def test_bin_hold_short_run_fails():
    with pytest.raises(ring.MeasurementError):
        ring.bin_hold(periods_with({}, count=20), 62.5e-12, 16e-9)


def ring_waves(width, drift=0.0, start=0.5e-9, stop=17.3e-9, step=1e-12):
    """Eight sine phases whose bin edges fall every width, the bins growing by drift a bin."""
    time = np.arange(0, stop, step)
    after = np.clip(time - start - 0.15e-9, 0, None)
    bins = after / width
    count = bins - 0.5 * drift * bins ** 2 / width
    cycles = np.where(time > start, count / 8 - 0.02, -0.02)
    waves = {"time": time, "en": np.where(time > start, 1.2, 0.0)}
    for k in range(8):
        slot = (k - 4) % 8
        waves[f"ph{k}"] = 0.6 + 0.6 * np.sin(2 * np.pi * (cycles - slot / 8))
    return waves


def test_bin_edges_of_a_sine_ring():
    waves = ring_waves(62.5e-12)
    times = ring.bin_edges(waves, ring.enable_time(waves))
    assert times[0] == pytest.approx(0.5e-9 + 0.15e-9 + 0.16 * 62.5e-12, abs=0.2e-12)
    assert np.allclose(np.diff(times), 62.5e-12, rtol=1e-3)
    assert ring.full_range_width(waves) == pytest.approx(62.5, rel=1e-4)


def test_bin_edges_garbled_fail():
    waves = ring_waves(62.5e-12)
    del waves["ph3"]
    with pytest.raises(ring.MeasurementError):
        ring.bin_edges(waves, 0.5e-9)
    waves = ring_waves(62.5e-12)
    waves["ph0"], waves["ph4"] = waves["ph4"], waves["ph0"]
    with pytest.raises(ring.MeasurementError):
        ring.bin_edges(waves, 0.5e-9)


def test_trim_sets_the_full_range_width(tmp_path, monkeypatch):
    # the bins grow over the run, so the range's mean is longer than the early bins
    calls = []

    def simulate(header, netlist, folder, itrim_ua, stop_ns=5.0, name="ring", max_step="2p", **_):
        calls.append((itrim_ua, stop_ns))
        width = 62.5e-12 * (14.0 / itrim_ua) ** 0.4
        return ring_waves(width, drift=1e-4 * width, stop=(stop_ns + 0.2) * 1e-9)

    monkeypatch.setattr(ring, "simulate", simulate)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    itrim_ua, lsb_ps, waves = ring.trim("h", "n", tmp_path, rel_tol=0.001)
    assert abs(lsb_ps / 62.5 - 1) < 0.001
    assert ring.full_range_width(waves) == pytest.approx(lsb_ps)
    early = ring.code_width(ring.bin_edges(waves, ring.enable_time(waves)), last=60) * 1e12
    assert early < lsb_ps * 0.995
    assert itrim_ua > 14.0 * 1.01
    assert ring.trim.runs == len(calls) <= 8
    assert all(stop >= ring.RANGE_NS for _, stop in calls)


def test_trim_starts_from_its_step_and_corner(tmp_path, monkeypatch):
    starts = []

    def simulate(header, netlist, folder, itrim_ua, stop_ns=5.0, name="ring", max_step="2p", **_):
        starts.append((itrim_ua, max_step))
        return ring_waves(62.5e-12, stop=(stop_ns + 0.2) * 1e-9)

    monkeypatch.setattr(ring, "simulate", simulate)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    ring.trim("h", "n", tmp_path, max_step="5p")
    assert starts[0][0] == pytest.approx(ring.START_ITRIM_UA["5p"]["ss_cold"])
    assert starts[0][1] == "5p"
    ring.trim("h", "n", tmp_path)
    assert starts[-1][0] == pytest.approx(ring.START_ITRIM_UA["2p"]["ss_cold"])
    # no first guess for this step or corner: typical
    assert ring.start_current("7p") == ring.TYPICAL_ITRIM_UA
    monkeypatch.setenv("SIGNOFF_CORNER", "nocorner")
    assert ring.start_current("5p") == ring.TYPICAL_ITRIM_UA


def test_simulate_puts_en_where_the_direct_decks_had_it(tmp_path, monkeypatch):
    runs = []

    def run(deck, folder, name="run", **_):
        runs.append(deck)

    def waves_with_en_at(en_ns, stop_ns):
        def read(path, names):
            time = np.linspace(0, stop_ns * 1e-9, 2001)
            return {"time": time, "en": np.where(time > en_ns * 1e-9, 1.2, 0.0)}
        return read

    monkeypatch.setattr(ring.spice, "run", run)
    monkeypatch.setattr(ring, "ring_deck", lambda *args, **kwargs: ("deck", ["en"]))
    monkeypatch.setattr(ring, "read_waves", waves_with_en_at(1.0, 5.0 + ring.EN_LEAD_NS))
    waves = ring.simulate("h", "n", tmp_path, 14.0, stop_ns=5.0)
    assert ring.enable_time(waves) == pytest.approx(ring.EN_DELAY_NS * 1e-9, abs=3e-12)
    assert waves["time"][-1] >= 5.0e-9

    # a gate slower than the lead leaves the run short
    monkeypatch.setattr(ring, "read_waves", waves_with_en_at(2.0, 5.0 + ring.EN_LEAD_NS))
    with pytest.raises(ring.MeasurementError):
        ring.simulate("h", "n", tmp_path, 14.0, stop_ns=5.0)

    # en held low keeps the deck's own time
    monkeypatch.setattr(ring, "read_waves", waves_with_en_at(10.0, 3.0))
    waves = ring.simulate("h", "n", tmp_path, 14.0, stop_ns=3.0, enable=False)
    assert waves["time"][-1] == pytest.approx(3.0e-9)


# Phase routes

def load_routes():
    import importlib.util
    path = CASES.parent.parent / "design" / "phase_routes.py"
    spec = importlib.util.spec_from_file_location("phase_routes", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_phase_route_figures_known_answer():
    routes = load_routes()
    figures = routes.nominal_figures(CASES / "extract_metal.tech")
    assert figures[("metal2", "area")] == 20.0
    assert figures[("metal2", "sidewall")] == (40.0, -0.5)
    # 0.2 um wide: 20 * 0.2 + 2 * 30 + 2 neighbours * 40 / (1.0 - 0.5)
    assert routes.per_um(figures, "metal2", 2) == pytest.approx(4 + 60 + 160)
    assert routes.per_um(figures, "metal3", 0) == pytest.approx(2 + 50)


def test_phase_route_figures_missing_or_garbled(tmp_path):
    routes = load_routes()
    with pytest.raises(SystemExit):
        routes.nominal_figures(tmp_path / "nokit.tech")
    partial = tmp_path / "partial.tech"
    partial.write_text("variants ()\n defaultareacap allm2 metal2 20.0\n")
    with pytest.raises(SystemExit):
        routes.nominal_figures(partial)
