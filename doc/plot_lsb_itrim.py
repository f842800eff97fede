#!/usr/bin/env python3
"""Draw doc/lsb_itrim.png, ring LSB against ITRIM per corner, from design/lsb_itrim.csv."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FixedLocator, FuncFormatter, NullLocator  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))

import lsb_itrim  # noqa: E402

CURRENT_TICKS = [3.2, 5, 10, 16, 30, 50, 80]
LSB_TICKS = [20, 30, 40, 50, 62.5, 80, 100, 150, 200, 300, 400]


def main(table="design/lsb_itrim.csv", output="doc/lsb_itrim.png"):
    points, _ = lsb_itrim.read_table(table)
    corners = list(dict.fromkeys(point.corner for point in points))
    target = lsb_itrim.TARGET_PS
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)

    axes.axhspan(target * (1 - lsb_itrim.BAND), target * (1 + lsb_itrim.BAND), color="0.8", lw=0,
                 label=f"{target:g} ps target, {lsb_itrim.BAND:.0%} band")
    axes.axhline(target, color="k", ls="--", lw=0.8)

    # failed runs sit on the bottom edge, so they are never read as values
    edge = axes.get_xaxis_transform()
    for index, corner in enumerate(corners):
        colour = f"C{index}"
        rows = sorted((point for point in points if point.corner == corner), key=lambda p: p.itrim_ua)
        good = [point for point in rows if point.ok]
        failed = [point for point in rows if not point.ok]
        found = lsb_itrim.itrim_at(rows, target)
        label = corner + (f", {target:g} ps at {found:.1f} uA" if found else f", {target:g} ps not reached")
        if failed:
            label += f", {len(failed)} failed"
        axes.plot([p.itrim_ua for p in good], [p.lsb_ps for p in good], "o-", color=colour, ms=4,
                  lw=1, label=label)
        if found:
            axes.plot([found], [target], "D", color=colour, ms=5, mfc="none")
        if failed:
            axes.plot([p.itrim_ua for p in failed], [0.02] * len(failed), "x", color=colour, ms=6,
                      transform=edge, clip_on=False)

    axes.set_xscale("log")
    axes.set_yscale("log")
    for axis, ticks in ((axes.xaxis, CURRENT_TICKS), (axes.yaxis, LSB_TICKS)):
        axis.set_major_locator(FixedLocator(ticks))
        axis.set_minor_locator(NullLocator())
        axis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axes.set_xlabel("ITRIM source setting, 1 Mohm to VDDA beside it (uA)")
    axes.set_ylabel("LSB, ph0 period / 8 (ps)")
    axes.set_title("LSB against ITRIM, make lsb-sweep, extracted ring with schematic bias and loads",
                   fontsize=8)
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
