#!/usr/bin/env python3
"""Draw doc/residue_sweep.png, residue and offset sigma against the latch ratio, from design/residue_sweep.csv."""

import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ["ratio", "corner", "samples", "failed_seeds",
           "residue_sigma_ps", "residue_mean_ps", "offset_sigma_ps", "offset_mean_ps"]
STATISTICS = COLUMNS[4:]
LIMIT_PS = 5


def read(path):
    """Rows of the sweep table by corner, each (ratio, statistics). A point whose runs failed
    has NaN statistics, so it shows as a gap and never as zero."""
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != COLUMNS:
        raise ValueError(f"{path} has columns {reader.fieldnames}, not {COLUMNS}")
    corners = {}
    for row in reader:
        try:
            ratio = float(row["ratio"])
            samples = int(row["samples"])
            failed = row["failed_seeds"].split()
            values = {name: float(row[name]) if row[name] else math.nan for name in STATISTICS}
        except (TypeError, ValueError):
            raise ValueError(f"{path} has a garbled row: {row}") from None
        if not failed and any(math.isnan(value) for value in values.values()):
            raise ValueError(f"{path} has a row with no values and no failed seed: {row}")
        if failed and not all(math.isnan(value) for value in values.values()):
            raise ValueError(f"{path} has values for a row with failed seeds: {row}")
        corners.setdefault(row["corner"], []).append((ratio, samples, values))
    if not corners:
        raise ValueError(f"{path} holds no rows")
    return {corner: sorted(rows) for corner, rows in corners.items()}


def main(table="design/residue_sweep.csv", output="doc/residue_sweep.png"):
    corners = read(table)
    samples = {rows[0][1] for rows in corners.values()}
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    for index, (corner, rows) in enumerate(corners.items()):
        colour = f"C{index}"
        ratios = [ratio for ratio, _, _ in rows]
        axes.plot(ratios, [values["residue_sigma_ps"] for _, _, values in rows], "o-",
                  color=colour, ms=4, label=f"{corner} chopped residue")
        axes.plot(ratios, [values["offset_sigma_ps"] for _, _, values in rows], "s--",
                  color=colour, ms=3, lw=0.9, label=f"{corner} unchopped offset")
    axes.axhline(LIMIT_PS, color="k", ls=":", lw=0.8, label="comp_residue limit")
    axes.set_xlabel("latch-to-input width ratio")
    axes.set_ylabel("sigma (ps)")
    axes.set_ylim(0, 1.15 * LIMIT_PS)
    axes.set_title(f"make residue-sweep, schematic, {'/'.join(map(str, samples))} seeds a point",
                   fontsize=8)
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=6, ncol=2, loc="upper left", bbox_to_anchor=(0, 0.84))
    figure.tight_layout()
    figure.savefig(output)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
