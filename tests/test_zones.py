import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))

import zones  # noqa: E402
from homingtimer import ring  # noqa: E402

PS = 1e-12
TIME = np.arange(0, 4000) * PS


def square(rises, falls, vdd=1.2):
    """A wave with 2 ps ramps at the given rising and falling times (ps)."""
    wave = np.zeros_like(TIME)
    level = 0.0
    events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    for index, (time, high) in enumerate(events):
        ramp = np.clip((TIME / PS - time) / 2 + 0.5, 0, 1)
        wave = np.where(TIME / PS >= time - 1, (ramp if high else 1 - ramp) * vdd, wave)
    return wave


def waves(d_p=100, strobe=1200, t0=40, t1=250, t2=500, clock=50):
    ph0 = [0, 500, 1000, 1500, 2000, 2500]
    p_rises = [e + d_p for e in ph0[0::2]]
    p_falls = [e + d_p for e in ph0[1::2]]
    return {
        "ph0": square(ph0, [e + 250 for e in ph0]),
        "pd": square(p_rises, p_falls),
        "pclkd": square([e + clock for e in p_rises], [e + clock for e in p_falls]),
        "strobe": square([strobe], []),
        "s0d": square([strobe + t0 - 10], []),
        "s1d": square([strobe + t1 - 10], []),
        "s2d": square([strobe + t2 - 10], []),
    }


NONE = [0.0, 0.0, 0.0]


def test_known_margins():
    result = zones.margins(TIME, waves(), 1.2, 200 * PS, NONE)
    # p reaches the logic 10 ps after the prescaler's buffer, N 50 ps plus the flop delay later
    assert result["d_p_ps"] == pytest.approx(110, abs=0.5)
    assert result["d_ps"] == pytest.approx(350, abs=0.5)
    assert result["sample0_late_ps"] == pytest.approx(40, abs=0.5)
    assert result["t1_ps"] == pytest.approx(250, abs=0.5)
    assert result["t2_ps"] == pytest.approx(500, abs=0.5)
    assert result["p_early_margin_ps"] == pytest.approx(250 - 110 - 65, abs=0.5)
    assert result["p_late_margin_ps"] == pytest.approx(110 + 500 - 65 - 312.5 - 250, abs=0.5)
    assert result["n_early_margin_ps"] == pytest.approx(500 - 350 - 65, abs=0.5)
    assert result["n_late_margin_ps"] == pytest.approx(350 + 1000 - 65 - 750 - 500, abs=0.5)


def test_capture_skews_move_their_own_samples():
    plain = zones.margins(TIME, waves(), 1.2, 200 * PS, NONE)
    skewed = zones.margins(TIME, waves(), 1.2, 200 * PS, [0.0, 30 * PS, -20 * PS])
    assert skewed["t1_ps"] - plain["t1_ps"] == pytest.approx(30, abs=0.5)
    assert skewed["t2_ps"] - plain["t2_ps"] == pytest.approx(-20, abs=0.5)
    assert skewed["p_early_margin_ps"] - plain["p_early_margin_ps"] == pytest.approx(30, abs=0.5)
    assert skewed["n_early_margin_ps"] - plain["n_early_margin_ps"] == pytest.approx(-20, abs=0.5)


def test_later_samples_move_margins_the_right_way():
    early = zones.margins(TIME, waves(t1=200, t2=450), 1.2, 200 * PS, NONE)
    late = zones.margins(TIME, waves(t1=300, t2=550), 1.2, 200 * PS, NONE)
    assert late["p_early_margin_ps"] - early["p_early_margin_ps"] == pytest.approx(100, abs=1)
    assert late["p_late_margin_ps"] - early["p_late_margin_ps"] == pytest.approx(-100, abs=1)
    assert late["n_early_margin_ps"] > early["n_early_margin_ps"]
    assert late["n_late_margin_ps"] < early["n_late_margin_ps"]


def test_missing_sample_fails():
    broken = waves()
    broken["s2d"] = np.zeros_like(TIME)
    with pytest.raises(ring.MeasurementError):
        zones.margins(TIME, broken, 1.2, 200 * PS, NONE)
