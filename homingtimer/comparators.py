"""Time offsets of the eight phase comparators in both chop states, for the model."""

import math
import os
import queue
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

from homingtimer import spice

COMPARATORS = 8
CHOPS = (0, 1)
EDGE = 100e-12
DECIDE = 350e-12

# 3 ps moves the offsets by -0.03 to -0.10 ps from 2 ps and saves 28% of a transient, 4 ps
# moves them by up to -0.19 ps (schematic without mismatch at tt, ss_cold and ff_hot, roots
# bracketed to 0.002 ps).
MAX_STEP = "3p"

# a strobe well before the crossing leaves outp below outn at chop 0 and above it at chop 1
EARLY_SIGN = {0: -1.0, 1: 1.0}

# The first transient allows 200 ps from the strobe source to the strobe at half supply (the
# buffer takes 93 to 156 ps from ff_hot to ss_cold). Later ones stop just after the latest
# decision, from the delay measured.
STROBE_ALLOWANCE = 200e-12
STOP_MARGIN = 10e-12
TIMEOUT = 900

KIT_CELLS = ("sg13g2_buf_4", "sg13g2_inv_1", "sg13g2_buf_1")
FIGURE_NAMES = ("tcross", "tstrobe", "f")

# Nominal root of each corner and chop state in skew (ps), and the decision f at CURVE_SKEWS
# from it, printed by `python3 -m homingtimer.comparators` as a command bench without mismatch
# (signoff sim, schematic). They only give the search its first guess and a map from a
# decision to the distance from the root. Every root is then bracketed, or read within 0.3 ps,
# from its own transients. Print them again when the comparator or its bench changes.
CURVE_SKEWS = (-12, -8, -6, -4, -3, -2, -1.5, -1, -0.5, -0.2, 0.2, 0.5, 1, 1.5, 2, 3, 4, 6, 8, 12)
NOMINAL = {
    "tt": {
        0: (-38.104, (-0.792, -0.702, -0.641, -0.552, -0.458, -0.330, -0.265, -0.196, -0.117,
                      -0.054, 0.056, 0.170, 0.460, 0.854, 1.059, 1.118, 1.128, 1.155, 1.180,
                      1.194)),
        1: (-41.108, (0.664, 0.609, 0.572, 0.492, 0.406, 0.297, 0.240, 0.177, 0.105, 0.048,
                      -0.051, -0.153, -0.411, -0.795, -1.053, -1.175, -1.193, -1.199, -1.200,
                      -1.200))},
    "ss_cold": {
        0: (-64.059, (-0.472, -0.338, -0.261, -0.176, -0.132, -0.087, -0.065, -0.043, -0.022,
                      -0.009, 0.009, 0.022, 0.044, 0.065, 0.087, 0.131, 0.176, 0.276, 0.399,
                      0.734)),
        1: (-67.634, (0.447, 0.328, 0.257, 0.176, 0.133, 0.089, 0.066, 0.044, 0.023, 0.009,
                      -0.009, -0.022, -0.045, -0.068, -0.090, -0.136, -0.183, -0.291, -0.425,
                      -0.783))},
    "ff_hot": {
        0: (-27.686, (-0.955, -0.842, -0.772, -0.684, -0.631, -0.568, -0.531, -0.485, -0.401,
                      -0.265, 0.715, 1.209, 1.288, 1.314, 1.318, 1.319, 1.320, 1.320, 1.320,
                      1.320)),
        1: (-30.627, (0.758, 0.611, 0.499, 0.408, 0.482, 0.442, 0.404, 0.350, 0.253, 0.147,
                      -0.263, -1.034, -1.307, -1.319, -1.320, -1.320, -1.320, -1.320, -1.320,
                      -1.320))},
}

# search
TOLERANCE = 0.3e-12
LONGEST_STEP = 4e-12
EARLIEST_START = 2e-12
TRANSIENTS = 8
SATURATION = 0.85
SWAP = 0.01e-12

# Probe and Illinois search at a corner without a table entry. Without mismatch the roots lie
# at -28 to -31 ps skew at ff_hot, -38 to -41 ps at tt and -64 to -68 ps at ss_cold, so the
# probe spans all three with room for mismatch.
PROBE = [(-98 + 98 * k / (COMPARATORS - 1)) * 1e-12 for k in range(COMPARATORS)]
BRACKET_STEP = 8e-12
PROBE_TOLERANCE = 0.1e-12
PROBE_STEPS = 6

