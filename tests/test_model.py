import math

import numpy as np
import pytest

from homingtimer import model

PS = 1e-12
LSB = 62.5 * PS


def square_phases(bins, periods=8, step=0.1 * PS, start=100 * PS):
    """ph0..ph7 whose pair crossings follow bins (ORDER positions), complements of each other."""
    period = float(np.sum(bins))
    offsets = np.concatenate([[0.0], np.cumsum(bins)[:-1]])
    rise = {model.ORDER[j]: start + offsets[j] for j in range(8)}
    time = np.arange(0, start + periods * period, step)
    waves = {"time": time}
    for k in range(4):
        high_for = (rise[k + 4] - rise[k]) % period
        inside = ((time - rise[k]) % period) < high_for
        value = np.where(inside, 1.0, -1.0)
        waves[f"ph{k}"] = value
        waves[f"ph{k + 4}"] = -value
    return waves, start


def test_ramp_with_one_wide_bin():
    widths = np.full(model.CODES - 1, LSB)
    widths[100] = 1.5 * LSB
    edges = np.concatenate([[0.0], np.cumsum(widths)])
    counts = model.code_density({0: edges, 1: edges}, stage_sigma=0.0, hits_per_code=4096)
    dnl, inl = model.dnl_inl(counts)
    # code 101 spans edges 100 to 101; dnl[0] is code 1
    assert dnl[100] == pytest.approx(0.5, abs=0.06)
    assert np.max(np.abs(np.delete(dnl, 100))) < 0.08
    assert inl[101] - inl[100] == pytest.approx(0.5, abs=0.06)
    expected = widths / widths.mean() - 1
    assert np.allclose(inl, np.concatenate([[0.0], np.cumsum(expected)[:-1]]), atol=0.3)


def test_dnl_exact_counts():
    counts = np.full(model.CODES + 1, 1000.0)
    counts[10] = 1500.0
    dnl, inl = model.dnl_inl(counts)
    mean = (253 * 1000 + 1500 + 1000) / 255
    assert dnl[9] == pytest.approx(1500 / mean - 1, rel=1e-9)
    assert inl[0] == 0.0
    assert inl[10] - inl[9] == pytest.approx(dnl[9])


@pytest.mark.parametrize("values", [[0.3, -0.5], [-0.5, 0.3]])
def test_worst_both_orders(values):
    assert model.worst(values) == 0.5


def test_edges_bins_and_stage0_skew():
    bins = np.full(8, LSB)
    bins[3] += 2 * PS    # ends on comparator 0: stage 0
    bins[7] += 2 * PS    # ends on comparator 4: stage 0
    bins[1] -= 1 * PS
    waves, start = square_phases(bins)
    times, owners = model.ring_edges(waves, start - 1 * PS)
    assert list(owners[:8]) == model.ORDER
    measured = model.settled_bins(times, start + 1 * PS)
    assert np.allclose(measured, bins, atol=0.1 * PS)
    skew = model.stage0_skew(measured)
    assert skew == pytest.approx(2 * PS + 1 * PS / 6, abs=0.1 * PS)


def test_stage0_skew_sign():
    bins = np.full(8, LSB)
    bins[[3, 7]] -= 3 * PS
    assert model.stage0_skew(bins) == pytest.approx(-3 * PS)


def test_edges_out_of_order_fail():
    bins = np.full(8, LSB)
    waves, start = square_phases(bins)
    waves["ph1"], waves["ph2"] = waves["ph2"], waves["ph1"]
    waves["ph5"], waves["ph6"] = waves["ph6"], waves["ph5"]
    with pytest.raises(model.ModelError):
        model.ring_edges(waves, start - 1 * PS)


def test_garbled_waves_fail():
    bins = np.full(8, LSB)
    waves, start = square_phases(bins)
    waves["ph3"] = waves["ph3"].copy()
    waves["ph3"][50] = np.nan
    with pytest.raises(model.ModelError):
        model.ring_edges(waves, start)
    with pytest.raises(KeyError):
        model.ring_edges({"time": waves["time"]}, start)


def test_full_range_continues_with_bins():
    bins = np.arange(1, 9) * PS
    measured = np.concatenate([[0.0], np.cumsum(np.tile(bins, 2))])[:11]
    edges = model.full_range_edges(measured, bins, count=20)
    assert np.allclose(np.diff(edges), np.tile(bins, 3)[:19])


