#!/usr/bin/env python3
"""Ring and bias sizes from the design/ stage table."""

import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))
sys.path.insert(0, str(ROOT))

from sweep import STAGE  # noqa: E402

from homingtimer import ring  # noqa: E402

UNSTARVED_LIMIT_PS = 52.0
MAIN_NMOS_UM = 5.0
DIODE_SHARE = 1 / 5       # bias diodes against the starve devices
ITRIM_GAIN = 6            # ITRIM into the vbp diode


def read_table(path):
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return list(csv.DictReader(lines))


def main():
    rows = read_table(ROOT / "design" / "stage.csv")
    print("unstarved stage delay, starve devices six times the main NMOS (ps)")
    for row in rows:
        if row["starve_ua"] == "unstarved" and float(row["starve_ratio"]) == STAGE["starve_n"]:
            verdict = "" if row["corner"] not in ("ss_cold", "ss_hot") else (
                " met" if float(row["stage_ps"]) <= UNSTARVED_LIMIT_PS else " not met")
            print(f"  {row['corner']:8s} w = {float(row['wn_um']):.1f} um  {float(row['stage_ps']):6.1f}{verdict}")

    w = MAIN_NMOS_UM
    sizes = {
        "main nmos": w, "main pmos": STAGE["wp"] * w,
        "starve nmos": STAGE["starve_n"] * w, "starve pmos": STAGE["starve_p"] * w,
        "stage 0 gating nmos": STAGE["gate_n"] * w, "stage 0 gating pmos": STAGE["gate_p"] * w,
        "stage 0 gated main nmos": (1 + STAGE["boost"]) * w,
        "stage 0 gated main pmos": (1 + STAGE["boost"]) * STAGE["wp"] * w,
        "diffusion dummy nmos": STAGE["equalize"] * STAGE["gate_n"] * w,
        "diffusion dummy pmos": STAGE["equalize"] * STAGE["gate_p"] * w,
        "keeper nmos": STAGE["keeper_n"] * w, "keeper pmos": STAGE["keeper_p"] * w,
        "hold": STAGE["whold"], "buffer 1 nmos": STAGE["wb1n"], "buffer 1 pmos": STAGE["wb1p"],
        "buffer 2 nmos": STAGE["wb2n"], "buffer 2 pmos": STAGE["wb2p"],
    }
    print("tdc_ring widths (um, l = 0.13 um)")
    for name, value in sizes.items():
        print(f"  {name:24s} {value:6.2f}")

    diode_n = DIODE_SHARE * sizes["starve nmos"]
    diode_p = DIODE_SHARE * sizes["starve pmos"]
    gain = ITRIM_GAIN / DIODE_SHARE
    low, high = (ring.TYPICAL_ITRIM_UA * ratio for ratio in ring.ITRIM_RANGE)
    print("tdc_bias")
    print(f"  vbn diode {diode_n:.2f} um, vbp diode {diode_p:.2f} um, starve current {gain:.0f} times ITRIM")
    print(f"  ITRIM typical {ring.TYPICAL_ITRIM_UA:g} uA, range {low:g} to {high:g} uA")


if __name__ == "__main__":
    main()
