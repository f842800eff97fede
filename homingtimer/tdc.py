"""Start offset, code error and monotonicity of whole-TDC conversions."""

import math
from dataclasses import dataclass

FULL_SCALE = 256
MISSING = float(FULL_SCALE)


@dataclass
class Conversion:
    interval: float
    code: int
    valid: bool
    over: bool
    expect_over: bool = False


def check_conversion(conversion):
    if not isinstance(conversion.code, int) or not 0 <= conversion.code < FULL_SCALE:
        raise ValueError(f"code {conversion.code!r} is not an 8-bit code")
    if not math.isfinite(conversion.interval):
        raise ValueError(f"interval {conversion.interval!r} is not finite")


def start_offset(first, second, lsb):
    """Offset in seconds from two conversions half an LSB apart.

    The offset is the interval that lands on the lower edge of code 0, so that an
    interval T ideally codes floor((T - offset) / lsb). Each conversion bounds the
    position of first.interval inside its bin, and the middle of the bound is taken.
    """
    for conversion in (first, second):
        check_conversion(conversion)
        if not conversion.valid or conversion.over:
            raise ValueError(f"offset conversion at {conversion.interval:.4g} s did not convert")
    if lsb <= 0:
        raise ValueError("lsb must be positive")
    step = (second.interval - first.interval) / lsb
    if not 0.25 <= step <= 0.75:
        raise ValueError(f"offset conversions are {step:.3f} LSB apart, not half an LSB")
    low = max(first.code, second.code - step)
    high = min(first.code + 1, second.code + 1 - step)
    if low >= high:
        raise ValueError(f"codes {first.code} and {second.code} are inconsistent {step:.3f} LSB apart")
    position = 0.5 * (low + high)
    return first.interval - position * lsb


def code_error(conversion, offset, lsb):
    """Distance in LSB between the code's bin centre and the ideal position.

    An ideal converter gives at most 0.5. A missing conversion, a missing OVER or
    an OVER where a code was due counts as full scale.
    """
    check_conversion(conversion)
    if conversion.expect_over:
        return 0.0 if conversion.over and not conversion.valid else MISSING
    if not conversion.valid or conversion.over:
        return MISSING
    ideal = (conversion.interval - offset) / lsb
    return abs(conversion.code + 0.5 - ideal)


def worst_code_error(conversions, offset, lsb):
    if not conversions:
        raise ValueError("no conversions")
    return max(code_error(conversion, offset, lsb) for conversion in conversions)


def nonmonotonic(conversions):
    """Number of in-range intervals whose code is not above that of the next shorter one."""
    in_range = sorted((c for c in conversions if not c.expect_over), key=lambda c: c.interval)
    if len(in_range) < 2:
        raise ValueError("monotonicity needs two conversions or more")
    count = 0
    for shorter, longer in zip(in_range, in_range[1:]):
        check_conversion(longer)
        if not (longer.valid and shorter.valid) or longer.code <= shorter.code:
            count += 1
    return count


def code_from_bits(bits):
    """Unsigned code from CODE0..CODE7 levels, LSB first."""
    if len(bits) != 8 or any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"bad code bits {bits!r}")
    return sum(bit << index for index, bit in enumerate(bits))