def test_offsets_move_their_own_edges():
    edges = np.arange(16) * LSB
    offsets = np.zeros(8)
    offsets[4] = 5 * PS
    offsets[0] = -2 * PS
    moved = model.with_offsets(edges, offsets) - edges
    assert moved[[0, 8]] == pytest.approx([5 * PS, 5 * PS])
    assert moved[[4, 12]] == pytest.approx([-2 * PS, -2 * PS])
    assert np.count_nonzero(np.abs(moved) > 1e-15) == 4
    with pytest.raises(model.ModelError):
        model.with_offsets(edges, offsets[:7])


def test_window_jitter_white():
    frequency = np.logspace(4, 14, 2001)
    psd = np.full_like(frequency, 1e-22)
    sigma = model.window_jitter(frequency, psd, LSB, 100e-6)
    assert sigma == pytest.approx(math.sqrt(1e-22 * LSB / 2) / 100e-6, rel=0.02)
    assert model.window_jitter(frequency, 4 * psd, LSB, 100e-6) == pytest.approx(2 * sigma, rel=1e-6)
    train = model.window_jitter(frequency, psd, LSB, 100e-6, repeats=64, spacing=4 * LSB)
    assert train == pytest.approx(8 * sigma, rel=0.03)
    with pytest.raises(model.ModelError):
        model.window_jitter(frequency[::-1], psd, LSB, 100e-6)
    with pytest.raises(model.ModelError):
        model.window_jitter(frequency, -psd, LSB, 100e-6)
    with pytest.raises(model.ModelError):
        model.window_jitter(frequency, psd, LSB, 100e-6, repeats=4, spacing=0.5 * LSB)


def test_window_jitter_slow_noise_adds_in_amplitude():
    # noise far below the train's rate: n windows give n times one window's error
    frequency = np.logspace(3, 12, 901)
    psd = np.where(frequency < 1e5, 1e-20, 1e-40)
    one = model.window_jitter(frequency, psd, LSB, 100e-6)
    assert one == pytest.approx(LSB * math.sqrt(1e-20 * (1e5 - 1e3)) / 100e-6, rel=0.05)
    train = model.window_jitter(frequency, psd, LSB, 100e-6, repeats=64, spacing=4 * LSB)
    assert train == pytest.approx(64 * one, rel=0.05)


def test_conversion_jitter_white():
    frequency = np.logspace(4, 14, 2001)
    stage = np.full_like(frequency, 1e-22)
    quiet = np.full_like(frequency, 1e-40)
    sigma = model.conversion_jitter(frequency, stage, quiet, 100e-6, LSB)
    assert sigma == pytest.approx(math.sqrt(256 * 1e-22 * LSB / 2) / 100e-6, rel=0.03)
    bias_only = model.conversion_jitter(frequency, quiet, stage, 100e-6, LSB)
    assert bias_only == pytest.approx(sigma, rel=0.03)


def test_jitter_spreads_codes():
    edges = np.arange(model.CODES) * LSB
    rng = np.random.default_rng(1)
    hits = np.full(20000, 200.5 * LSB)
    codes = model.convert(hits, {0: edges}, np.zeros(hits.size, dtype=int), 2 * PS, LSB, rng)
    spread = np.std(codes) * LSB
    assert spread == pytest.approx(2 * PS * math.sqrt(200.5) * 1.0, rel=0.25)


def test_peak_error_ideal():
    edges = np.arange(model.CODES) * LSB + 150 * PS
    for target in (2e-9, 8.03e-9, 14.7e-9):
        error = model.peak_error({0: edges, 1: edges}, 0.0, target, 150 * PS)
        assert abs(error) < 0.1 * LSB


def test_peak_error_follows_an_edge_shift():
    edges = np.arange(model.CODES) * LSB + 150 * PS
    shifted = edges.copy()
    shifted[120:] += 0.5 * LSB
    error = model.peak_error({0: shifted, 1: shifted}, 0.0, 8.0e-9, 150 * PS)
    assert error == pytest.approx(-0.25 * LSB, abs=0.08 * LSB)


def test_dnl_inl_garbled():
    with pytest.raises(model.ModelError):
        model.dnl_inl([])
    with pytest.raises(model.ModelError):
        model.dnl_inl([1.0, np.nan, 2.0, 3.0])