# nominal curve
ZOOMS = 4
STRAY = 1e-3


class OffsetError(ValueError):
    pass


# Decision curve

class Curve:
    """The nominal decision f against the skew from the root, and its readable part.

    The readable part runs from the root as far as f is monotonic, short of the late
    saturation, and keeps only values that the rest of the curve does not repeat.
    """

    def __init__(self, skews, values, early_sign):
        if len(skews) != len(values) or len(skews) < 2:
            raise OffsetError("a decision curve needs one value per skew")
        points = sorted(zip(skews, values))
        if any(s == 0 for s, _ in points):
            raise OffsetError("the root is implied, so the curve has no point at zero skew")
        points.append((0.0, 0.0))
        points.sort()
        self.early_sign = early_sign
        self.skews = [s for s, _ in points]
        self.values = [v for _, v in points]

        # y rises through the root
        rising = [-early_sign * v for v in self.values]
        root = self.skews.index(0.0)
        if not (root > 0 and rising[root - 1] < 0 < rising[root + 1]):
            raise OffsetError("the decision curve does not change sign at its root as the "
                              "early sign says")
        low = root
        while low > 0 and rising[low - 1] < rising[low]:
            low -= 1
        top = SATURATION * max(rising)
        high = root
        while (high < len(rising) - 1 and rising[high] < rising[high + 1]
               and rising[high + 1] < top):
            high += 1
        floor, ceiling = max(rising[:low + 1]), min(rising[high:])
        keep = [i for i in range(low, high + 1) if floor <= rising[i] <= ceiling]
        self.readable = [(rising[i], self.skews[i]) for i in keep]

    @property
    def width(self):
        return self.readable[-1][1] - self.readable[0][1]

    def distance(self, value):
        """Skew from the root at which the curve gives value, or None outside the readable part."""
        y = -self.early_sign * value
        if not self.readable[0][0] < y < self.readable[-1][0]:
            return None
        for (y0, s0), (y1, s1) in zip(self.readable, self.readable[1:]):
            if y0 <= y <= y1:
                return s0 + (s1 - s0) * (y - y0) / (y1 - y0)
        return None

    def value(self, skew):
        """f at a skew from the root, held at the ends."""
        if skew <= self.skews[0]:
            return self.values[0]
        for (s0, v0), (s1, v1) in zip(zip(self.skews, self.values),
                                      zip(self.skews[1:], self.values[1:])):
            if skew <= s1:
                return v0 + (v1 - v0) * (skew - s0) / (s1 - s0)
        return self.values[-1]


def nominal_curve(corner, chop):
    """The table's root and curve of a corner and chop state in s, or None."""
    entry = NOMINAL.get(corner, {}).get(chop)
    if entry is None:
        return None
    root, values = entry
    return root * 1e-12, Curve([s * 1e-12 for s in CURVE_SKEWS], values, EARLY_SIGN[chop])


# Curve-guided search

