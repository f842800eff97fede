#!/usr/bin/env python3
"""Ring start at the trimmed current: first edge by parts, third-cycle period, swing, rest current."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from homingtimer import ring, spice  # noqa: E402


def main():
    header, netlist, folder = ring.signoff_paths()
    itrim_ua, lsb_ps, waves = ring.trim(header, netlist, folder, target_ps=62.5, rel_tol=0.01, steps=4)
    start = ring.enable_time(waves)
    first = ring.first_edges(waves, start)
    ring.check_order(first)
    parts = ring.first_edge_parts(waves, start)
    time = waves["time"]
    vdd = float(np.max(waves["en"]))
    edges = ring.crossings(time, waves["ph4"], vdd / 2)
    edges = edges[edges > start]
    period = ring.mean_period(edges, ring.SETTLE_NS * 1e-9)

    # swing of stage 1 once settled
    settled = time > ring.SETTLE_NS * 1e-9
    swing = float(np.max(waves["a1"][settled]) - np.min(waves["a1"][settled]))

    # rest current of ring and buffers, en held low
    rest = ring.simulate(header, netlist, folder, itrim_ua, stop_ns=3.0, name="rest", enable=False)
    rest_ua = ring.rest_current(rest, 2e-9) * 1e6

    print(f"first_edge_ps = {(first['ph4'] - start) * 1e12:.3f}")
    print(f"en_to_stage0_ps = {parts['enable'] * 1e12:.3f}")
    print(f"stage0_ps = {parts['stage'] * 1e12:.3f}")
    print(f"buffer_ps = {parts['buffer'] * 1e12:.3f}")
    print(f"first_fall_ph0_ps = {(parts['ph0_fall'] - start) * 1e12:.3f}")
    print(f"period_error_pct = {ring.third_cycle_error(edges, period):.4f}")
    print(f"swing_v = {swing:.4f}")
    print(f"rest_current_ua = {rest_ua:.4f}")
    print(f"itrim_ua = {itrim_ua:.4f}")
    print(f"lsb_ps = {lsb_ps:.4f}")
    spice.print_cpu_seconds()


if __name__ == "__main__":
    main()
