"""The routed capture skews of the logic, as `make flow` writes them to logic/flow/capture_tree.csv."""

import csv
import math
from pathlib import Path

CORNERS = ("slow", "fast")
ROWS = ("sample0", "sample1", "sample2", "dc", "counter")
COLUMNS = ("skew_min_ps", "skew_max_ps")


class TreeError(ValueError):
    pass


def parse(text, source):
    """{corner: {row: (min_ps, max_ps)}} for the two flow corners and every row."""
    lines = [line for line in text.splitlines() if line and not line.startswith("#")]
    table = {}
    for row in csv.DictReader(lines):
        try:
            corner, name = row["corner"], row["sample"]
            low, high = float(row[COLUMNS[0]]), float(row[COLUMNS[1]])
        except (KeyError, TypeError, ValueError) as error:
            raise TreeError(f"garbled row {row} in {source}") from error
        if not (math.isfinite(low) and math.isfinite(high)) or low > high:
            raise TreeError(f"row {row} in {source} has no range")
        if name in table.setdefault(corner, {}):
            raise TreeError(f"{corner} {name} appears twice in {source}")
        table[corner][name] = (low, high)
    for corner in CORNERS:
        for name in ROWS:
            if name not in table.get(corner, {}):
                raise TreeError(f"{source} lacks {corner} {name}")
    return table


def read(path):
    path = Path(path)
    if not path.exists():
        raise TreeError(f"missing {path}; `make flow` writes it")
    return parse(path.read_text(), path)


def differences(committed, routed, tolerance_ps):
    """Each row and column in which the routed skews differ from the committed table by more than
    the tolerance, and each row that only one of the two tables has."""
    if not (math.isfinite(tolerance_ps) and tolerance_ps >= 0):
        raise TreeError(f"tolerance {tolerance_ps} ps is negative or not a number")
    keys = [(corner, name) for corner in CORNERS for name in ROWS]
    for table in (committed, routed):
        for corner, rows in table.items():
            keys += [(corner, name) for name in rows if (corner, name) not in keys]

    found = []
    for corner, name in keys:
        old = committed.get(corner, {}).get(name)
        new = routed.get(corner, {}).get(name)
        if old is None or new is None:
            side, values = ("committed", new) if old is None else ("routed", old)
            found.append(f"{corner} {name}: missing from the {side} table, "
                         f"the other has {values[0]:.1f} to {values[1]:.1f} ps")
            continue
        for column, committed_ps, routed_ps in zip(COLUMNS, old, new):
            # Both tables are rounded to 0.1 ps. The small margin keeps a difference of exactly
            # 1 ps (-16.6 against -15.6) from failing on the float subtraction.
            if abs(routed_ps - committed_ps) > tolerance_ps + 1e-6:
                found.append(f"{corner} {name} {column}: routed {routed_ps:.1f} ps, "
                             f"committed {committed_ps:.1f} ps")
    return found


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