class Case:
    """The (skew, decision) points of one comparator in one chop state."""

    def __init__(self, curve):
        self.curve = curve
        self.points = []

    def add(self, skew, value):
        if not math.isfinite(value):
            raise OffsetError(f"non-finite decision at skew {skew:.4g}")
        self.points.append((skew, value))

    def ends(self):
        """The latest point with the early sign and the earliest without, or None.

        The eight comparators share one time grid, so a decision moves by some 1e-5 V with
        the others' skews, and points within about 0.001 ps of the root may come in the wrong
        order. Such points are taken to meet at the root, and a wider swap raises.
        """
        early = [p for p in self.points if p[1] * self.curve.early_sign > 0]
        late = [p for p in self.points if p[1] * self.curve.early_sign <= 0]
        low, high = (max(early) if early else None), (min(late) if late else None)
        if low and high and low[0] >= high[0]:
            if low[0] - high[0] > SWAP:
                raise OffsetError(f"decision changes sign more than once: {sorted(self.points)}")
            middle = (low[0] + high[0]) / 2
            low, high = (middle, low[1]), (middle, high[1])
        return low, high

    def readings(self):
        """(distance from the root, root) of every readable point, nearest first."""
        found = []
        for skew, value in self.points:
            distance = self.curve.distance(value)
            if distance is not None:
                found.append((abs(distance), skew - distance))
        return sorted(found)

    def converged(self, tolerance=TOLERANCE):
        low, high = self.ends()
        if low and high and high[0] - low[0] <= tolerance:
            return True
        readings = self.readings()
        return bool(readings) and readings[0][0] <= tolerance

    def next_skew(self):
        low, high = self.ends()
        left = low[0] if low else -math.inf
        right = high[0] if high else math.inf
        if left == right:
            return left
        inset = 0.02 * (right - left) if low and high else 0.02e-12

        # the root read from the nearer bracket end, if it lies inside the bracket
        readings = []
        for end in (low, high):
            distance = self.curve.distance(end[1]) if end else None
            if distance is not None:
                readings.append((abs(distance), end[0] - distance))
        for _, target in sorted(readings):
            if left < target < right:
                return min(max(target, left + inset), right - inset)

        # A reading that leaves the bracket comes from a case whose curve is steeper or
        # flatter than the table's. The curve scaled through both ends copes with that.
        if low and high:
            return min(max(equal_gain_root(self.curve, low, high), left + inset), right - inset)
        step = min(self.curve.width, LONGEST_STEP)
        if high:
            return right - step
        return left + step

    def root(self):
        low, high = self.ends()
        if low and high and low[0] == high[0]:
            return low[0]
        if low and high:
            if all(self.curve.distance(end[1]) is not None for end in (low, high)):
                return equal_gain_root(self.curve, low, high)
        readings = self.readings()
        if readings:
            return readings[0][1]
        if low and high:
            return low[0] + (high[0] - low[0]) * low[1] / (low[1] - high[1])
        raise OffsetError(f"decision not bracketed nor read near its root: {self.points}")


def equal_gain_root(curve, low, high):
    """Root between the bracket ends at which the curve, scaled alike, passes through both."""
    def mismatch(root):
        return low[1] * curve.value(high[0] - root) - high[1] * curve.value(low[0] - root)

    left, right = low[0], high[0]
    at_left = mismatch(left)
    if at_left * mismatch(right) > 0:
        return left + (right - left) * low[1] / (low[1] - high[1])
    for _ in range(60):
        middle = (left + right) / 2
        if mismatch(middle) * at_left > 0:
            left = middle
        else:
            right = middle
    return (left + right) / 2


def search(evaluate, start, curve, transients=TRANSIENTS, tolerance=TOLERANCE):
    """Cases of one chop state after calls of evaluate(skews), one value per case each.

    Every case starts at start. The calls stop when every case is converged, and a case
    still open after transients calls raises.
    """
    cases = [Case(curve) for _ in range(COMPARATORS)]
    skews = [start] * COMPARATORS
    for _ in range(transients):
        values = list(evaluate(skews))
        if len(values) != len(cases):
            raise OffsetError(f"evaluate returned {len(values)} values for {len(cases)} cases")
        for case, skew, value in zip(cases, skews, values):
            case.add(skew, value)
        if all(case.converged(tolerance) for case in cases):
            return cases
        # converged cases go on refining, since every call runs every case anyway
        skews = [case.next_skew() for case in cases]
    open_cases = [k for k, case in enumerate(cases) if not case.converged(tolerance)]
    raise OffsetError(f"cases {open_cases} neither bracketed nor read within "
                      f"{tolerance * 1e12:.2g} ps after {transients} transients: "
                      f"{[cases[k].points for k in open_cases]}")


def first_skew(root, curve):
    """Middle of the readable part around the nominal root, at most EARLIEST_START early.

    The curve saturates soon after the root and reads far back before it, so most cases
    land on a readable point when the first strobe comes somewhat early.
    """
    middle = (curve.readable[0][1] + curve.readable[-1][1]) / 2
    return root + min(max(middle, -EARLIEST_START), 0.0)


# Illinois search

