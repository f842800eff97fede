#!/usr/bin/env python3
"""Double-sampling margins of the whole TDC, read at the logic's inputs in one conversion a corner.

Run through signoff so that the corner's header and netlists are the sign-off ones:
    signoff sim benches/zones.toml zones --corner tt,ss_cold,ff_hot
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import tdc  # noqa: E402

from homingtimer import capture_tree, ring, spice  # noqa: E402

LSB = 62.5e-12
APERTURE = 65e-12
P_ZONE = (0.0, 5 * LSB)       # p takes sample1 for f = 0 to 4
N_ZONE = (0.0, 12 * LSB)      # N takes sample2 for x = 8p + f below 12
PROBES = ["ph0", "pd", "pclkd", "strobe", "s0d", "s1d", "s2d"]


def edges(time, wave, level, rising=True):
    return ring.crossings(time, wave, level, rising)


def after(values, time):
    later = values[values > time]
    if later.size == 0:
        raise ring.MeasurementError(f"no edge after {time:.4g}")
    return float(later[0])


def before(values, time):
    earlier = values[values < time]
    if earlier.size == 0:
        raise ring.MeasurementError(f"no edge before {time:.4g}")
    return float(earlier[-1])


def margins(time, waves, vddd, dclk, skews, bridge=10e-12):
    """Delays from the ph0 edge and from the comparators' strobe, as the logic sees them.

    p reaches the logic through its buffer and a 10 ps bridge, N changes when the counter clock
    has passed its buffer and the flop delay on its bridge, and each sample passes a buffer and
    a 10 ps bridge and its capture skew from the routed logic (skews, s). Returns d_p, D, T1 and
    T2 (from the strobe) and the four zone margins.
    """
    half = vddd / 2
    strobe = after(edges(time, waves["strobe"], half), 0)
    s0 = after(edges(time, waves["s0d"], half), strobe) + bridge + skews[0]
    s1 = after(edges(time, waves["s1d"], half), strobe) + bridge + skews[1]
    s2 = after(edges(time, waves["s2d"], half), strobe) + bridge + skews[2]

    # d_p from the ph0 rise before the strobe, D from the ph0 rise whose p fall made N count
    ph0 = edges(time, waves["ph0"], half)
    p_rises = edges(time, waves["pd"], half, True) + bridge
    p_falls = edges(time, waves["pd"], half, False) + bridge
    p_changes = np.sort(np.concatenate([p_rises, p_falls]))
    n_changes = edges(time, waves["pclkd"], half, False) + dclk
    edge = before(ph0, strobe)
    d_p = after(p_changes, edge) - edge
    n_change = before(n_changes, strobe)
    n_edge = before(ph0, before(p_falls, n_change) - bridge)
    d_n = n_change - n_edge
    t1, t2 = s1 - strobe, s2 - strobe
    offset = s0 - strobe
    return {
        "d_p_ps": d_p * 1e12,
        "d_ps": d_n * 1e12,
        "sample0_late_ps": offset * 1e12,
        "t1_ps": t1 * 1e12,
        "t2_ps": t2 * 1e12,
        # second samples inside each zone: after the change, before the next one
        "p_early_margin_ps": (P_ZONE[0] + t1 - d_p - APERTURE) * 1e12,
        "p_late_margin_ps": (d_p + 8 * LSB - APERTURE - P_ZONE[1] - t1) * 1e12,
        "n_early_margin_ps": (N_ZONE[0] + t2 - d_n - APERTURE) * 1e12,
        "n_late_margin_ps": (d_n + 16 * LSB - APERTURE - N_ZONE[1] - t2) * 1e12,
        # first samples outside each zone
        "p_first_margin_ps": (P_ZONE[1] + offset - d_p - APERTURE) * 1e12,
        "p_first_wrap_ps": (d_p - APERTURE - offset - P_ZONE[0]) * 1e12,
        "n_first_margin_ps": (N_ZONE[1] + offset - d_n - APERTURE) * 1e12,
        "n_first_wrap_ps": (d_n - APERTURE - offset - N_ZONE[0]) * 1e12,
    }


def main():
    header, netlist = spice.header_and_netlist()
    work = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", os.environ["SIGNOFF_VDD"]))
    itrim_ua, _, _ = ring.trim(header, netlist, work / "trim", rel_tol=0.001, max_step=tdc.MAX_STEP)
    dclk = tdc.flop_delay(header, work / "flop")

    # a stop at N's position 11, late in the bin, after three ring periods
    interval = 3e-9 + 11.5 * LSB
    deck = tdc.conversion_deck(header, netlist, itrim_ua * 1e-6, dclk, interval, 0)
    vectors = " ".join(f"v(xdut.{name})" for name in PROBES)
    deck = deck.replace("save ", f"save {vectors} ")
    deck += f"wrdata zones.txt {vectors}\n.endc\n.end\n"
    spice.run(deck, work / "conversion", name="zones")
    data = np.loadtxt(work / "conversion" / "zones.txt", ndmin=2)
    if data.shape[1] != 2 * len(PROBES):
        raise ring.MeasurementError("zones.txt has the wrong number of columns")
    waves = {name: data[:, 2 * k + 1] for k, name in enumerate(PROBES)}
    skews = capture_tree.skew_at(capture_tree.read(tdc.CAPTURE_TREE), os.environ["SIGNOFF_CORNER"])
    for name, value in margins(data[:, 0], waves, vddd, dclk, skews).items():
        print(f"{name} = {value:.2f}")
    print(f"itrim_ua = {itrim_ua:.4f}")
    spice.print_cpu_seconds()


if __name__ == "__main__":
    main()
