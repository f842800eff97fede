import math
import re
import stat
from pathlib import Path

import pytest

from homingtimer import comparators, spice

CASES = Path(__file__).parent / "cases" / "comparators"
PS = 1e-12


def sigmoid(root, falling=False):
    sign = -1.0 if falling else 1.0
    return lambda skew: sign * 0.6 * math.tanh((skew - root) / (3 * PS))


def hockey_stick(root):
    """Broad on the early side and saturating within a few ps on the late side, as at tt."""
    def decision(skew):
        width = 10 * PS if skew < root else 2 * PS
        return 1.2 * math.tanh((skew - root) / width)
    return decision


def table_case(corner, chop, root, gain=1.0):
    """A comparator whose decision is the table's curve, scaled, around its own root."""
    _, curve = comparators.nominal_curve(corner, chop)
    return lambda skew: gain * curve.value(skew - root)


# Decision curve

def ramp_curve(early_sign=-1.0):
    skews = [s * PS for s in (-4, -2, -1, 1, 2, 4)]
    return comparators.Curve(skews, [-early_sign * 0.1 * s / PS for s in skews], early_sign)


@pytest.mark.parametrize("early_sign", [-1.0, 1.0])
def test_curve_reads_the_distance_from_the_root(early_sign):
    curve = ramp_curve(early_sign)
    assert curve.distance(-early_sign * 0.15) == pytest.approx(1.5 * PS)
    assert curve.distance(early_sign * 0.25) == pytest.approx(-2.5 * PS)
    assert curve.distance(early_sign * 0.5) is None
    assert curve.value(-3 * PS) == pytest.approx(early_sign * 0.3)


def test_readable_part_stops_at_a_bump_and_at_saturation():
    # early side dips back at -4 ps, late side saturates from 1 ps
    skews = [s * PS for s in (-6, -4, -3, -2, -1, -0.5, 0.5, 1, 2, 4)]
    values = [-0.5, -0.41, -0.48, -0.44, -0.35, -0.25, 0.7, 1.25, 1.31, 1.32]
    curve = comparators.Curve(skews, values, -1.0)
    assert curve.readable[0][1] == pytest.approx(-1 * PS)
    assert curve.readable[-1][1] == pytest.approx(0.5 * PS)
    assert curve.distance(-0.45) is None
    assert curve.distance(1.0) is None
    assert curve.width == pytest.approx(1.5 * PS)


def test_curve_with_the_wrong_early_sign_raises():
    skews = [s * PS for s in (-2, -1, 1, 2)]
    with pytest.raises(comparators.OffsetError, match="early sign"):
        comparators.Curve(skews, [-0.2, -0.1, 0.1, 0.2], 1.0)
    with pytest.raises(comparators.OffsetError, match="one value per skew"):
        comparators.Curve(skews, [-0.2, -0.1, 0.1], -1.0)
    with pytest.raises(comparators.OffsetError, match="zero"):
        comparators.Curve([-PS, 0.0, PS], [-0.1, 0.0, 0.1], -1.0)


@pytest.mark.parametrize("corner", sorted(comparators.NOMINAL))
@pytest.mark.parametrize("chop", comparators.CHOPS)
def test_table_entries_make_curves(corner, chop):
    root, curve = comparators.nominal_curve(corner, chop)
    assert -110 * PS < root < 0
    assert len(comparators.NOMINAL[corner][chop][1]) == len(comparators.CURVE_SKEWS)
    assert curve.readable[0][1] < 0 < curve.readable[-1][1]
    start = comparators.first_skew(root, curve)
    assert root - comparators.EARLIEST_START <= start <= root


def test_unknown_corner_has_no_curve():
    assert comparators.nominal_curve("nocorner", 0) is None


# Curve-guided search

def run_curve_search(functions, start, curve, **options):
    calls = []

    def evaluate(skews):
        calls.append(list(skews))
        return [function(skew) for function, skew in zip(functions, skews)]

    cases = comparators.search(evaluate, start, curve, **options)
    return [case.root() for case in cases], calls