class Bracket:
    """Two evaluated skews whose decisions differ in sign, with their Illinois weights."""

    def __init__(self, low, f_low, high, f_high):
        if not (math.isfinite(f_low) and math.isfinite(f_high)):
            raise OffsetError(f"non-finite decision at {low:.4g} or {high:.4g}")
        if f_low * f_high > 0 or not low <= high:
            raise OffsetError(f"decision not bracketed between {low:.4g} ({f_low:.4g}) and "
                              f"{high:.4g} ({f_high:.4g})")
        self.low, self.high = low, high
        self.f_low, self.f_high = f_low, f_high
        self.weight_low, self.weight_high = f_low, f_high
        self.kept = None

    @property
    def width(self):
        return self.high - self.low

    def done(self, tolerance):
        return self.width < tolerance or self.f_low == 0 or self.f_high == 0

    def root(self):
        """Zero of the straight line through the two ends."""
        if self.f_low == 0 or self.f_low == self.f_high:
            return self.low
        return self.low + self.width * self.f_low / (self.f_low - self.f_high)

    def next_skew(self):
        """Regula falsi point on the weighted values, kept strictly inside the bracket."""
        if self.done(0.0):
            return self.root()
        point = ((self.low * self.weight_high - self.high * self.weight_low)
                 / (self.weight_high - self.weight_low))
        inset = 1e-3 * self.width
        return min(max(point, self.low + inset), self.high - inset)

    def update(self, skew, value):
        if not math.isfinite(value):
            raise OffsetError(f"non-finite decision at skew {skew:.4g}")
        if self.done(0.0):
            return
        if not self.low < skew < self.high:
            raise OffsetError(f"skew {skew:.4g} outside the bracket "
                              f"{self.low:.4g} to {self.high:.4g}")
        if value == 0:
            self.low = self.high = skew
            self.f_low = self.f_high = 0.0
            return

        # the end kept twice in a row has its weight halved
        if value * self.f_low > 0:
            self.low, self.f_low, self.weight_low = skew, value, value
            if self.kept == "high":
                self.weight_high /= 2
            self.kept = "high"
        else:
            self.high, self.f_high, self.weight_high = skew, value, value
            if self.kept == "low":
                self.weight_low /= 2
            self.kept = "low"


def illinois(evaluate, start, step, early_sign, steps=PROBE_STEPS, tolerance=PROBE_TOLERANCE):
    """Roots of independent decision functions that are evaluated together.

    evaluate(skews) returns one value per case. Every case starts at its start skew and walks
    by step toward its root until the decision changes sign, which gives its bracket. From
    then on it takes Illinois steps. early_sign is the sign of each case's decision for a
    strobe well before the crossing, so a value of that sign moves the next skew later.
    The calls stop when every bracket is narrower than tolerance, or after steps calls
    beyond the first. Returns the interpolated root and the bracket of every case.
    """
    count = len(start)
    if not count or len(early_sign) != count:
        raise OffsetError("start and early_sign need one entry per case")
    if not step > 0:
        raise OffsetError("the bracketing step must be positive")
    points = [None] * count
    brackets = [None] * count
    skews = list(start)

    for _ in range(steps + 1):
        values = list(evaluate(skews))
        if len(values) != count:
            raise OffsetError(f"evaluate returned {len(values)} values for {count} cases")
        for case, (skew, value) in enumerate(zip(skews, values)):
            if not math.isfinite(value):
                raise OffsetError(f"case {case}: non-finite decision at skew {skew:.4g}")
            if brackets[case] is not None:
                brackets[case].update(skew, value)
            elif points[case] is not None and points[case][1] * value <= 0:
                low, high = sorted((points[case], (skew, value)))
                brackets[case] = Bracket(*low, *high)
            else:
                points[case] = (skew, value)

        if all(b is not None and b.done(tolerance) for b in brackets):
            break
        for case in range(count):
            if brackets[case] is not None:
                skews[case] = brackets[case].next_skew()
            else:
                skew, value = points[case]
                skews[case] = skew + step if value * early_sign[case] > 0 else skew - step

    open_cases = [case for case in range(count) if brackets[case] is None]
    if open_cases:
        raise OffsetError(f"decision not bracketed for cases {open_cases} after {steps + 1} calls")
    return [bracket.root() for bracket in brackets], brackets


