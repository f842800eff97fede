#!/usr/bin/env python3
"""Print the tdc bench's conversions as a table of interval against code."""

import re
import sys

LINE = re.compile(r"^# (\S+): interval ([-0-9.]+) ns code (\d+) valid (\d) over (\d)")


def main(path):
    rows = [LINE.match(line) for line in open(path)]
    rows = [row for row in rows if row]
    if not rows:
        print(f"no conversions in {path}", file=sys.stderr)
        return 1
    rows.sort(key=lambda row: float(row.group(2)))
    print("| transient | interval (ns) | code | VALID | OVER |")
    print("|---|---|---|---|---|")
    for row in rows:
        print("| " + " | ".join(row.groups()) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
