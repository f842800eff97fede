"""Supply power by block from the tdc conversion's sense currents."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("tdc_bench", ROOT / "benches" / "tdc.py")
tdc_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tdc_bench)

# block currents in A, ITRIM 14 uA
BLOCKS = {"bias": 200e-6, "ring": 1.5e-3, "comp": 1e-6, "gate": 10e-6, "pre": 50e-6}
ITRIM = 14e-6
GATE_VDDD = 3e-6
INTERFACE = 50e-6


def figures(**changes):
    values = {f"current_{name}": value for name, value in BLOCKS.items()}
    values["current_vdda"] = -(sum(BLOCKS.values()) + ITRIM)
    values["current_gated"] = GATE_VDDD
    values["current_vddd"] = -(GATE_VDDD + INTERFACE)
    values.update(changes)
    return values


def test_known_split():
    blocks = tdc_bench.block_power(figures(), 1.2, 1.1)
    assert blocks["bias"] == pytest.approx(1.2 * (200e-6 + ITRIM))
    assert blocks["ring"] == pytest.approx(1.8e-3)
    assert blocks["comparators"] == pytest.approx(1.2e-6)
    assert blocks["edge_gate"] == pytest.approx(1.2 * 10e-6 + 1.1 * GATE_VDDD)
    assert blocks["prescaler"] == pytest.approx(60e-6)
    assert blocks["interface"] == pytest.approx(1.1 * INTERFACE)
    total = 1.2 * (sum(BLOCKS.values()) + ITRIM) + 1.1 * (GATE_VDDD + INTERFACE)
    assert sum(blocks.values()) == pytest.approx(total)


def test_supplies_not_swapped():
    # VDDD's current counted as VDDA's would move the split by the interface cells
    blocks = tdc_bench.block_power(figures(), 1.2, 0.6)
    assert blocks["interface"] == pytest.approx(0.6 * INTERFACE)
    assert blocks["ring"] == pytest.approx(1.8e-3)


def test_reversed_sense_source_fails():
    with pytest.raises(tdc_bench.spice.SimulationError, match="ring"):
        tdc_bench.block_power(figures(current_ring=-1.5e-3), 1.2, 1.2)


@pytest.mark.parametrize("name", sorted(tdc_bench.SUPPLIES))
def test_missing_current_fails(name):
    values = figures()
    del values[f"current_{name}"]
    with pytest.raises(tdc_bench.spice.SimulationError, match=name):
        tdc_bench.block_power(values, 1.2, 1.2)