def test_peak_time_known_answer():
    counts = np.full(model.CODES + 1, 10.0)
    counts[100] += 500
    counts[101] += 500
    assert model.peak_time(counts, 0.0, 255 * LSB) == pytest.approx(100.0 * LSB)
    with pytest.raises(model.ModelError):
        model.peak_time(counts[:-1], 0.0, 255 * LSB)
    with pytest.raises(model.ModelError):
        model.peak_time(np.full(model.CODES + 1, 10.0), 0.0, 255 * LSB)


# Peak error by target distance

def bumped_edges(first=100, last=200, shift=0.4 * LSB):
    edges = np.arange(model.CODES) * LSB + 150 * PS
    edges[first:last] += shift
    return {0: edges, 1: edges}, edges[0]


def test_peak_time_asymmetric_peak():
    counts = np.full(model.CODES + 1, 10.0)
    counts[100] += 300
    counts[101] += 100
    low = 150 * PS
    target = low + 99.5 * LSB
    error = model.peak_time(counts, low, low + 255 * LSB, whole=True) - target
    # centroid at code 100.25, a quarter code late
    assert error == pytest.approx(0.25 * LSB, abs=0.01 * PS)


def test_peak_error_known_bump():
    # edges 100 to 199 late by 25 ps: a return among them reads 25 ps early
    edges_by_chop, first = bumped_edges()
    inside_bump = model.peak_error(edges_by_chop, 0.0, first + model.round_trip(1.4), 150 * PS,
                                   whole=True)
    assert inside_bump == pytest.approx(-25 * PS, abs=4 * PS)
    outside = model.peak_error(edges_by_chop, 0.0, first + model.round_trip(0.6), 150 * PS,
                               whole=True)
    assert abs(outside) < 4 * PS


def test_split_puts_the_range_end_apart():
    inside, ends = model.split_targets((2.35, 0.3, 2.1, 0.05), LSB)
    assert inside == [0.3, 2.1]
    assert ends == [2.35, 0.05]


def test_inside_range_boundary():
    # peak code 247 keeps its window in codes 239 to 255, code 248 would reach 256
    last_inside = 246.9 * LSB * model.LIGHT_M_PER_S / 2
    first_outside = 247.1 * LSB * model.LIGHT_M_PER_S / 2
    assert model.inside_range(last_inside, LSB)
    assert not model.inside_range(first_outside, LSB)
    first_inside = 8.1 * LSB * model.LIGHT_M_PER_S / 2
    assert model.inside_range(first_inside, LSB)
    assert not model.inside_range(7.9 * LSB * model.LIGHT_M_PER_S / 2, LSB)


def test_whole_window_fails_at_the_range_end():
    edges_by_chop, first = bumped_edges(shift=0.0)
    target = first + model.round_trip(2.35)
    with pytest.raises(model.ModelError):
        model.peak_error(edges_by_chop, 0.0, target, 150 * PS, whole=True)
    assert np.isfinite(model.peak_error(edges_by_chop, 0.0, target, 150 * PS))


@pytest.mark.parametrize("values, expected", [([3 * PS, -5 * PS], -5 * PS),
                                              ([-5 * PS, 3 * PS], -5 * PS),
                                              ([5 * PS, -3 * PS], 5 * PS),
                                              ([-3 * PS, 5 * PS], 5 * PS)])
def test_worst_signed_both_orders(values, expected):
    assert model.worst_signed(values) == expected


def test_target_names():
    assert model.target_name(0.3) == "peak_error_0p3m_ps"
    assert model.target_name(2.1) == "peak_error_2p1m_ps"
    assert model.target_name(1) == "peak_error_1m_ps"


@pytest.mark.parametrize("distance", [float("nan"), -0.3, 0.0, "far", None])
def test_garbled_target_fails(distance):
    with pytest.raises(model.ModelError):
        model.round_trip(distance)
    with pytest.raises(model.ModelError):
        model.target_name(distance)


def test_missing_targets_fail():
    with pytest.raises(model.ModelError):
        model.split_targets([], LSB)
    with pytest.raises(model.ModelError):
        model.split_targets([2.35], LSB)
    with pytest.raises(model.ModelError):
        model.inside_range(1.5, 0.0)
    with pytest.raises(model.ModelError):
        model.worst_signed([])
    with pytest.raises(model.ModelError):
        model.worst_signed([1 * PS, float("nan")])
