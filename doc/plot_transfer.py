#!/usr/bin/env python3
"""Draw doc/tdc_transfer.png, code against interval per corner, from the tdc bench's logs."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LINE = re.compile(r"^# (\S+): interval ([-0-9.]+) ns code (\d+) valid (\d) over (\d)", re.MULTILINE)
OFFSET = re.compile(r"^offset_ps = ([-0-9.]+)", re.MULTILINE)
LSB_NS = 0.0625


def read(log):
    text = Path(log).read_text()
    rows = [(float(t), int(c)) for name, t, c, valid, over in LINE.findall(text)
            if valid == "1" and name != "after_range"]
    offset = OFFSET.findall(text)
    if not rows or len(offset) != 1:
        raise ValueError(f"{log} holds no conversions or no single offset")
    return sorted(rows), float(offset[0]) / 1000


def main(logs, output="doc/tdc_transfer.png"):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    offsets = {}
    for log in logs:
        corner = Path(log).parent.name
        rows, offsets[corner] = read(log)
        axes.plot([t for t, _ in rows], [c for _, c in rows], "o", ms=4, label=corner)
    corner, offset = next(iter(offsets.items()))
    axes.plot([0, 16], [-offset / LSB_NS, (16 - offset) / LSB_NS], "k:", lw=0.8,
              label=f"62.5 ps LSB, {corner} offset")
    axes.set_xlabel("interval START to STOP (ns)")
    axes.set_ylabel("CODE")
    axes.set_xlim(0, 16)
    axes.set_ylim(0, 260)
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