@pytest.mark.parametrize("corner", ["tt", "ff_hot", "ss_cold"])
@pytest.mark.parametrize("chop", comparators.CHOPS)
@pytest.mark.parametrize("order", [1, -1])
def test_search_finds_spread_roots(corner, chop, order):
    root, curve = comparators.nominal_curve(corner, chop)
    shifts = [-3.1, -1.7, -0.6, 0.0, 0.4, 1.2, 2.2, 3.4][::order]
    gains = [0.8, 1.25, 1.0, 0.9, 1.1, 1.2, 0.85, 1.0]
    roots = [root + shift * PS for shift in shifts]
    functions = [table_case(corner, chop, r, gain) for r, gain in zip(roots, gains)]
    found, calls = run_curve_search(functions, comparators.first_skew(root, curve), curve)
    assert found == pytest.approx(roots, abs=0.1 * PS)
    assert len(calls) <= 6


def test_search_reads_a_root_from_one_side():
    root, curve = comparators.nominal_curve("tt", 0)
    found, calls = run_curve_search([table_case("tt", 0, root - 0.5 * PS)] * 8, root, curve)
    assert found == pytest.approx([root - 0.5 * PS] * 8, abs=0.02 * PS)
    assert len(calls) == 2


def test_points_swapped_within_noise_meet_at_the_root():
    _, curve = comparators.nominal_curve("ss_cold", 0)
    case = comparators.Case(curve)
    case.add(-64.0 * PS, -2e-5)
    case.add(-64.004 * PS, 1e-5)
    assert case.root() == pytest.approx(-64.002 * PS)
    assert case.converged()
    assert case.next_skew() == pytest.approx(-64.002 * PS)
    case.add(-63.9 * PS, -0.01)
    with pytest.raises(comparators.OffsetError, match="more than once"):
        case.ends()


def test_equal_gain_root_of_a_scaled_curve():
    _, curve = comparators.nominal_curve("ff_hot", 1)
    root = -30 * PS
    low, high = -30.4 * PS, -29.9 * PS
    decision = table_case("ff_hot", 1, root, gain=1.3)
    found = comparators.equal_gain_root(curve, (low, decision(low)), (high, decision(high)))
    assert found == pytest.approx(root, abs=0.005 * PS)


def test_flat_decision_raises():
    root, curve = comparators.nominal_curve("tt", 0)
    functions = [lambda skew: -0.9] + [table_case("tt", 0, root)] * 7
    with pytest.raises(comparators.OffsetError, match=r"cases \[0\] neither"):
        run_curve_search(functions, root, curve, transients=3)
    case = comparators.Case(curve)
    case.add(root, -0.9)
    with pytest.raises(comparators.OffsetError, match="not bracketed"):
        case.root()


def test_curve_search_raises_on_non_finite_and_count():
    root, curve = comparators.nominal_curve("tt", 0)
    with pytest.raises(comparators.OffsetError, match="non-finite"):
        run_curve_search([lambda skew: math.nan] * 8, root, curve)
    with pytest.raises(comparators.OffsetError, match="values"):
        comparators.search(lambda skews: [0.1], root, curve)


# Illinois search

def run_illinois(functions, start, early_sign, **options):
    calls = []

    def evaluate(skews):
        calls.append(list(skews))
        return [function(skew) for function, skew in zip(functions, skews)]

    best, brackets = comparators.illinois(evaluate, start, 8 * PS, early_sign, **options)
    return best, brackets, calls


@pytest.mark.parametrize("roots", [(3 * PS, -5 * PS), (-5 * PS, 3 * PS)])
@pytest.mark.parametrize("falling", [False, True])
def test_sigmoid_roots_in_both_orders(roots, falling):
    functions = [sigmoid(root, falling) for root in roots]
    early = [1.0 if falling else -1.0] * 2
    best, brackets, calls = run_illinois(functions, [0.0, 0.0], early)
    assert best == pytest.approx(list(roots), abs=0.1 * PS)
    assert len(calls) <= comparators.PROBE_STEPS + 1
    for bracket, root in zip(brackets, roots):
        assert bracket.low <= root <= bracket.high


def test_hockey_stick_roots():
    roots = [-38 * PS, -41 * PS, -30 * PS]
    best, brackets, _ = run_illinois([hockey_stick(root) for root in roots], [-36 * PS] * 3,
                                     [-1.0] * 3, steps=12)
    assert best == pytest.approx(roots, abs=0.1 * PS)
    assert all(bracket.width < comparators.PROBE_TOLERANCE for bracket in brackets)


