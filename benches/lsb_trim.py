#!/usr/bin/env python3
"""ITRIM search for a 62.5 ps mean code width over the range, on the loaded ring."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from homingtimer import ring, spice  # noqa: E402


def main():
    header, netlist, folder = ring.signoff_paths()
    itrim_ua, lsb_ps, _ = ring.trim(header, netlist, folder, target_ps=62.5, rel_tol=0.001, steps=8)
    print(f"# lsb_ps is the mean bin from edge {ring.FIRST_EDGE} to edge {ring.LAST_EDGE} after en")
    print(f"lsb_ps = {lsb_ps:.4f}")
    print(f"itrim_ua = {itrim_ua:.4f}")
    print(f"itrim_ratio = {itrim_ua / ring.TYPICAL_ITRIM_UA:.4f}")
    print(f"transients = {ring.trim.runs}")
    spice.print_cpu_seconds()


if __name__ == "__main__":
    main()
