#!/usr/bin/env python3
"""Draw DNL and INL of the worst seed, and optionally a ranging histogram, from the model bench's CSVs."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CODES = 256
DNL_LIMIT = 0.4
INL_LIMIT = 1.0
LSB_S = 62.5e-12
LIGHT_M_PER_S = 299_792_458.0
LINEARITY_COLUMNS = ["code", "dnl_lsb", "inl_lsb"]
HISTOGRAM_COLUMNS = ["bin", "count"]
KEY = re.compile(r",\s*(?=[A-Za-z_]\w*=)")
DISTANCE = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*(m|mm)$")


class PlotError(ValueError):
    pass


# Files

def read_info(line, path, keys):
    """The key=value pairs of a comment line such as '# corner=tt, seed=3, run=...'."""
    if not line.startswith("#"):
        raise PlotError(f"{path} does not begin with a comment line")
    info = {}
    for part in KEY.split(line[1:].strip()):
        name, equals, value = part.partition("=")
        if not equals or not value.strip():
            raise PlotError(f"{path}: {part!r} in the comment line is not key=value")
        info[name.strip()] = value.strip()
    missing = [key for key in keys if key not in info]
    if missing:
        raise PlotError(f"{path}: the comment line names no {', '.join(missing)}")
    return info


def table(path, columns):
    """Comment line and data rows of a small CSV with exactly the given columns."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise PlotError(f"{path} is empty")
    body = [line for line in lines[1:] if not line.startswith("#")]
    rows = list(csv.reader(body))
    if not rows or [name.strip() for name in rows[0]] != columns:
        raise PlotError(f"{path} has columns {rows[0] if rows else None}, not {columns}")
    for row in rows[1:]:
        if len(row) != len(columns):
            raise PlotError(f"{path} has a row of {len(row)} fields, not {len(columns)}: {row}")
    return lines[0], rows[1:]


def number(text, path, row):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{path}: {text!r} is not a number in {row}") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}: {text!r} in {row}")
    return value


def read_linearity(path):
    """Info, and DNL and INL in LSB for codes 0 to 255 (None at an end code left empty)."""
    first, rows = table(path, LINEARITY_COLUMNS)
    info = read_info(first, path, ["corner", "seed", "run"])
    if len(rows) != CODES:
        raise PlotError(f"{path} has {len(rows)} codes, not {CODES}")
    dnl, inl = [], []
    for index, row in enumerate(rows):
        code = number(row[0], path, row)
        if code != index:
            raise PlotError(f"{path}: row {index} holds code {row[0]}")
        for text, values in ((row[1], dnl), (row[2], inl)):
            if not text.strip() and index in (0, CODES - 1):
                values.append(None)
            else:
                values.append(number(text, path, row))
    return info, dnl, inl


def read_histogram(path):
    """Target distance in m, info, and (bin, count) pairs. A bin is one TDC code, and the comment
    line names the target as target=1.5 m."""
    first, rows = table(path, HISTOGRAM_COLUMNS)
    info = read_info(first, path, ["target"])
    match = DISTANCE.match(info["target"])
    if not match:
        raise PlotError(f"{path}: target {info['target']!r} is not a distance in m or mm")
    target_m = float(match.group(1)) * (1e-3 if match.group(2) == "mm" else 1.0)
    bins = []
    for row in rows:
        code, count = number(row[0], path, row), number(row[1], path, row)
        if code != int(code) or count != int(count) or count < 0:
            raise PlotError(f"{path}: bin and count must be whole, count not negative: {row}")
        bins.append((int(code), int(count)))
    codes = [code for code, _ in bins]
    if not bins or codes != sorted(set(codes)):
        raise PlotError(f"{path}: bins must be present, rising and distinct")
    if not any(count for _, count in bins):
        raise PlotError(f"{path} holds no counts")
    return target_m, info, bins


# Figures