def test_step_limit_gives_the_bracketed_root():
    root = -38 * PS
    best, brackets, calls = run_illinois([hockey_stick(root)], [-31 * PS], [-1.0], steps=3)
    assert len(calls) == 4
    assert brackets[0].low < root < brackets[0].high
    assert brackets[0].low < best[0] < brackets[0].high
    assert brackets[0].width > comparators.PROBE_TOLERANCE


def test_illinois_stops_when_every_bracket_is_narrow():
    functions = [sigmoid(0.0), sigmoid(-20 * PS)]
    _, brackets, calls = run_illinois(functions, [-3 * PS, -3 * PS], [-1.0, -1.0], steps=30)
    assert all(bracket.width < comparators.PROBE_TOLERANCE for bracket in brackets)
    assert len(calls) < 20


def test_unbracketed_decision_raises():
    with pytest.raises(comparators.OffsetError, match="not bracketed"):
        run_illinois([lambda skew: 0.5, sigmoid(0.0)], [0.0, 0.0], [-1.0, -1.0], steps=3)


def test_non_finite_decision_raises():
    with pytest.raises(comparators.OffsetError, match="non-finite"):
        run_illinois([lambda skew: math.nan], [0.0], [-1.0])


def test_wrong_value_count_raises():
    with pytest.raises(comparators.OffsetError, match="values"):
        comparators.illinois(lambda skews: [0.1], [0.0, 0.0], 8 * PS, [-1.0, -1.0])


def test_illinois_halves_the_kept_side():
    bracket = comparators.Bracket(-10.0, -1.0, 10.0, 1.0)
    bracket.update(5.0, 0.5)
    bracket.update(2.0, 0.2)
    assert bracket.weight_low == -0.5
    assert (bracket.low, bracket.high) == (-10.0, 2.0)


# Probe

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_common_root_and_early_sign(sign):
    skews = [s * PS for s in (-110, -90, -70, -50, -30, -10)]
    points = [(skew, sign * math.tanh((skew + 40 * PS) / (10 * PS))) for skew in skews]
    root, early = comparators.common_root(list(reversed(points)))
    assert early == -sign
    assert root == pytest.approx(-40 * PS, abs=1.5 * PS)


def test_common_root_takes_the_split_with_fewest_strays():
    values = [-1, -1, -1, 0.2, -0.1, 1, 1, 1]
    points = [(k * 10 * PS, value) for k, value in enumerate(values)]
    root, early = comparators.common_root(points)
    assert early == -1.0
    assert 20 * PS < root < 50 * PS


def test_probe_without_sign_change_raises():
    points = [(k * PS, -1.0 + 0.01 * k) for k in range(8)]
    with pytest.raises(comparators.OffsetError, match="does not bracket"):
        comparators.common_root(points)


# Printed figures

def test_figures_of_a_run():
    figures = spice.parse_figures((CASES / "run_good.log").read_text())
    records, leak = comparators.read_figures(figures, 0)
    assert leak == pytest.approx(-1.036739e-08)
    tcross, tstrobe, value = records[3]
    assert tcross == pytest.approx(2.610367e-10)
    assert tstrobe == pytest.approx(2.215164e-10)
    assert value == pytest.approx(-0.466129)
    records, leak = comparators.read_figures(figures, 1)
    assert len(records) == comparators.COMPARATORS
    assert leak != pytest.approx(-1.036739e-08)


@pytest.mark.parametrize("name", ["f_1_7", "tstrobe_1_0", "leak_1", "tcross_1_4"])
def test_missing_figure_raises(name):
    text = (CASES / "run_good.log").read_text()
    text = re.sub(rf"(?m)^{name}\s*=.*\n", "", text)
    with pytest.raises(comparators.OffsetError, match=name):
        comparators.read_figures(spice.parse_figures(text), 1)


@pytest.mark.parametrize("garbled", ["f_0_3               =  nan",
                                     "f_0_3               =  -4.66.1290e-01",
                                     "f_0_3               =  inf"])
def test_garbled_figure_raises(garbled):
    text = re.sub(r"(?m)^f_0_3\s*=.*$", garbled, (CASES / "run_good.log").read_text())
    with pytest.raises(ValueError):
        comparators.read_figures(spice.parse_figures(text), 0)


# Deck

@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text((CASES / "kit_cells.spice").read_text()
                    + ".subckt tdc_comparator VDDA VSS ina inb chop chop_b strobe q\n.ends\n")
    return path


