"""Start offset, code error and monotonicity of whole-TDC conversions."""

import math
from dataclasses import dataclass

FULL_SCALE = 256
MISSING = float(FULL_SCALE)
ALIGN = 3

# Test intervals as (code, position in its bin). Every fine code, the last in the top eight, and
# two pairs half an LSB apart: across p's zone edge (raw fine position 4|5) and across N's zone
# edge (raw position 11|12) in the count just after the half-gray junction at N = 7|8.
PLAN = ((11, 0.1), (47, 0.45), (65, 0.75), (66, 0.25), (101, 0.55), (136, 0.75), (137, 0.25),
        (174, 0.3), (252, 0.9))
PAIRS = {"p_zone": (65, 66), "n_zone_junction": (136, 137)}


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


def transition_offset(convert, low, lsb, rounds=2, ways=4):
    """Start offset in seconds from the code transition just after low, found by bisection in
    rounds that each cut the bracket into ways parts.

    convert takes a list of intervals and returns their Conversions, so that a round's
    conversions can run side by side. The first round converts low, low + lsb and the ways - 1
    points between them; each later round converts the ways - 1 points inside the bracket left
    about the transition from the code at low to the next code, so two rounds of quarters leave a
    sixteenth of an LSB. The offset is the interval that an ideal converter would code 0 from,
    so that T ideally codes floor((T - offset) / lsb). Returns (offset, conversions).
    """
    if not lsb > 0 or rounds < 1 or ways < 2:
        raise ValueError("the search needs a positive lsb, one round or more and two ways or more")
    seen = []

    def code_at(intervals):
        results = convert(intervals)
        if len(results) != len(intervals):
            raise ValueError(f"{len(intervals)} intervals gave {len(results)} conversions")
        for interval, conversion in zip(intervals, results):
            check_conversion(conversion)
            if not conversion.valid or conversion.over:
                raise ValueError(f"offset conversion at {interval:.4g} s did not convert")
            seen.append(conversion)
        return [conversion.code for conversion in results]

    def inside(left, right):
        return [left + (right - left) * k / ways for k in range(1, ways)]

    points = [low] + inside(low, low + lsb) + [low + lsb]
    codes = code_at(points)
    below = codes[0]
    if codes[-1] <= below:
        raise ValueError(f"codes {below} and {codes[-1]} one LSB apart: no transition to search")
    for round_ in range(rounds):
        if round_:
            middle = inside(left, right)
            points = [left] + middle + [right]
            codes = [below] + code_at(middle) + [above]
        if min(codes) < below:
            raise ValueError(f"code {min(codes)} inside the bracket is below {below} at {low:.4g} s")
        # the first point past the code at low closes the bracket
        first = next(k for k, code in enumerate(codes) if code > below)
        left, right, above = points[first - 1], points[first], codes[first]
    return 0.5 * (left + right) - (below + 1) * lsb, seen


def plan_intervals(placement, lsb, plan=PLAN):
    """The test intervals in seconds from a fixed placement offset."""
    return [placement + (code + position) * lsb for code, position in plan]


def raw_position(code):
    """Stop position {p, f} of a code in N's period of 16 bins, before the alignment."""
    return (code + ALIGN) % 16


def fraction_in_bin(interval, offset, lsb):
    """Position of an interval inside its ideal bin, 0 to 1."""
    ideal = (interval - offset) / lsb
    return ideal - math.floor(ideal)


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


def nonmonotonic(conversions, lsb):
    """Number of in-range intervals whose code is not above that of the next shorter one.

    Two intervals less than an LSB apart may share a code, so there only a lower code counts.
    """
    if not lsb > 0:
        raise ValueError("lsb must be positive")
    in_range = sorted((c for c in conversions if not c.expect_over), key=lambda c: c.interval)
    if len(in_range) < 2:
        raise ValueError("monotonicity needs two conversions or more")
    count = 0
    for shorter, longer in zip(in_range, in_range[1:]):
        check_conversion(longer)
        step = 1 if longer.interval - shorter.interval >= lsb else 0
        if not (longer.valid and shorter.valid) or longer.code < shorter.code + step:
            count += 1
    return count


def code_from_bits(bits):
    """Unsigned code from CODE0..CODE7 levels, LSB first."""
    if len(bits) != 8 or any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"bad code bits {bits!r}")
    return sum(bit << index for index, bit in enumerate(bits))
