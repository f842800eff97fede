import pytest

from homingtimer.tdc import (Conversion, code_error, code_from_bits, nonmonotonic, start_offset,
                             worst_code_error)

LSB = 62.5e-12


def ideal(interval, offset):
    code = int((interval - offset) // LSB)
    return Conversion(interval, code, True, False)


def test_offset_known_answer():
    offset = -300e-12
    first = ideal(0.0, offset)
    second = ideal(0.5 * LSB, offset)
    found = start_offset(first, second, LSB)
    assert abs(found - offset) <= 0.25 * LSB


def test_offset_sign_and_scale():
    for offset in (-300e-12, 200e-12, 0.0):
        found = start_offset(ideal(1e-9, offset), ideal(1e-9 + 0.5 * LSB, offset), LSB)
        assert abs(found - offset) <= 0.25 * LSB
    found = start_offset(ideal(1e-9, 200e-12), ideal(1e-9 + 0.5 * LSB, 200e-12), LSB)
    assert found > 100e-12


def test_offset_rejects_bad_input():
    with pytest.raises(ValueError):
        start_offset(ideal(0.0, 0.0), ideal(3 * LSB, 0.0), LSB)
    with pytest.raises(ValueError):
        start_offset(Conversion(0.0, 4, False, False), ideal(0.5 * LSB, 0.0), LSB)
    with pytest.raises(ValueError):
        start_offset(Conversion(0.0, 4, True, False), Conversion(0.5 * LSB, 9, True, False), LSB)
    with pytest.raises(ValueError):
        start_offset(Conversion(0.0, 300, True, False), ideal(0.5 * LSB, 0.0), LSB)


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
    assert nonmonotonic(runs) == 1
    assert nonmonotonic(list(reversed(runs))) == 1
    assert nonmonotonic(runs[:2] + runs[3:]) == 0
    with pytest.raises(ValueError):
        nonmonotonic(runs[:1])


def test_code_bits():
    assert code_from_bits([1, 0, 0, 0, 0, 0, 0, 0]) == 1
    assert code_from_bits([0, 0, 0, 0, 0, 0, 0, 1]) == 128
    with pytest.raises(ValueError):
        code_from_bits([1, 0, 1])
    with pytest.raises(ValueError):
        code_from_bits([1, 0, 0, 0, 0, 0, 0, 2])
