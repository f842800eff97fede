#!/usr/bin/env python3
"""Ring start at the trimmed current: first edge, third-cycle period and stage swing."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from homingtimer import ring, spice  # noqa: E402


def main():
    header, netlist, folder = ring.signoff_paths()
    itrim_ua, lsb_ps, waves = ring.trim(header, netlist, folder, target_ps=62.5, rel_tol=0.01, steps=4)

    # edges after enable
    time = waves["time"]
    vdd = float(np.max(waves["en"]))
    start = ring.crossings(time, waves["en"], vdd / 2)
    if start.size != 1:
        raise ring.MeasurementError(f"en crosses half supply {start.size} times, expected once")
    first = ring.first_edges(waves, start[0])
    ring.check_order(first)
    edges = ring.crossings(time, waves["ph4"], vdd / 2)
    edges = edges[edges > start[0]]
    period = ring.mean_period(edges, ring.SETTLE_NS * 1e-9)

    # swing of stage 1 output once settled
    settled = time > ring.SETTLE_NS * 1e-9
    swing = float(np.max(waves["a1"][settled]) - np.min(waves["a1"][settled]))

    print(f"first_edge_ps = {(first['ph4'] - start[0]) * 1e12:.3f}")
    print(f"period_error_pct = {ring.third_cycle_error(edges, period):.4f}")
    print(f"swing_v = {swing:.4f}")
    print(f"itrim_ua = {itrim_ua:.4f}")
    print(f"lsb_ps = {lsb_ps:.4f}")
    spice.print_cpu_seconds()


if __name__ == "__main__":
    main()