def test_circuit_holds_sixteen_comparators(netlist):
    text = comparators.circuit("header.spice", netlist, 1.2, 1.2)
    instances = re.findall(r"(?m)^(x\S+) .* tdc_comparator\s*$", text)
    expected = [f"xdut{k}" for k in range(8)] + [f"xload{k}" for k in range(8)]
    assert sorted(instances) == sorted(expected)
    assert not re.search(r"(?m)^x.*\bm=", text)
    for k in range(8):
        assert re.search(rf"(?m)^xdut{k} vdda 0 pha{k} phb{k} ", text)
        assert re.search(rf"(?m)^xload{k} vdda 0 phb{k} pha{k} ", text)
        assert re.search(rf"(?m)^xq{k} qbuf{k} q{k} vddd 0 sg13g2_buf_1$", text)
        assert re.search(rf"(?m)^vsa{k} sa{k} 0 pulse\(0 1.2 ", text)
    assert len(re.findall(r"(?m)^x\S+ .* sg13g2_buf_1$", text)) == 8
    assert ".control" not in text


def test_tran_commands_set_chop_and_skews():
    skews = [-(20 + k) * PS for k in range(8)]
    lines = comparators.tran_commands(1, skews, 600e-12, 1.2)
    assert lines[0] == "alter vch dc = 1.2"
    for k, skew in enumerate(skews):
        assert f"alter @vst{k}[pulse] = [ 0 1.2 {comparators.EDGE + skew:.6e} 62.5p 62.5p 2n 4n ]" in lines
        assert any(line.startswith(f"meas tran f_1_{k} find vdiff at=") for line in lines)
    assert f"tran 1p 6.000000e-10 0 {comparators.MAX_STEP}" in lines
    assert comparators.tran_commands(0, skews, 600e-12, 1.2)[0] == "alter vch dc = 0"
    # a reset would build the netlist again, with a new mismatch draw
    assert not any(line.startswith(("reset", "alterparam")) for line in lines)


def test_tran_commands_raise_on_bad_skews():
    with pytest.raises(comparators.OffsetError, match="needs 8"):
        comparators.tran_commands(0, [0.0] * 7, 600e-12, 1.2)
    with pytest.raises(comparators.OffsetError, match="before the start"):
        comparators.tran_commands(0, [-160 * PS] * 8, 600e-12, 1.2)


def test_kit_cells_copied_only_when_missing(tmp_path, netlist):
    assert comparators.kit_cells(netlist, CASES / "kit_cells.spice") == ""
    bare = tmp_path / "bare.spice"
    bare.write_text(".subckt tdc_comparator VDDA VSS ina inb chop chop_b strobe q\n.ends\n")
    copied = comparators.kit_cells(bare, CASES / "kit_cells.spice")
    assert comparators.cell_names(copied) == set(comparators.KIT_CELLS)
    assert "R0 A X 2k" in copied


def test_missing_kit_cell_raises(tmp_path):
    kit = tmp_path / "nokit.spice"
    kit.write_text(".subckt sg13g2_buf_4 X A VDD VSS\n.ends\n")
    bare = tmp_path / "bare.spice"
    bare.write_text("* no cells\n")
    with pytest.raises(spice.SimulationError, match="sg13g2_inv_1"):
        comparators.kit_cells(bare, kit)
    with pytest.raises(spice.SimulationError, match="missing"):
        comparators.kit_cells(bare, tmp_path / "absent.spice")


# Simulator session

RC_DECK = """* rc step
vin in 0 pulse(0 1 0 1p 1p 1 2)
r1 in out 1k
c1 out 0 1p
.end
"""


def test_session_keeps_the_circuit_between_transients(tmp_path):
    with comparators.Session(RC_DECK, tmp_path) as session:
        first = spice.parse_figures(session.command(["tran 1p 5n", "meas tran v1 find v(out) at=1n"]))
        second = spice.parse_figures(session.command(["alter r1 = 2k", "tran 1p 5n",
                                                      "meas tran v1 find v(out) at=1n"]))
    assert first["v1"] == pytest.approx(1 - math.exp(-1), abs=2e-3)
    assert second["v1"] == pytest.approx(1 - math.exp(-0.5), abs=2e-3)
    assert "end_of_round_3" in (tmp_path / "comparators.log").read_text()


