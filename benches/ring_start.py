#!/usr/bin/env python3
"""Ring start at the trimmed current: first edge by parts, bin hold and lag over the range, swing
and rest current."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from homingtimer import ring, spice  # noqa: E402

LAG_AT_NS = (2.0, 16.0)
# 5 ps steps, as in the tdc bench: the first edge moves under 2 ps from 2 ps steps, and the
# period error, lag and hold are taken against the same run's own trimmed bin
MAX_STEP = "5p"
HOLD_NS = 16.0


def main():
    header, netlist, folder = ring.signoff_paths()
    itrim_ua, lsb_ps, waves = ring.trim(header, netlist, folder, target_ps=62.5, rel_tol=0.001, steps=8,
                                        max_step=MAX_STEP)
    start = ring.enable_time(waves)
    first = ring.first_edges(waves, start)
    ring.check_order(first)
    parts = ring.first_edge_parts(waves, start)
    time = waves["time"]
    vdd = float(np.max(waves["en"]))
    edges = ring.crossings(time, waves["ph4"], vdd / 2)
    edges = edges[edges > start]
    settled_from = start + ring.SETTLE_NS * 1e-9
    period = ring.mean_period(edges, settled_from)

    # bin edges against the trimmed bin, from the same run
    width = lsb_ps * 1e-12
    times = ring.bin_edges(waves, start)
    lags = [ring.lag(times, width, at * 1e-9) for at in LAG_AT_NS]
    hold, worst_period = ring.bin_hold(times, width, HOLD_NS * 1e-9)

    # swing of stage 1, settled
    settled = time > settled_from
    swing = float(np.max(waves["a1"][settled]) - np.min(waves["a1"][settled]))

    # rest current of ring and buffers, en held low
    rest = ring.simulate(header, netlist, folder, itrim_ua, stop_ns=3.0, name="rest", enable=False,
                         max_step=MAX_STEP)
    rest_ua = ring.rest_current(rest, 2e-9) * 1e6

    print(f"first_edge_ps = {(first['ph4'] - start) * 1e12:.3f}")
    print(f"en_to_stage0_ps = {parts['enable'] * 1e12:.3f}")
    print(f"stage0_ps = {parts['stage'] * 1e12:.3f}")
    print(f"buffer_ps = {parts['buffer'] * 1e12:.3f}")
    print(f"first_fall_ph0_ps = {(parts['ph0_fall'] - start) * 1e12:.3f}")
    print(f"period_error_pct = {ring.third_cycle_error(edges, period):.4f}")
    print("# lags are signed, positive when the edge comes late against first edge + n trimmed bins")
    print(f"lag_2ns_lsb = {lags[0]:.4f}")
    print(f"lag_16ns_lsb = {lags[1]:.4f}")
    print(f"# worst period mean bin {hold * 100:+.4f} % off the trimmed bin, in period {worst_period}")
    print(f"bin_hold_pct = {abs(hold) * 100:.4f}")
    print(f"swing_v = {swing:.4f}")
    print(f"rest_current_ua = {rest_ua:.4f}")
    print(f"itrim_ua = {itrim_ua:.4f}")
    print(f"lsb_ps = {lsb_ps:.4f}")
    print(f"transients = {ring.trim.runs}")
    spice.print_cpu_seconds()


if __name__ == "__main__":
    main()