def common_root(points):
    """Skew where a spread of (skew, decision) points from like cases changes sign, and the sign
    on the early side.

    The cases differ by their mismatch, so the signs may disagree near the root. We take the
    split that leaves the fewest points on the wrong side and interpolate the root across it.
    """
    points = sorted(points)
    if len(points) < 2:
        raise OffsetError("the probe needs two or more points")
    if any(not math.isfinite(value) for _, value in points):
        raise OffsetError(f"non-finite decision in the probe {points}")
    early_sign = math.copysign(1.0, points[0][1])
    if points[-1][1] * early_sign >= 0:
        raise OffsetError(f"the probe from {points[0][0]:.4g} to {points[-1][0]:.4g} does not "
                          f"bracket the decision: {[round(v, 3) for _, v in points]}")
    wrong = [sum(value * early_sign <= 0 for _, value in points[:split])
             + sum(value * early_sign > 0 for _, value in points[split:])
             for split in range(1, len(points))]
    split = 1 + wrong.index(min(wrong))
    (s0, f0), (s1, f1) = points[split - 1], points[split]
    if f0 * f1 < 0:
        return s0 + (s1 - s0) * f0 / (f0 - f1), early_sign
    return (s0 + s1) / 2, early_sign


# Deck

def cell_names(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def kit_cells(netlist, kit=None):
    """Subcircuits of the kit cells that the netlist lacks, copied from the kit's SPICE."""
    missing = [cell for cell in KIT_CELLS if cell not in cell_names(Path(netlist).read_text())]
    if not missing:
        return ""
    if kit is None:
        kit = (spice.pdk_root() / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
               / "sg13g2_stdcell.spice")
    kit = Path(kit)
    if not kit.exists():
        raise spice.SimulationError(f"missing kit cells {kit}")
    text = kit.read_text()
    blocks = []
    for cell in missing:
        match = re.search(rf"(?ims)^\s*\.subckt\s+{cell}\s.*?^\s*\.ends\b[^\n]*", text)
        if not match:
            raise spice.SimulationError(f"{cell} is not in {kit}")
        blocks.append(match.group(0))
    return "\n".join(blocks) + "\n"


def case_lines(k, vdd):
    """Phase buffers, strobe buffer, chop inverters, comparator and its neighbour of case k.

    The neighbour's q drives nothing: it is not measured, and the comparator under test sees
    the neighbour only on its phases.
    """
    return f"""
* comparator {k}
vsa{k} sa{k} 0 pulse(0 {vdd:.6g} {EDGE:.6e} 62.5p 62.5p 2n 4n)
rsa{k} sa{k} ba{k} 50
vsb{k} sb{k} 0 pulse({vdd:.6g} 0 {EDGE:.6e} 62.5p 62.5p 2n 4n)
rsb{k} sb{k} bb{k} 50
xa1_{k} ma{k} ba{k} vdda 0 vdda 0 bench_inverter
xa2_{k} pha{k} ma{k} vdda 0 vdda 0 bench_inverter_out
xb1_{k} mb{k} bb{k} vdda 0 vdda 0 bench_inverter
xb2_{k} phb{k} mb{k} vdda 0 vdda 0 bench_inverter_out
xwa{k} pha{k} 0 cparasitic c=3f
xwb{k} phb{k} 0 cparasitic c=3f
vst{k} sst{k} 0 pulse(0 {vdd:.6g} {EDGE:.6e} 62.5p 62.5p 2n 4n)
rst{k} sst{k} bst{k} 50
xsb{k} strobe{k} bst{k} vdda 0 sg13g2_buf_4
xws{k} strobe{k} 0 cparasitic c=3f
rch{k} sch bch{k} 50
xc1_{k} chop_b{k} bch{k} vdda 0 sg13g2_inv_1
xc2_{k} chop{k} chop_b{k} vdda 0 sg13g2_inv_1
xdut{k} vdda 0 pha{k} phb{k} chop{k} chop_b{k} strobe{k} q{k} tdc_comparator
xload{k} vdda 0 phb{k} pha{k} chop{k} chop_b{k} strobe{k} qload{k} tdc_comparator
xq{k} qbuf{k} q{k} vddd 0 sg13g2_buf_1
.ic v(q{k})=0 v(qload{k})=0
"""


def circuit(header, netlist, vdd, vddd, kit=""):
    """The eight comparators and their bench, for a session that sets the skews and chop."""
    lines = ["* comparators: time offsets of eight tdc_comparator in both chop states",
             f".include {header}",
             f".include {netlist}",
             kit,
             ".option method=gear reltol=1e-4 noinit",
             f"vdda vdda 0 {vdd:.6g}",
             f"vddd vddd 0 {vddd:.6g}",
             "",
             "* chop state",
             "vch sch 0 0"]
    lines += [case_lines(k, vdd) for k in range(COMPARATORS)]
    lines += ["* phase buffers",
              ".subckt bench_inverter y a vdd vss vb vs",
              "xn y a vss vs sg13_lv_nmos w=0.5u l=0.13u",
              "xp y a vdd vb sg13_lv_pmos w=1u l=0.13u",
              ".ends",
              ".subckt bench_inverter_out y a vdd vss vb vs",
              "xn y a vss vs sg13_lv_nmos w=1u l=0.13u",
              "xp y a vdd vb sg13_lv_pmos w=2u l=0.13u",
              ".ends",
              ".end",
              ""]
    return "\n".join(lines)


def save_command():
    nodes = " ".join(f"v(pha{k}) v(phb{k}) v(strobe{k}) v(xdut{k}.outp) v(xdut{k}.outn)"
                     for k in range(COMPARATORS))
    return f"save i(vdda) {nodes}"


def tran_commands(chop, skews, stop, vdd):
    """Commands that set the chop state and the strobes, run one transient and measure it.

    alter leaves the netlist and its mismatch draw alone, so every transient of a session
    sees the same devices.
    """
    if len(skews) != COMPARATORS:
        raise OffsetError(f"chop {chop} needs {COMPARATORS} skews")
    if min(skews) < -EDGE:
        raise OffsetError(f"skew {min(skews):.4g} puts the strobe before the start")
    lines = [f"alter vch dc = {chop * vdd:.6g}"]
    lines += [f"alter @vst{k}[pulse] = [ 0 {vdd:.6g} {EDGE + skew:.6e} 62.5p 62.5p 2n 4n ]"
              for k, skew in enumerate(skews)]
    lines += [f"tran 1p {stop:.6e} 0 {MAX_STEP}",
              f"meas tran leak_{chop} find i(vdda) at=0"]
    for k in range(COMPARATORS):
        name = f"{chop}_{k}"
        lines += [f"meas tran tcross_{name} when v(pha{k})=v(phb{k})",
                  f"meas tran tstrobe_{name} when v(strobe{k})={vdd / 2:.6g} rise=1",
                  f"let tdecide = tstrobe_{name} + {DECIDE:.6e}",
                  f"let vdiff = v(xdut{k}.outp)-v(xdut{k}.outn)",
                  f"meas tran f_{name} find vdiff at=$&tdecide"]
    # a new plot a transient, so drop the old ones
    lines.append("destroy all")
    return lines


# Simulator session

class Session:
    """One ngspice process in pipe mode that keeps the circuit loaded between commands."""

    def __init__(self, deck_text, folder, name="comparators", timeout=TIMEOUT,
                 program="ngspice"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        spice.write_spiceinit(self.folder)
        deck = self.folder / f"{name}.sp"
        deck.write_text(deck_text)
        self.deck = deck
        self.timeout = timeout
        self.rounds = 0
        self.log = open(self.folder / f"{name}.log", "w")
        try:
            self.process = subprocess.Popen([program, "-p", deck.name], cwd=self.folder,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1)
        except OSError as error:
            self.log.close()
            raise spice.SimulationError(f"cannot start {program}: {error}") from error
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        try:
            self.command([])
        except Exception:
            self.kill()
            raise

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, lines):
        """Output of the commands, checked for fatal messages."""
        self.rounds += 1
        mark = f"end_of_round_{self.rounds}"
        try:
            self.process.stdin.write("\n".join(lines + [f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError) as error:
            raise spice.SimulationError(f"ngspice on {self.deck} stopped taking commands, "
                                        f"see {self.log.name}") from error
        output = []
        deadline = time.monotonic() + self.timeout
        while True:
            try:
                line = self.lines.get(timeout=max(deadline - time.monotonic(), 0.0))
            except queue.Empty:
                raise spice.SimulationError(f"{self.deck} timed out after {self.timeout} s "
                                            "without an answer") from None
            if line is None:
                raise spice.SimulationError(f"ngspice on {self.deck} ended, see {self.log.name}")
            self.log.write(line)
            if line.strip() == mark:
                break
            output.append(line)
        self.log.flush()
        for line in output:
            if spice.FATAL.search(line):
                raise spice.SimulationError(f"{self.deck}: {line.strip()}")
        return "".join(output)

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            code = self.process.wait(timeout=self.timeout)
        except (BrokenPipeError, OSError, subprocess.TimeoutExpired) as error:
            self.kill()
            raise spice.SimulationError(f"ngspice on {self.deck} did not quit") from error
        self.log.close()
        if code != 0:
            raise spice.SimulationError(f"ngspice exited {code} on {self.deck}, "
                                        f"see {self.log.name}")

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is None:
            self.close()
        else:
            self.kill()


# Figures

def read_figures(figures, chop):
    """[(tcross, tstrobe, f) of each comparator] and the supply current at the operating point
    of one chop state's transient."""
    leak = figure(figures, f"leak_{chop}")
    records = [tuple(figure(figures, f"{name}_{chop}_{k}") for name in FIGURE_NAMES)
               for k in range(COMPARATORS)]
    return records, leak


def figure(figures, name):
    if name not in figures:
        raise OffsetError(f"{name} missing from the simulator output")
    value = figures[name]
    if not math.isfinite(value):
        raise OffsetError(f"{name} is {value}")
    return value


# Offsets

class Runner:
    """Transients of the eight comparators in one session, with every case's figures."""

    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.delay = None
        self.leaks = {}
        self.transients = {chop: 0 for chop in CHOPS}
        self.records = {(chop, k): [] for chop in CHOPS for k in range(COMPARATORS)}
        session.command([save_command()])

    def stop(self, skews):
        if self.delay is None:
            return EDGE + max(skews) + STROBE_ALLOWANCE + DECIDE
        return EDGE + max(skews) + self.delay + DECIDE + STOP_MARGIN

    def __call__(self, chop, skews):
        """Decisions of the eight comparators at chop and skews."""
        skews = list(skews)
        stop = self.stop(skews)
        text = self.session.command(tran_commands(chop, skews, stop, self.vdd))
        self.transients[chop] += 1
        records, leak = read_figures(spice.parse_figures(text), chop)

        # the operating point does not depend on the skews, so a change is a new mismatch draw
        self.leaks.setdefault(chop, leak)
        if not math.isclose(leak, self.leaks[chop], rel_tol=1e-6):
            raise OffsetError(f"chop {chop} supply current at the operating point moved from "
                              f"{self.leaks[chop]:.6e} to {leak:.6e} A")

        delays = []
        for k, (skew, (tcross, tstrobe, value)) in enumerate(zip(skews, records)):
            if not tstrobe + DECIDE <= stop:
                raise OffsetError(f"comparator {k} chop {chop}: strobe at {tstrobe:.4g} s "
                                  f"leaves no decision time before {stop:.4g} s")
            self.records[(chop, k)].append((skew, tcross, tstrobe, value))
            delays.append(tstrobe - EDGE - skew)
        self.delay = max(delays) if self.delay is None else max(self.delay, *delays)
        return [record[2] for record in records]

    def offset(self, chop, k, root, low=None, high=None):
        """Strobe minus crossing at root, between the bracket ends if they hold it, else from
        the nearest transient with the crossing taken as fixed."""
        records = {record[0]: record for record in self.records[(chop, k)]}
        if low is not None and high is not None and low < high and low <= root <= high:
            _, tcross_low, tstrobe_low, _ = records[low]
            _, tcross_high, tstrobe_high, _ = records[high]
            share = (root - low) / (high - low)
            return (tstrobe_low - tcross_low
                    + share * (tstrobe_high - tcross_high - tstrobe_low + tcross_low))
        skew, tcross, tstrobe, _ = min(records.values(), key=lambda record: abs(record[0] - root))
        return tstrobe - tcross + root - skew


def offsets(header, netlist, folder, vdd, vddd, corner=None):
    """Time offset (strobe minus input crossing, in s) of every comparator in both chop states,
    as {0: [eight offsets], 1: [eight offsets]}."""
    return search_offsets(header, netlist, folder, vdd, vddd, corner)["offsets"]


def search_offsets(header, netlist, folder, vdd, vddd, corner=None):
    """Offsets, with the transients of each chop state and each case's roots and points.

    The corner (SIGNOFF_CORNER unless given) picks the table entry. A corner without one
    starts from a probe transient and takes Illinois steps.
    """
    if corner is None:
        corner = os.environ.get("SIGNOFF_CORNER", "")
    text = circuit(header, netlist, vdd, vddd, kit_cells(netlist))
    result = {"offsets": {}, "roots": {}, "points": {}, "corner": corner}
    with Session(text, folder) as session:
        run = Runner(session, vdd)
        for chop in CHOPS:
            table = nominal_curve(corner, chop)
            if table is None:
                roots, ends = probe_and_illinois(run, chop)
            else:
                root, curve = table
                cases = search(lambda skews: run(chop, skews), first_skew(root, curve), curve)
                roots = [case.root() for case in cases]
                ends = [tuple(end[0] if end else None for end in case.ends()) for case in cases]
                result["points"][chop] = [case.points for case in cases]
            result["roots"][chop] = roots
            result["offsets"][chop] = [run.offset(chop, k, root, *ends[k])
                                       for k, root in enumerate(roots)]
        result["transients"] = dict(run.transients)
    return result


def probe_and_illinois(run, chop):
    """Roots and bracket ends of one chop state from a probe and Illinois steps."""
    values = run(chop, PROBE)
    start, early_sign = common_root(list(zip(PROBE, values)))
    if early_sign != EARLY_SIGN[chop]:
        raise OffsetError(f"chop {chop}: early strobes decide with sign {early_sign:+.0f}, "
                          f"not {EARLY_SIGN[chop]:+.0f}")
    roots, brackets = illinois(lambda skews: run(chop, skews), [start] * COMPARATORS,
                               BRACKET_STEP, [early_sign] * COMPARATORS)
    return roots, [(bracket.low, bracket.high) for bracket in brackets]


# Table entry

def zoom(run, chop, low, high, zooms=ZOOMS):
    """Root of one chop state without mismatch, where the eight comparators are alike, by
    spreading them inside a bracket that each transient narrows."""
    early_sign = EARLY_SIGN[chop]
    points = []
    for _ in range(zooms):
        skews = [low + (high - low) * (k + 1) / (COMPARATORS + 1) for k in range(COMPARATORS)]
        points = sorted(points + list(zip(skews, run(chop, skews))))

        # The eight share one time grid, so a decision moves by some 1e-5 V with the others'
        # skews. Signs may disagree that close to the root, and nowhere else.
        early = [value * early_sign > 0 for _, value in points]
        strays = [sum(not side for side in early[:split]) + sum(early[split:])
                  for split in range(1, len(points))]
        split = 1 + strays.index(min(strays))
        wrong = [value for index, ((_, value), side) in enumerate(zip(points, early))
                 if side != (index < split)]
        if not early[0] or early[-1] or any(abs(value) > STRAY for value in wrong):
            raise OffsetError(f"chop {chop}: decisions {[round(v, 4) for _, v in points]} do "
                              "not change sign once, as alike comparators would")
        (low, f_low), (high, f_high) = points[split - 1], points[split]
    if f_low * f_high >= 0:
        return (low + high) / 2
    return low + (high - low) * f_low / (f_low - f_high)


def measure_curve(run, chop, low=PROBE[0], high=PROBE[-1]):
    """Nominal root and the decision at CURVE_SKEWS from it, both in s and V."""
    root = zoom(run, chop, low, high)
    skews = [root + s * 1e-12 for s in CURVE_SKEWS]
    values = []
    for first in range(0, len(skews), COMPARATORS):
        chunk = skews[first:first + COMPARATORS]
        padded = chunk + [chunk[-1]] * (COMPARATORS - len(chunk))
        values += run(chop, padded)[:len(chunk)]
    return root, values


def main():
    """Print the table entry of the corner that signoff gives, from a run without mismatch."""
    if os.environ.get("SIGNOFF_SEED"):
        raise OffsetError("the table entry comes from the nominal run, not from a mismatch seed")
    header, netlist = spice.header_and_netlist()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")) / "curve"
    entry = {}
    with Session(circuit(header, netlist, vdd, vddd, kit_cells(netlist)), folder) as session:
        run = Runner(session, vdd)
        for chop in CHOPS:
            entry[chop] = measure_curve(run, chop)
    for chop, (root, values) in entry.items():
        print(f"root_{chop}_ps = {root * 1e12:.4f}")
    print(f"# {corner!r}: {{")
    for chop, (root, values) in entry.items():
        print(f"#     {chop}: ({root * 1e12:.3f}, ({', '.join(f'{v:.3f}' for v in values)})),")
    print("# }")
    spice.print_cpu_seconds()


if __name__ == "__main__":
    sys.exit(main())