def test_session_raises_on_a_failed_command(tmp_path):
    with pytest.raises(spice.SimulationError, match="nonode"):
        with comparators.Session(RC_DECK, tmp_path) as session:
            session.command(["tran 1p 1n", "meas tran x find v(nonode) at=0.5n"])


def test_session_raises_when_the_simulator_ends(tmp_path):
    with pytest.raises(spice.SimulationError, match="ended"):
        with comparators.Session(RC_DECK, tmp_path) as session:
            session.command(["quit"])


def test_session_raises_on_a_bad_deck_or_program(tmp_path):
    with pytest.raises(spice.SimulationError):
        comparators.Session(RC_DECK.replace("r1 in out 1k", "x1 in out nosubckt"), tmp_path)
    with pytest.raises(spice.SimulationError, match="cannot start"):
        comparators.Session(RC_DECK, tmp_path / "other", program=str(tmp_path / "absent"))


def test_session_times_out(tmp_path):
    silent = tmp_path / "silent"
    silent.write_text("#!/bin/sh\nsleep 30\n")
    silent.chmod(silent.stat().st_mode | stat.S_IEXEC)
    with pytest.raises(spice.SimulationError, match="timed out"):
        comparators.Session(RC_DECK, tmp_path / "run", timeout=1, program=str(silent))


# Whole search on a behavioural comparator

STROBE_DELAY = 111.25e-12
CROSSING = comparators.EDGE + 112e-12


class FakeSession:
    """Answers the commands like ngspice on comparators whose decisions follow the tt curve
    around known offsets."""

    def __init__(self, true_offsets, corner="tt", leak_drift_at=None):
        self.true_offsets = true_offsets
        self.curves = {chop: comparators.nominal_curve(corner, chop)[1]
                       for chop in comparators.CHOPS}
        self.leak_drift_at = leak_drift_at
        self.transients = 0

    def __call__(self, deck_text, folder):
        assert "xload7" in deck_text
        return self

    def __enter__(self):
        return self

    def __exit__(self, *error):
        return False

    def command(self, lines):
        text = "\n".join(lines)
        if "tran 1p" not in text:
            return ""
        chop = 1 if float(re.search(r"alter vch dc = (\S+)", text).group(1)) > 0 else 0
        delays = {int(k): float(d) for k, d in
                  re.findall(r"alter @vst(\d)\[pulse\] = \[ 0 \S+ (\S+) ", text)}
        stop = float(re.search(r"(?m)^tran 1p (\S+) ", text).group(1))
        leak = 1e-8 * (1 + chop)
        if self.leak_drift_at is not None and self.transients >= self.leak_drift_at:
            leak *= 1.01
        lines = [f"leak_{chop} = {leak:.6e}"]
        for k in range(comparators.COMPARATORS):
            tstrobe = delays[k] + STROBE_DELAY
            lines += [f"tcross_{chop}_{k} = {CROSSING:.6e}", f"tstrobe_{chop}_{k} = {tstrobe:.6e}"]
            if tstrobe + comparators.DECIDE <= stop:
                error = tstrobe - CROSSING - self.true_offsets[chop][k]
                lines.append(f"f_{chop}_{k} = {self.curves[chop].value(error):.6e}")
        self.transients += 1
        return "\n".join(lines) + "\n"


def true_offsets():
    return {0: [(-36 - 0.7 * k) * PS for k in range(8)],
            1: [(-39 + 0.9 * k) * PS for k in range(8)]}


class RecordedRunner(comparators.Runner):
    def __init__(self, records):
        self.records = records


def test_offset_between_the_bracket_ends_or_from_the_nearest():
    # crossing at 262 ps, strobe 111 ps after its source, crossing 0.1 ps later at the later end
    records = {(0, 0): [(-40 * PS, 262 * PS, (comparators.EDGE - 40 + 111) * PS, -0.2),
                        (-36 * PS, 262.1 * PS, (comparators.EDGE - 36 + 111) * PS, 0.9)]}
    run = RecordedRunner(records)
    base = (comparators.EDGE + 111 - 262) * PS
    assert run.offset(0, 0, -39 * PS, -40 * PS, -36 * PS) == pytest.approx(base - 39.025 * PS)
    assert run.offset(0, 0, -41 * PS) == pytest.approx(base - 41 * PS)
    assert run.offset(0, 0, -35.5 * PS, -40 * PS, -36 * PS) == pytest.approx(base - 35.6 * PS)


