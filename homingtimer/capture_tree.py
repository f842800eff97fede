"""The routed capture skews of the logic, as `make flow` writes them to logic/flow/capture_tree.csv."""

import csv
import math
from pathlib import Path

CORNERS = ("slow", "fast")
ROWS = ("sample0", "sample1", "sample2", "dc", "counter")


class TreeError(ValueError):
    pass


def read(path):
    """{corner: {row: (min_ps, max_ps)}} for the two flow corners and every row."""
    path = Path(path)
    if not path.exists():
        raise TreeError(f"missing {path}; `make flow` writes it")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    table = {}
    for row in csv.DictReader(lines):
        try:
            corner, name = row["corner"], row["sample"]
            low, high = float(row["skew_min_ps"]), float(row["skew_max_ps"])
        except (KeyError, TypeError, ValueError) as error:
            raise TreeError(f"garbled row {row} in {path}") from error
        if not (math.isfinite(low) and math.isfinite(high)) or low > high:
            raise TreeError(f"row {row} in {path} has no range")
        if name in table.setdefault(corner, {}):
            raise TreeError(f"{corner} {name} appears twice in {path}")
        table[corner][name] = (low, high)
    for corner in CORNERS:
        for name in ROWS:
            if name not in table.get(corner, {}):
                raise TreeError(f"{path} lacks {corner} {name}")
    return table


def skew_at(table, corner):
    """Each sample's skew in s at a signoff corner: the middle of the slow range at ss, the fast
    range at ff, and halfway between the two middles elsewhere."""
    def middle(flow_corner, name):
        low, high = table[flow_corner][name]
        return (low + high) / 2

    names = [f"sample{k}" for k in range(3)]
    if corner.startswith("ss"):
        values = [middle("slow", name) for name in names]
    elif corner.startswith("ff"):
        values = [middle("fast", name) for name in names]
    else:
        values = [(middle("slow", name) + middle("fast", name)) / 2 for name in names]
    return [value * 1e-12 for value in values]
