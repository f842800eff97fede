#!/usr/bin/env python3
"""First-cut sizes of tdc_bias and tdc_ring from the design/ tables."""

import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))
sys.path.insert(0, str(ROOT))

from sweep import STAGE  # noqa: E402

from homingtimer import ring  # noqa: E402

UNSTARVED_LIMIT_PS = 47.0
MAIN_NMOS_UM = 2.0
DIODE_NMOS_UM = 12.0
DIODE_GAIN = 4          # ITRIM into the diodes, doc/notes/ring_settling.md


def read_table(path):
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return list(csv.DictReader(lines))


def unstarved(corner):
    rows = read_table(ROOT / "design" / f"stage_{corner}.csv")
    return {float(row["wn_um"]): float(row["stage_ps"]) for row in rows if row["starve_ua"] == "unstarved"}


def main():
    slow = unstarved("ss_cold")
    typical = unstarved("tt")
    print("unstarved stage delay against main nmos width (ps)")
    for width in sorted(slow):
        print(f"  w = {width:.1f} um   ss_cold {slow[width]:6.1f}   tt {typical.get(width, math.nan):6.1f}")
    best = min(slow.values())
    verdict = "met" if best <= UNSTARVED_LIMIT_PS else "not met"
    print(f"authority at ss_cold: best unstarved {best:.1f} ps against {UNSTARVED_LIMIT_PS} ps, {verdict}")

    w = MAIN_NMOS_UM
    sizes = {
        "main nmos": w, "main pmos": STAGE["wp"] * w,
        "keeper nmos": STAGE["keeper_n"], "keeper pmos": STAGE["keeper_p"],
        "enable nmos": STAGE["wne"] * w, "enable pmos": STAGE["wpe"] * w,
        "starve nmos": STAGE["wns"] * w, "starve pmos": STAGE["wps"] * w,
        "hold": STAGE["whold"], "buffer 1 nmos": STAGE["wb1n"], "buffer 1 pmos": STAGE["wb1p"],
        "buffer 2 nmos": STAGE["wb2n"], "buffer 2 pmos": STAGE["wb2p"],
        "boost nmos": STAGE["boost_n"], "boost pmos": STAGE["boost_p"],
    }
    print("tdc_ring widths (um, l = 0.13 um), enable and starve devices shared by a stage")
    for name, value in sizes.items():
        print(f"  {name:14s} {value:5.2f}")

    ratio = DIODE_GAIN * sizes["starve nmos"] / DIODE_NMOS_UM
    print("tdc_bias")
    print(f"  vbn diode {DIODE_NMOS_UM:.2f} um, vbp diode {DIODE_NMOS_UM * STAGE['wps'] / STAGE['wns']:.2f} um,"
          f" ITRIM to starve ratio {ratio:.3g}")
    print(f"  typical ITRIM {ring.TYPICAL_ITRIM_UA:.0f} uA, {ratio * ring.TYPICAL_ITRIM_UA:.0f} uA a starve device,"
          f" bias supply {(1 + 2 * DIODE_GAIN) * ring.TYPICAL_ITRIM_UA * 1.2:.0f} uW at 1.2 V")

if __name__ == "__main__":
    main()