def test_offsets_of_a_behavioural_comparator(monkeypatch, tmp_path, netlist):
    fake = FakeSession(true_offsets())
    monkeypatch.setattr(comparators, "Session", fake)
    found = comparators.search_offsets("header.spice", netlist, tmp_path, 1.2, 1.2, "tt")
    for chop in comparators.CHOPS:
        assert found["offsets"][chop] == pytest.approx(fake.true_offsets[chop], abs=0.05 * PS)
        assert found["transients"][chop] <= 4
    assert fake.transients == sum(found["transients"].values())


def test_offsets_at_an_unknown_corner_start_from_the_probe(monkeypatch, tmp_path, netlist):
    fake = FakeSession(true_offsets())
    monkeypatch.setattr(comparators, "Session", fake)
    found = comparators.search_offsets("header.spice", netlist, tmp_path, 1.2, 1.2, "nocorner")
    for chop in comparators.CHOPS:
        assert found["offsets"][chop] == pytest.approx(fake.true_offsets[chop], abs=0.3 * PS)
        assert found["transients"][chop] <= comparators.PROBE_STEPS + 2


def test_offsets_read_the_corner_from_signoff(monkeypatch, tmp_path, netlist):
    monkeypatch.setattr(comparators, "Session", FakeSession(true_offsets()))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert comparators.search_offsets("header.spice", netlist, tmp_path, 1.2, 1.2)["corner"] == "tt"


def test_changed_mismatch_draw_raises(monkeypatch, tmp_path, netlist):
    monkeypatch.setattr(comparators, "Session", FakeSession(true_offsets(), leak_drift_at=1))
    with pytest.raises(comparators.OffsetError, match="operating point"):
        comparators.offsets("header.spice", netlist, tmp_path, 1.2, 1.2, "tt")


def test_decision_past_the_transient_raises(monkeypatch, tmp_path, netlist):
    offsets = true_offsets()
    offsets[1][5] = 60 * PS
    monkeypatch.setattr(comparators, "Session", FakeSession(offsets))
    with pytest.raises(comparators.OffsetError):
        comparators.offsets("header.spice", netlist, tmp_path, 1.2, 1.2, "tt")


def test_probe_with_the_wrong_early_sign_raises(monkeypatch, tmp_path, netlist):
    fake = FakeSession(true_offsets())
    flipped = {chop: comparators.nominal_curve("tt", 1 - chop)[1] for chop in comparators.CHOPS}
    fake.curves = flipped
    monkeypatch.setattr(comparators, "Session", fake)
    with pytest.raises(comparators.OffsetError, match="early strobes"):
        comparators.offsets("header.spice", netlist, tmp_path, 1.2, 1.2, "nocorner")


# Table entry

class AlikeRunner:
    """Eight comparators without mismatch on a known curve."""

    def __init__(self, roots, corner="ff_hot"):
        self.roots = roots
        self.curves = {chop: comparators.nominal_curve(corner, chop)[1]
                       for chop in comparators.CHOPS}
        self.calls = 0

    def __call__(self, chop, skews):
        self.calls += 1
        return [self.curves[chop].value(skew - self.roots[chop]) for skew in skews]


@pytest.mark.parametrize("chop", comparators.CHOPS)
def test_measure_curve_finds_the_root_and_the_values(chop):
    run = AlikeRunner({0: -27.3 * PS, 1: -31.9 * PS})
    root, values = comparators.measure_curve(run, chop)
    assert root == pytest.approx(run.roots[chop], abs=0.01 * PS)
    expected = comparators.NOMINAL["ff_hot"][chop][1]
    assert values == pytest.approx(list(expected), abs=0.03)
    assert run.calls == comparators.ZOOMS + 3


def test_zoom_on_unlike_comparators_raises():
    def run(chop, skews):
        return [-0.5, 0.4, -0.3, 0.6, 0.7, 0.8, 0.9, 1.0]
    with pytest.raises(comparators.OffsetError, match="alike"):
        comparators.zoom(run, 0, -110 * PS, 0.0)


def test_table_entry_refuses_a_mismatch_seed(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    with pytest.raises(comparators.OffsetError, match="nominal"):
        comparators.main()
