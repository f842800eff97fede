import math

import pytest

from homingtimer.tdc import (FULL_SCALE, PAIRS, PLAN, Conversion, code_error, code_from_bits,
                             fraction_in_bin, nonmonotonic, plan_intervals, raw_position,
                             transition_offset, worst_code_error)

LSB = 62.5e-12


def ideal(interval, offset, shift=0.0):
    """An ideal converter, its transfer moved late by shift LSB."""
    code = math.floor((interval - offset) / LSB - shift)
    return Conversion(interval, code, True, False)


def converter(offset, lsb=LSB, log=None):
    def convert(intervals):
        if log is not None:
            log.append(list(intervals))
        return [Conversion(t, math.floor((t - offset) / lsb), True, False) for t in intervals]
    return convert


# Start offset by bisection

@pytest.mark.parametrize("offset", [-140.6e-12, -171.9e-12, 37e-12, 0.0])
def test_offset_to_a_sixteenth(offset):
    calls = []
    found, seen = transition_offset(converter(offset, log=calls), 4.5 * LSB, LSB)
    assert abs(found - offset) <= LSB / 32 + 1e-18
    assert [len(call) for call in calls] == [5, 3]
    assert len(seen) == 8


@pytest.mark.parametrize("rounds, ways, count", [(4, 2, [3, 1, 1, 1]), (1, 16, [17])])
def test_offset_other_splits_reach_a_sixteenth(rounds, ways, count):
    calls = []
    found, _ = transition_offset(converter(-140.6e-12, log=calls), 0.5 * LSB, LSB, rounds, ways)
    assert abs(found + 140.6e-12) <= LSB / 32 + 1e-18
    assert [len(call) for call in calls] == count


def test_offset_sign_and_scale():
    early, _ = transition_offset(converter(-150e-12), 0.5 * LSB, LSB)
    late, _ = transition_offset(converter(150e-12), 4.5 * LSB, LSB)
    assert early < -140e-12 and late > 140e-12
    # a converter at twice the LSB has no transition in the first LSB's bracket
    with pytest.raises(ValueError):
        transition_offset(converter(-150e-12, lsb=2 * LSB), 0.5 * LSB, LSB)


def test_offset_rejects_bad_conversions():
    def dead(intervals):
        return [Conversion(t, 3, False, False) for t in intervals]

    def flat(intervals):
        return [Conversion(t, 3, True, False) for t in intervals]

    def short(intervals):
        return converter(0.0)(intervals)[:1]

    def backwards(intervals):
        # the first round codes 5 at low and 9 at low + LSB; a later point codes 4
        first = len(intervals) == 5
        return [Conversion(t, (5 if k == 0 else 9) if first else 4, True, False)
                for k, t in enumerate(intervals)]

    def backwards_inside(intervals):
        codes = [5, 4, 5, 9, 9] if len(intervals) == 5 else [5, 5, 5]
        return [Conversion(t, code, True, False) for t, code in zip(intervals, codes)]

    for convert in (dead, flat, short, backwards, backwards_inside):
        with pytest.raises(ValueError):
            transition_offset(convert, 0.5 * LSB, LSB)
    with pytest.raises(ValueError):
        transition_offset(converter(0.0), 0.5 * LSB, -LSB)


# Test plan

def test_plan_reaches_every_fine_code_and_the_top():
    assert sorted({code % 8 for code, _ in PLAN}) == list(range(8))
    assert max(code for code, _ in PLAN) >= FULL_SCALE - 8
    assert all(0.1 <= position <= 0.9 for _, position in PLAN)


def test_pairs_straddle_their_edges():
    positions = dict(PLAN)
    low, high = PAIRS["p_zone"]
    assert (raw_position(low) % 8, raw_position(high) % 8) == (4, 5)
    low, high = PAIRS["n_zone_junction"]
    assert (raw_position(low), raw_position(high)) == (11, 12)
    assert (low + 3) // 16 == 8
    for low, high in PAIRS.values():
        assert high == low + 1
        assert (high + positions[high]) - (low + positions[low]) == pytest.approx(0.5)


def test_plan_error_sees_a_code_low_everywhere():
    offset = -140.6e-12
    intervals = plan_intervals(offset, LSB)
    right = [ideal(t, offset) for t in intervals]
    assert worst_code_error(right, offset, LSB) <= 0.5
    low = [Conversion(c.interval, c.code - 1, True, False) for c in right]
    assert worst_code_error(low, offset, LSB) > 1