def worst(values):
    """Code and value of the largest magnitude, ignoring empty end codes."""
    found = [(abs(value), code, value) for code, value in enumerate(values) if value is not None]
    if not found:
        raise PlotError("no values")
    _, code, value = max(found)
    return code, value


def bin_distance_m(code):
    """Distance at the middle of a code's bin, code c spanning c - 1 to c LSB after the first edge
    as in the model."""
    return (code - 0.5) * LSB_S * LIGHT_M_PER_S / 2


def peak_error_mm(target_m, bins):
    code = max(bins, key=lambda item: item[1])[0]
    return (bin_distance_m(code) - target_m) * 1e3


def draw_linearity(axes, values, limit, name):
    codes = [code for code, value in enumerate(values) if value is not None]
    axes.step(codes, [values[code] for code in codes], where="mid", lw=0.8, color="C0")
    for sign in (1, -1):
        axes.axhline(sign * limit, color="k", ls="--", lw=0.8)
    code, value = worst(values)
    axes.plot([code], [value], "o", color="C3", ms=4,
              label=f"worst {value:+.3f} LSB at code {code}, limit {limit:g} LSB")
    axes.set_ylabel(f"{name} (LSB)")
    axes.set_xlim(0, CODES - 1)
    axes.set_ylim(-1.5 * limit, 1.5 * limit)
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7, loc="upper right")


def worst_run(folder):
    """The model bench's seeded run with the largest DNL under a signoff spec folder."""
    worst, found = None, -1.0
    for log in sorted(Path(folder).glob("*_sample_*/command.log")):
        values = re.findall(r"^dnl_lsb = ([-+0-9.eE]+)$", log.read_text(), re.MULTILINE)
        if len(values) != 1:
            raise PlotError(f"{log} has no single dnl_lsb line")
        if float(values[0]) > found:
            worst, found = log.parent, float(values[0])
    if worst is None:
        raise PlotError(f"no seeded model runs under {folder}")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("linearity", help="CSV of code,dnl_lsb,inl_lsb, or with --worst the "
                                          "model bench's folder of runs")
    parser.add_argument("histogram", nargs="?", help="CSV of bin,count")
    parser.add_argument("--worst", action="store_true",
                        help="plot the seeded run with the largest DNL, and its histogram")
    parser.add_argument("-o", "--output", default="doc/dnl_inl.png")
    args = parser.parse_args(argv)
    if args.worst:
        run = worst_run(args.linearity)
        args.linearity, args.histogram = run / "dnl_inl.csv", run / "histogram.csv"

    info, dnl, inl = read_linearity(args.linearity)
    histogram = read_histogram(args.histogram) if args.histogram else None

    panels = 3 if histogram else 2
    figure, axes = plt.subplots(panels, 1, figsize=(6.4, 2.1 * panels + 0.5), dpi=100)
    draw_linearity(axes[0], dnl, DNL_LIMIT, "DNL")
    draw_linearity(axes[1], inl, INL_LIMIT, "INL")
    axes[1].set_xlabel("code")
    axes[0].set_title(f"DNL and INL, worst seed {info['seed']} at {info['corner']}, {info['run']}",
                      fontsize=8)

    if histogram:
        target_m, _, bins = histogram
        bin_width_m = LSB_S * LIGHT_M_PER_S / 2
        axes[2].bar([bin_distance_m(code) for code, _ in bins], [count for _, count in bins],
                    width=bin_width_m, color="C0", edgecolor="C0", lw=0.3)
        axes[2].axvline(target_m, color="k", ls="--", lw=0.8,
                        label=f"target {target_m:g} m, peak bin off by "
                              f"{peak_error_mm(target_m, bins):+.1f} mm")
        axes[2].set_xlabel("distance, bin middle (m)")
        axes[2].set_ylabel("count")
        axes[2].grid(True, lw=0.3)
        axes[2].legend(fontsize=7, loc="upper right")

    figure.tight_layout()
    figure.savefig(args.output)
    plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
