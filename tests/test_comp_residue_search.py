"""The secant search of benches/comp_residue.sp on a synthetic comparator with a known offset."""

import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "comp_residue.sp"
TEDGE = 150e-12


def synthetic_deck(offset_low, offset_high, cross=True):
    """The bench's .control section around ideal phases, an ideal strobe and a comparator whose
    differential output is a smooth step of the strobe-to-crossing skew."""
    control = DECK.read_text()
    control = control[control.index(".control"):]
    phb = f"pulse(1.2 0 {TEDGE} 62.5p 62.5p 2n 4n)" if cross else "1.3"
    return f"""synthetic comparator
.param vdd=1.2 vddd=1.2 skew=0 chopv=0 tedge={TEDGE}
vdda vdda 0 {{vdd}}
vpa pha 0 pulse(0 1.2 {TEDGE} 62.5p 62.5p 2n 4n)
vpb phb 0 {phb}
vst strobe 0 pulse(0 1.2 {{tedge+skew}} 62.5p 62.5p 2n 4n)
xdut synthetic
.subckt synthetic
bdiff outp 0 v = 0.6 * tanh(({{skew}} - ({{chopv}} * {offset_high} + (1 - {{chopv}}) * {offset_low})) / 3e-12)
routn outn 0 1k
.ends
{control}"""


def run(tmp_path, deck):
    path = tmp_path / "search.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    figures = dict(re.findall(r"^(\w+) = ([-0-9.eE+]+)\s*$", result.stdout, re.MULTILINE))
    return result.returncode, {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("low, high", [(-37e-12, -33e-12), (-33e-12, -37e-12)])
def test_known_offsets_in_both_orders(tmp_path, low, high):
    code, figures = run(tmp_path, synthetic_deck(low, high))
    assert code == 0
    assert figures["offset_ps"] == pytest.approx(low * 1e12, abs=0.1)
    assert figures["offset_swapped_ps"] == pytest.approx(high * 1e12, abs=0.1)
    assert figures["residue_ps"] == pytest.approx((low + high) / 2 * 1e12, abs=0.1)


def test_sign_of_offset(tmp_path):
    code, figures = run(tmp_path, synthetic_deck(-10e-12, -10e-12))
    assert code == 0
    assert figures["offset_ps"] == pytest.approx(-10, abs=0.1)
    assert figures["residue_ps"] < 0


def test_inputs_that_never_cross_fail(tmp_path):
    code, figures = run(tmp_path, synthetic_deck(-37e-12, -33e-12, cross=False))
    assert code != 0
    assert "residue_ps" not in figures


def test_offset_outside_the_bracket_fails(tmp_path):
    code, figures = run(tmp_path, synthetic_deck(-300e-12, -300e-12))
    assert code != 0
    assert "residue_ps" not in figures