def test_plan_error_sees_one_interval_late_or_early():
    offset = -140.6e-12
    intervals = plan_intervals(offset, LSB)
    for shift in (0.6, -0.6):
        caught = 0
        for index in range(len(intervals)):
            runs = [ideal(t, offset, shift if k == index else 0.0) for k, t in enumerate(intervals)]
            caught += worst_code_error(runs, offset, LSB) > 1
        assert caught >= 1


def test_quarter_lsb_offset_error_shows():
    offset = -140.6e-12
    runs = [ideal(t, offset) for t in plan_intervals(offset, LSB)]
    right = worst_code_error(runs, offset, LSB)
    for error in (0.25 * LSB, -0.25 * LSB):
        assert worst_code_error(runs, offset + error, LSB) >= right + 0.2


def test_fraction_in_bin():
    assert fraction_in_bin(-140e-12 + 10.25 * LSB, -140e-12, LSB) == pytest.approx(0.25)
    assert fraction_in_bin(-140e-12 - 0.25 * LSB, -140e-12, LSB) == pytest.approx(0.75)


# Code error

def test_code_error_ideal_and_one_off():
    offset = -320e-12
    good = ideal(5e-9, offset)
    assert code_error(good, offset, LSB) <= 0.5
    high = Conversion(good.interval, good.code + 1, True, False)
    low = Conversion(good.interval, good.code - 1, True, False)
    assert code_error(high, offset, LSB) >= 0.5
    assert code_error(low, offset, LSB) >= 0.5
    two_off = Conversion(good.interval, good.code + 2, True, False)
    assert code_error(two_off, offset, LSB) > 1.5


def test_code_error_catches_factor_of_two_lsb():
    offset = 0.0
    conversion = ideal(10e-9, offset)
    assert code_error(conversion, offset, 2 * LSB) > 50


def test_flags():
    assert code_error(Conversion(1e-9, 10, False, False), 0.0, LSB) == 256
    assert code_error(Conversion(1e-9, 10, True, True), 0.0, LSB) == 256
    assert code_error(Conversion(17e-9, 255, False, True, expect_over=True), 0.0, LSB) == 0
    assert code_error(Conversion(17e-9, 8, True, False, expect_over=True), 0.0, LSB) == 256


def test_worst_in_both_orders():
    offset = 0.0
    a = ideal(2e-9, offset)
    b = Conversion(4e-9, ideal(4e-9, offset).code + 2, True, False)
    assert worst_code_error([a, b], offset, LSB) == worst_code_error([b, a], offset, LSB)
    assert worst_code_error([a, b], offset, LSB) > 1.5
    with pytest.raises(ValueError):
        worst_code_error([], offset, LSB)


def test_nonmonotonic_counts_in_both_orders():
    runs = [Conversion(1e-9, 10, True, False), Conversion(2e-9, 30, True, False),
            Conversion(3e-9, 25, True, False), Conversion(4e-9, 60, True, False)]
    assert nonmonotonic(runs, LSB) == 1
    assert nonmonotonic(list(reversed(runs)), LSB) == 1
    assert nonmonotonic(runs[:2] + runs[3:], LSB) == 0
    with pytest.raises(ValueError):
        nonmonotonic(runs[:1], LSB)
    with pytest.raises(ValueError):
        nonmonotonic(runs, 0.0)


def test_nonmonotonic_half_lsb_pairs():
    shorter = Conversion(4e-9, 65, True, False)
    assert nonmonotonic([shorter, Conversion(4e-9 + 0.5 * LSB, 65, True, False)], LSB) == 0
    assert nonmonotonic([shorter, Conversion(4e-9 + 0.5 * LSB, 64, True, False)], LSB) == 1
    # a full LSB apart the code must step
    assert nonmonotonic([shorter, Conversion(4e-9 + 1.01 * LSB, 65, True, False)], LSB) == 1
    assert nonmonotonic([shorter, Conversion(4e-9 + 1.01 * LSB, 66, True, False)], LSB) == 0


def test_code_bits():
    assert code_from_bits([1, 0, 0, 0, 0, 0, 0, 0]) == 1
    assert code_from_bits([0, 0, 0, 0, 0, 0, 0, 1]) == 128
    with pytest.raises(ValueError):
        code_from_bits([1, 0, 1])
    with pytest.raises(ValueError):
        code_from_bits([1, 0, 0, 0, 0, 0, 0, 2])
